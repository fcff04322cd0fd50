# LUZCS

LUZCS is a trimmed second-order gm-C low-pass hard macro in SKY130. It sits in a buck controller and
smooths the inductor-current-sense signal before the controller's ADC samples it. The corner is a
500 kHz Butterworth response, set by a 6-bit production trim. We define f0 as the frequency at which
the phase from IN to OUT reaches -90 degrees, and the benches, the trim procedure and the model all
use that definition.

The core is the two-OTA, two-grounded-capacitor biquad, with w0 = sqrt(gm1 gm2 / (C1 C2)) and
Q = sqrt(C2 gm1 / (C1 gm2)). Both OTAs are one cell with equal tails, so C1 = 2 C2 gives Q = 0.707.
The design is kept robust to each OTA's parasitic pole wp, which the Routh-Hurwitz condition
wp > 2 gm1/C1 - gm2/(2 C2) bounds from below. The `ota` bench measures wp on the transistors as the
single pole with the OTA's own excess phase at w0, and the row wp_margin holds it above the bound.

```
             +--------+  V1   +--------+  VO   +--------+
 IN ---------| + OTA1 |-------| + OTA2 |-------| buffer |------ OUT
         +---| -      |   |   | -      |---+   +--------+
         |   +---+----+  C1   +---+----+   |
         |       | TAIL1  |       | TAIL2 C2
         +-------|--------|-------|--------+--- VO
                 |       VSS      |       VSS
          +------+----------------+------+
 IREF ----|  trim DAC  (6-bit, two tails) |---- IBUF to buffer
 TRIM[5:0]+------------------------------+
```

## Results

The figures below come from `signoff run signoff/luzcs.toml` in `make test` on a fresh clone
(build/signoff/luzcs/report.json and spec/table.md). Every figure is from the schematic: no block is
drawn yet, so nothing here is extracted. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
res and cap high) and ff_hot (ff, 1.98 V, 125 C, res and cap low).

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| f0 at mid-code, untrimmed | 475 to 525 kHz | 497.0 kHz | 497.0 kHz | tt only |
| Passband gain at 10 kHz | -0.3 to 0.3 dB | -0.044 dB | -0.049 dB | ss_cold |
| f0 after trim, 27 C, 1.8 V | 485 to 515 kHz | 502.9 kHz | 502.9 kHz | tt |
| f0 with the code held over supply and temperature | 450 to 550 kHz | 489.3 kHz | 478.9 kHz | ss_cold, 125 C, 1.62 V |
| Step overshoot | at most 10% | 4.7% | 4.8% | ff_hot |
| THD, 200 mVpp at 100 kHz | at most -40 dBc | -66.9 dBc | -59.9 dBc | ss_cold |
| Supply rejection at 2 MHz | at least 14 dB | 39.0 dB | 38.8 dB | ff_hot |
| Output offset, 3 sigma of 30 samples | within 20 mV | 10.0 mV | 12.3 mV | ff_hot |
| Supply power | at most 400 uW | 295 uW | 295 uW | tt only |
| Output noise, 10 Hz to 1 MHz (stretch) | at most 120 uVrms | 92 uVrms | 106 uVrms | ff_hot |
| Buffer phase margin | at least 45 deg | 59.7 deg | 57.1 deg | ff_hot |
| Buffer unity-gain bandwidth | 14 to 28 MHz | 20.0 MHz | 16.8 MHz | ss_cold |
| wp over the Routh-Hurwitz bound | at least 1 | 50.0 | 49.7 | ss_cold |
| Headroom, least Vds - Vdsat | at least 50 mV | 67.7 mV | 57.3 mV | ss_cold |
| Model f0 against the transistors | within 2% | | | not built yet |

The run reports each row's worst case, so the tt column of rows judged at every corner is taken
from `signoff sim signoff/luzcs.toml BENCH --corner tt` on the same netlists. For f0 held, the tt
figure is the worst of the four supply and temperature points at tt (125 C, 1.62 V).

## Ports

| Pin | Direction | Level |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | 0 V |
| IN | analog in | 1.2 V common mode, 200 mVpp, driven through 1 kOhm |
| OUT | analog out | into 5 pF in parallel with 100 kOhm |
| IREF | bias in | 10 uA PTAT at 27 C, sunk by the macro |
| TRIM5..TRIM0 | digital in | static binary code, TRIM5 the MSB, mid-code 32 |

## Using it

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice, xschem,
tclsh and make, with the sky130A kit under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make typ` | f0 at mid-code, the step response (overshoot, settling) and the buffer's phase margin at tt |
| `make test` | netlists the leaf schematics, runs the Tcl tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

`make test` is the test command, and `.ci/run` calls it. Only a last line of SIGNOFF PASS from
`signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which also lists every cell, view, run and fault of the specification not built yet.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: luzcs_ota, luzcs_caps, luzcs_dac_array (typed out by its script), luzcs_dac_steer, luzcs_buffer |
| spice/ | the levels above the leaves: luzcs_trimdac and the top cell luzcs_lpf |
| bench/ | one deck a bench, the shared fixture, the headroom command and the ota post-processing |
| trim/ | the production trim procedure and its measurements, in Tcl |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | Tcl tests, their input cases and the planted faults |
| doc/ | design review table and design failures |
