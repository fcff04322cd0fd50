* LUZCS psrr: VDD to OUT at 2 MHz, and referred to IN, mid-code
.include spice/luzcs_trimdac.spice
.include spice/luzcs_lpf.spice
.include bench/fixture.spice
.param code=32

VDD vdd 0 dc {vdd} ac 1
VIN src 0 dc 1.2 ac 0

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
set supply_db = $&psrr_db

* IN to OUT with the supply quiet
alter @vdd[acmag] = 0
alter @vin[acmag] = 1
ac dec 50 10k 10meg
let input_gain = abs(v(out))
meas ac in_gain2m find input_gain at=2e6
let in_loss_db = -20*log10(in_gain2m)
let psrr_in_db = $supply_db - in_loss_db
echo "in_loss_db = $&in_loss_db"
echo "psrr_in_db = $&psrr_in_db"
.endc
.end
