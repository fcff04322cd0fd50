* LUZCS noise: OUT noise from 10 Hz to 1 MHz, mid-code
.include spice/luzcs_trimdac.spice
.include spice/luzcs_lpf.spice
.include bench/fixture.spice
.param code=32

VDD vdd 0 {vdd}
VIN src 0 dc 1.2 ac 1

.control
noise v(out) VIN dec 20 10 1meg
setplot noise2
let noise_uvrms = onoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
