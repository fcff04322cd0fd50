* LUZCS step in the 1 MHz mode: 100 mV input step about the 1.2 V common mode, mid-code
.include spice/luzcs_trimdac.spice
.include spice/luzcs_lpf.spice
.include bench/fixture.spice
.param code=32
.param fsel=1

VDD vdd 0 {vdd}
VIN src 0 pulse(1.15 1.25 2u 5n 5n 1 2)

.control
save v(out)
tran 2.5n 8u
meas tran before avg v(out) from=1u to=2u
meas tran after avg v(out) from=7u to=8u
meas tran highest max v(out) from=2u to=8u
let swing = after - before
let overshoot_pct = 100*(highest - after)/swing
let error = abs(v(out) - after)/abs(swing)
meas tran settled when error=0.01 cross=last
let settling_us = (settled - 2e-6)*1e6
let swing_mv = swing*1e3
echo "overshoot_pct = $&overshoot_pct"
echo "settling_us = $&settling_us"
echo "step_mv = $&swing_mv"
.endc
.end
