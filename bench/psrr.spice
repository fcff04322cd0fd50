* LUZCS psrr: VDD to OUT at 2 MHz, mid-code
.include spice/luzcs_trimdac.spice
.include spice/luzcs_lpf.spice
.include bench/fixture.spice
.param code=32

VDD vdd 0 dc {vdd} ac 1
VIN src 0 dc 1.2

.control
save v(out)
ac dec 50 10k 10meg
let supply_gain = abs(v(out))
meas ac gain2m find supply_gain at=2e6
meas ac gain100k find supply_gain at=100e3
let psrr_db = -20*log10(gain2m)
let psrr_100k_db = -20*log10(gain100k)
echo "psrr_db = $&psrr_db"
echo "psrr_100k_db = $&psrr_100k_db"
.endc
.end
