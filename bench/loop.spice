* LUZCS loop: output buffer loop gain in unity gain

vsup VDD 0 {vdd}
xbuf VDD 0 INP INN OUT IBIAS VDD ENB luzcs_buffer

* stimulus and load
vinp INP 0 1.2
cload OUT 0 5p
rload OUT 0 100k

* The loop is broken for AC only, by a source in series between OUT and INN. INN is a gate,
* so T = -v(out)/v(inn) is the whole loop gain with the real load on OUT.
vbreak INN OUT dc 0 ac 1

* trim DAC at mid-code sinks IBIAS; its other outputs are parked on bench sources
.include spice/luzcs_trimdac.spice
biref 0 iref i=10u*(temper+273.15)/300.15
rtrim5 VDD trim5 1k
rtrim4 0 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
vtails tails 0 0.4
vfollowers followers 0 0.6
xdac VDD 0 iref trim5 trim4 trim3 trim2 trim1 trim0 tails tails followers followers IBIAS VDD ENB luzcs_trimdac

.control
save out inn
ac dec 40 10 1g

let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugbw_hz when loop_db=0
meas ac loop_deg_ugbw find loop_deg at=ugbw_hz

let pm_deg = 180 + loop_deg_ugbw
let ugbw_mhz = ugbw_hz/1e6
echo "pm_deg = $&pm_deg"
echo "ugbw_mhz = $&ugbw_mhz"
.endc

.end
