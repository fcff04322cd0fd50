* LUZCS offset: OUT - IN at the 1.2 V common mode, mid-code, untrimmed
.include spice/luzcs_trimdac.spice
.include spice/luzcs_lpf.spice
.include bench/fixture.spice
.param code=32

VDD vdd 0 {vdd}
VIN src 0 dc 1.2

.control
save v(in) v(out)
op
let offset_mv = (v(out) - v(in))*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
