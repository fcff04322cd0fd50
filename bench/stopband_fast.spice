* LUZCS stopband_fast: largest |H| from IN to OUT between 20 and 100 MHz, mid-code, FSEL at VDD
.include spice/luzcs_trimdac.spice
.include spice/luzcs_lpf.spice
.include bench/fixture.spice
.param code=32
.param fsel=1

VDD vdd 0 {vdd}
VIN src 0 dc 1.2 ac 1

.control
save v(in) v(out)
ac dec 400 20meg 100meg
let magnitude = abs(v(out)/v(in))
meas ac peak max magnitude from=20e6 to=100e6
let stopband_db = 20*log10(peak)
echo "stopband_db = $&stopband_db"
.endc
.end
