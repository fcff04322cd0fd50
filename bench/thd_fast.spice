* LUZCS thd in the 1 MHz mode: 200 mVpp at 200 kHz, mid-code
.include spice/luzcs_trimdac.spice
.include spice/luzcs_lpf.spice
.include bench/fixture.spice
.param code=32
.param fsel=1

VDD vdd 0 {vdd}
VIN src 0 sin(1.2 0.1 200k)

.control
save v(out)
* four whole periods after 300 us of settling: the opened islands of C1
* and C2 charge through their holds over about 200 us after the switches
* open, and the second harmonic grows with them (3.1 dB more at ss_cold
* than after 10 us)
tran 5n 320u 300u 5n
linearize v(out)
let samples = 4000
let time_window = time[0,samples-1]
let out_window = v(out)[0,samples-1]
let centred = out_window - mean(out_window)
let fundamental = 0
let harmonics = 0
let k = 1
while k <= 9
  let in_phase = 2*mean(centred*cos(2*pi*2e5*k*time_window))
  let quadrature = 2*mean(centred*sin(2*pi*2e5*k*time_window))
  let amplitude = sqrt(in_phase^2 + quadrature^2)
  if k = 1
    let fundamental = amplitude
  else
    let harmonics = harmonics + amplitude^2
  end
  let k = k + 1
end
let thd_db = 20*log10(sqrt(harmonics)/fundamental)
let out_mvpp = 2e3*fundamental
echo "thd_db = $&thd_db"
echo "out_mvpp = $&out_mvpp"
.endc
.end
