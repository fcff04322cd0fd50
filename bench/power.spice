* LUZCS power: supply ramped 0 to vdd in 10 us, current averaged once settled
.include spice/luzcs_trimdac.spice
.include spice/luzcs_lpf.spice
.include bench/fixture.spice
.param code=32

VDD vdd 0 pwl(0 0 10u {vdd})
VIN src 0 dc 1.2

.control
save i(VDD) v(vdd) v(out)
tran 20n 60u
meas tran supply avg i(VDD) from=40u to=60u
meas tran out_end avg v(out) from=50u to=60u
let power_uw = -supply*1e6*v(vdd)[length(v(vdd))-1]
echo "power_uw = $&power_uw"
echo "out_settled_v = $&out_end"
.endc
.end
