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
* four whole periods after 10 us of settling
tran 5n 30u 10u 5n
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
