* LUZCS ac_fast: f0 at mid-code, passband gain, Q, the response's shape and the stopband in the 1 MHz mode
.include spice/luzcs_trimdac.spice
.include spice/luzcs_lpf.spice
.include bench/fixture.spice
.param code=32
.param fsel=1

VDD vdd 0 {vdd}
VIN src 0 dc 1.2 ac 1

.control
save v(in) v(out)

* stopband, printed for the record: no row judges it in this mode. It runs
* first, so that the main sweep's vectors are the ones left for a record.
ac dec 400 20meg 100meg
let stop = abs(v(out)/v(in))
meas ac peak_stop max stop from=20e6 to=100e6
let stopband_db = 20*log10(peak_stop)
echo "stopband_db = $&stopband_db"

ac dec 200 1k 10meg
let response = v(out)/v(in)
let phase = cph(response)*180/pi
let magnitude = abs(response)
meas ac f0 when phase=-90
meas ac peak find magnitude when phase=-90
meas ac passband find magnitude at=10e3
let f0_khz = f0/1e3
let gain_db = 20*log10(passband)
let q = peak/passband

* shape against the ideal Butterworth of the same -3 dB point
let norm = magnitude/passband
meas ac f3 when norm=0.70710678
let ideal = 1/sqrt(1 + (real(frequency)/f3)^4)
let deviation = 20*log10(norm/ideal)
meas ac low min deviation from=10e3 to=$&f0
meas ac high max deviation from=10e3 to=$&f0
let passband_dev_db = abs(high)
if abs(low) > passband_dev_db
  let passband_dev_db = abs(low)
end

echo "f0_khz = $&f0_khz"
echo "gain_db = $&gain_db"
echo "q = $&q"
echo "passband_dev_db = $&passband_dev_db"

.endc
.end
