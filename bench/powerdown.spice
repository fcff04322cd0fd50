* LUZCS power-down: supply ramped 0 to vdd in 10 us with EN at VSS, current and OUT once settled
.include spice/luzcs_trimdac.spice
.include spice/luzcs_lpf.spice
.include bench/fixture.spice
.param code=32
.param en_start=0

VDD vdd 0 pwl(0 0 10u {vdd})
VIN src 0 dc 1.2

.control
save i(VDD) v(out) v(iref)
tran 50n 100u
meas tran supply avg i(VDD) from=80u to=100u
meas tran out_end avg v(out) from=80u to=100u
meas tran iref_end avg v(iref) from=80u to=100u
let pd_current_ua = -supply*1e6
let pd_out_mv = out_end*1e3
let pd_iref_mv = iref_end*1e3
echo "pd_current_ua = $&pd_current_ua"
echo "pd_out_mv = $&pd_out_mv"
echo "pd_iref_mv = $&pd_iref_mv"
.endc
.end
