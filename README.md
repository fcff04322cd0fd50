# LUZCS

LUZCS is a trimmed second-order gm-C low-pass hard macro in SKY130. It sits in a buck controller and
smooths the inductor-current-sense signal before the controller's ADC samples it. The corner is a
500 kHz Butterworth response, set by a 6-bit production trim. We define f0 as the frequency at which
the phase of the small-signal response from IN to OUT reaches -90 degrees, and the benches, the trim
procedure and the model all use that definition.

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

The figures below come from `signoff run signoff/luzcs.toml` (build/signoff/luzcs/report.json and
spec/table.md), which ends SIGNOFF PASS. All five leaves are drawn (the OTA, the capacitor array,
the DAC unit array, the DAC steering and the output buffer), and every row simulates them extracted
from their layouts, joined by the SPICE top with the top-level wiring measured from the whole macro's
extraction. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, res and cap high) and ff_hot (ff, 1.98 V, 125 C, res and cap low). The datasheet,
doc/datasheet.rst, gives every row at each corner and the curves behind them.

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| f0 at mid-code, untrimmed | 475 to 525 kHz | 482.4 kHz | 482.4 kHz | tt only |
| f0 at mid-code, MIM top plates shielded | 475 to 525 kHz | 499.6 kHz | 499.6 kHz | tt only |
| Passband gain at 10 kHz | -0.3 to 0.3 dB | -0.054 dB | -0.060 dB | ss_cold |
| f0 after trim, 27 C, 1.8 V, 30 mismatch samples | 485 to 515 kHz | 497.3 to 502.8 kHz | 502.8 kHz | tt |
| f0 after trim, whole macro extracted flat (luzcs_lpf.toml) | 485 to 515 kHz | 498.6 kHz | 496.8 kHz | ff_hot |
| f0 with the code held over supply and temperature | 450 to 550 kHz | 487.0 kHz | 482.8 kHz | ss_cold, 125 C, 1.62 V |
| Step overshoot | at most 10% | 2.87% | 3.00% | ff_hot |
| THD, 200 mVpp at 100 kHz | at most -40 dBc | -56.2 dBc | -50.9 dBc | ss_cold |
| Supply rejection at 2 MHz, VDD to OUT | at least 14 dB | 52.5 dB | 50.1 dB | ss_cold |
| Output offset, 3 sigma of 30 samples | within 20 mV | 9.6 mV | 11.0 mV | ss_cold |
| Supply power | at most 400 uW | 296 uW | 296 uW | tt only |
| Output noise, 10 Hz to 1 MHz (stretch) | at most 120 uVrms | 95 uVrms | 107 uVrms | ff_hot |
| Buffer phase margin | at least 45 deg | 58.4 deg | 55.9 deg | ff_hot |
| Buffer unity-gain bandwidth | 14 to 28 MHz | 19.0 MHz | 16.0 MHz | ss_cold |
| wp over the Routh-Hurwitz bound | at least 1 | 67.1 | 67.1 | tt |
| Model f0 against the transistors, codes 0, 32, 63 | within 2% | -0.23% | -0.29% | ff_hot |
| Model f0 at mid-code | 475 to 525 kHz | 481.4 kHz | 481.4 kHz | tt only |
| Model f0 against the transistors, FSEL at VDD, codes 0, 32, 63 (project row) | within 2% | -0.29% | -0.46% | ss_cold |
| Mirror-loop phase margin, codes 0, 32, 63 | at least 45 deg | 53.2 deg | 52.4 deg | ff_hot |
| Headroom, least Vds - Vdsat, codes 0, 32, 63 | at least 50 mV | 66.7 mV | 54.7 mV | ss_cold |
| Supply rejection at 2 MHz referred to IN (project row) | at least 20 dB | 29.0 dB | 24.4 dB | ss_cold |
| Stopband, largest \|H\| from 20 to 100 MHz (project row) | at most -63 dB | -69.6 dB | -66.0 dB | ff_hot |
| VDD current with EN at VSS (project row) | at most 1 uA | 1.44 nA | 1.44 nA | tt only |
| VDD current with EN at VSS (project row) | at most 10 uA | 1.44 nA | 76 nA | ff_hot |
| OUT with EN at VSS (project row) | at most 10 mV | 0.05 uV | 0.29 uV | ff_hot |
| Wake-up, EN rising to OUT within 2 mV, codes 0, 32, 63 (project row) | at most 40 us | 13.88 us | 19.36 us | ss_cold |
| Q at 500 kHz, mid-code (project row) | 0.693 to 0.721 | 0.708 | 0.709 | ss_cold |
| Shape at 500 kHz, largest deviation from the Butterworth of the same -3 dB point, 10 kHz to f0 (project row) | at most 0.4 dB | 0.143 dB | 0.148 dB | ss_cold |
| Q at 1 MHz, FSEL at VDD, mid-code (project row) | 0.693 to 0.721 | 0.716 | 0.717 | ss_cold |
| Shape at 1 MHz, FSEL at VDD (project row) | at most 0.4 dB | 0.193 dB | 0.204 dB | ss_cold |
| f0 with FSEL at VDD, code of the 500 kHz trim, 27 C, 1.8 V (project row) | 985 to 1015 kHz | 997.9 kHz | 995.8 kHz | ff_hot |
| f0 with FSEL at VDD, that code held over supply and temperature (project row) | 900 to 1100 kHz | 974.4 kHz | 963.6 kHz | ss_cold, 125 C, 1.62 V |
| Step overshoot with FSEL at VDD (project row) | at most 10% | 2.40% | 2.60% | ff_hot |
| THD with FSEL at VDD, 200 mVpp at 200 kHz (project row) | at most -46 dBc | -59.9 dBc | -50.5 dBc | ss_cold |
| wp over the Routh-Hurwitz bound with FSEL at VDD (project row) | at least 1 | 36.7 | 36.7 | tt |
| Wake-up with FSEL at VDD, codes 0, 32, 63 (project row) | at most 40 us | 13.88 us | 19.36 us | ss_cold |
| OUT's move at an FSEL edge (project row) | at most 20 mV | 0.83 mV | 0.99 mV | ff_hot |
| OUT back within 2 mV after an FSEL edge (project row) | at most 5 us | 0 us | 0 us | OUT never leaves the band |

Every figure comes from the five extracted leaves. The tt column of rows judged at every corner is
the tt entry of build/signoff/luzcs/spec/values.csv from the same run; the whole macro's trimmed f0
comes from `signoff run signoff/luzcs_lpf.toml` on the same build (498.6, 500.8 and 496.8 kHz
at tt, ss_cold and ff_hot). For f0 held, it is the worst of the four supply and temperature points at tt
(125 C, 1.62 V). The model rows compare the SystemVerilog model, parameterised from block runs at
the same corner, with the extracted core. The planted faults of this configuration are caught in
the same run: caps_swapped by overshoot (29.4 to 30.8%), msb_half by model_mid and, as
msb_half_f0, by f0_mid (381.1 and 381.5 kHz at tt), pd_gate_open, the gate line's power-down
pull-down left unconnected in the steering's schematic and layout, by pd_current (27.2 to 39.1 uA
over the corners), fsel_c2_fixed, the gate of C2's switch tied to VDD in the capacitor cell's
schematic and layout, by q_fast (0.983 to 0.988), and timer_cap_open, the timer capacitor's gate
left on VSS in the same cell, by fsel_step_mv (514 to 610 mV), since the switches then open while V1
is still rising, and fsel_island_unheld, which gives each island of C1 and C2 back the earlier
design's PMOS tie to its top plate, by fsel_step_mv (677.7 to 679.5 mV).

The bench `trim_fast` runs the production trim in the 500 kHz mode at 27 C and 1.8 V, then measures
the -90 degree frequency with FSEL at VDD at the same code, at 27 C and 1.8 V and at the four points
of f0 held. The trim finds codes 35, 50 and 24 at tt, ss_cold and ff_hot, and f0 with FSEL at VDD
is 2.002, 1.997 and 2.005 times the 500 kHz mode's there, so f0_fast (995.8 to 999.8 kHz) keeps
the mode ratio's spread and the trim's half step within the 985 to 1015 kHz window with 10.8 kHz
to spare. The row wp_margin_fast reads the OTAs' excess phase at 1 MHz and the
bound from the array's C1 and C2 with FSEL at VDD. The bound is 3.50 Mrad/s against 1.94 in the
500 kHz mode at tt, not twice it, because the fast mode's C1 is more than twice its C2. Both
benches drive each OTA's inputs in antiphase, so that CT1's current from the inputs' common mode
stays out of the phase. THD with FSEL at VDD was mostly second harmonic from the OTAs' tail
capacitors, which drew the common mode's current out of the tail while both units sat on VSS
(-44.3 dBc at ss_cold in the sign-off run before CT1 was returned to OUT, design review finding
M6).

The untrimmed f0 carries an over-count of the kit's Magic extraction rules. They count the metal4
sheet on each MIM top plate against the metal3 bottom plate at 84.03 aF/um2, because the MIM layer
sits outside their plane stack, although in silicon the top plate lies between the two metals. That
is about 4% of each unit. The bench `shielded`
takes exactly that over-count off the extracted array and measures 499.6 kHz, and the capacitor
units are sized on that figure. With the over-count f0 reads 482.4 kHz. Q and the overshoot hold
either way, since the over-count is about the same share of every unit. The same rules add about 0.05 pF
to each unit of an OTA's tail capacitor (between TAIL and the unit's bottom-plate net) and about 90
fF to the input pole's two units (on INF and between INF and BP), so the pole sits about 4% higher in
silicon than in these runs.

Three parts hold the stopband, the largest |H| from IN to OUT between 20 and 100 MHz, under -63 dB
(row stopband_db, bench `stopband`). Without them it stops near -45 dB, since OTA1's pair couples IN
to VO through its gates and the tail node. The pair is 4.64/3.5, whose Cgs is 0.77 of a 5.3/4 pair's
at the same gm. Two 1.3 pF MIM units from each OTA's TAIL hold the tail still at 20 MHz: CT2 returns
to VSS and CT1 to the OTA's output, which follows the inputs in the passband, so that CT1 draws no
common-mode current out of the tail there (design review finding M6). A pole near 6 MHz ahead of
OTA1 (12 kOhm of res_high_po from IN to INF and 2.1 pF from INF to VSS, of which the 1 MHz mode
switches 0.9 pF out) weakens what reaches the gates. The stopband reads -69.6, -75.1 and -66.0 dB at
tt, ss_cold and ff_hot and THD with FSEL at VDD -59.9, -50.5 and -69.2 dBc (rows stopband_db and
thd_fast, `signoff run signoff/luzcs.toml`, extracted leaves). The design review records the
attempts before this design: a shorter pair alone left thd_fast at -44.3 dBc, taking the tail units
out lost the stopband faster than the pair could win it back within the noise row, and CT1 on OUT
met both.

With C2 at half of C1, Q was 0.79 to 0.80 at every corner, about 12% above 0.707 (0.795, 0.796
and 0.792 at tt, ss_cold and ff_hot, bench `ac`). Before the input pole and the tail capacitors it
was 0.757, which the model put mostly on the OTAs' own pole and a little on the buffer's phase lag;
the pole adds most of the rest, and CT1 on each OTA's output takes some of it away again, since it
loads V1 toward the mean of INF and VO and VO toward the mean of V1 and VO. The capacitor ratios
take the rest back: by plate area C2/C1 is about 0.44 at 500 kHz and 0.40 at 1 MHz. Q reads 0.708,
0.709 and 0.705 at tt, ss_cold and ff_hot at 500 kHz (row q, bench `ac`) and 0.716, 0.717 and
0.713 at 1 MHz (row q_fast, bench `ac_fast`), in the same run. Q at 1 MHz sits near 0.716 rather
than 0.707 because the response's shape improves with it (row passband_dev_fast_db).

Q is read at the -90 degree point that defines f0, so it takes in the lags outside the loop (the
input pole and the buffer). The pole pair's own Q is lower, 0.676 at 500 kHz and 0.65 at 1 MHz at
every corner (a fourth-order fit to the response records of `make datasheet`, in doc/plots.py), and
the step overshoots by 2.9% and 2.4% at tt against a Butterworth pole pair's 4.3%. The magnitude is
-3 dB at f0 in both modes. The design review's finding B9 gives the reasons for keeping Q on this
definition.

The pair runs in the upper end of moderate inversion, not in strong inversion: gm/Id is 12.2 per
volt at tt, 15.4 at ss_cold and 9.2 at ff_hot (bench `ota` in the same run, mid-code). So gm follows
the tail current to the power 0.71 at the lowest codes and 0.52 at the highest, and f0 at codes 0,
16, 32, 48 and 63 is 237.8, 380.5, 482.4, 561.0 and 621.3 kHz at tt with FSEL at VSS and 485.6,
768.1, 966.5, 1118.1 and 1233.1 kHz with FSEL at VDD (bench `curves` of `make datasheet`, all five
leaves extracted). The model takes that measured law, not the square root.

## Power-down

EN at VDD runs the macro; EN at VSS takes every branch to zero current. One transistor-level
inverter in the steering gives ENB. An NMOS on ENB pulls the DAC gate line (the IREF net) to VSS
and sinks IREF there, so the reference keeps its DC path and the pin sits at 15 to 36 mV over the
corners (bench `powerdown`); the reference input is never opened. A long NMOS (0.42 / 8) holds
VCASC, and through the pass switches every cascode gate, at VSS, and a third pulls the replica
units' drains (DREP) to VSS. In the buffer a PMOS on EN takes the PMOS load gate to VDD and an NMOS
on ENB pulls OUT to VSS. IN stays a gate and the TRIM pins draw nothing. The power-down rows start
from a power-up with EN at VSS, never from an operating point: 1.44 nA from VDD at tt and 76 nA at
ff_hot, OUT at 0.29 uV or less, and a wake-up (EN rising in 5 ns, OUT within 2 mV of its final
value) of 13.88, 19.36 and 8.94 us at tt, ss_cold and ff_hot, each the worst of codes 0, 32 and 63 (bench `wake` of
`signoff run signoff/luzcs.toml`, extracted leaves). At ss_cold OTA1 slews C1 on its 1.95 uA tail
before OTA2 starts, as the design review's finding B1 expects.

EN falling while a 200 mVpp 100 kHz tone runs at IN (bench `sleep` of bench/datasheet.toml, `make
datasheet`, extracted leaves, mid-code) takes OUT below 10 mV within 0.10 us and to 2 uV or less at
every corner. The lowest node is -0.257 V at tt, -0.297 V at ss_cold and -0.262 V at ff_hot, and
none rises more than 2.5 mV above VDD, so no junction sees more than 0.3 V of forward bias. The
lowest nodes are the drains of the DAC's off code groups, which the gate line's fall couples below
VSS, and at ff_hot the buffer's Miller node. With FSEL at VDD (a review run of the same deck) the lowest
nodes are the same and the highest is the capacitor switches' gate line CLOSE, 3 to 66 mV above VDD.
The ss_cold figure leaves 3 mV of margin: VCASC is held
by the long NMOS so that it falls behind the gate line, since with a 0.42 / 0.5 pull-down the
reference cascode opened first, the gate line rose and its fall took those drains to -0.34 V at
ss_cold (the steering as schematic with the drawn array).

## 1 MHz mode

FSEL at VDD doubles f0 at the same trim code. C1 and C2 each have a fixed part and a switched part,
and so does the input pole's capacitor in the top cell. The switched parts' bottom plates are
islands (B1, B2 and BP) that NMOS switches in the capacitor cell take to VSS while their gate line
CLOSE is high: 8 um for C1, 4 um for C2 and 4 um for the pole, all at L 0.15 um. CLOSE is
NAND(FSEL, TIMER), so the switches are closed in the 500 kHz mode, and in the 1 MHz mode until a
timer has run out after EN rises. The switches of C1 and C2 are the devices of the earlier ties'
design, whose zeros with slightly larger switched parts read 89 and 88 MHz at ss, 125 C, 1.62 V
(review deck, extracted array).

| Part | Units | Unit | Bottom plate |
|---|---|---|---|
| C1 fixed | 8 | 23.9 x 24.16 um | VSS |
| C1 switched | 8 | 23.9 x 26.24 um | island B1 |
| C2 fixed | 4 | 21.5 x 21.5 um | VSS |
| C2 switched | 4 | 23.9 x 25.12 um | island B2 |
| Pole fixed (top cell) | 1 | 25 x 24 um | VSS |
| Pole switched (top cell) | 1 | 25 x 17 um | island BP |

An opened part keeps the charge of its working voltage, so FSEL can change with the filter running.
The timer is reset while EN is low: the power-down pulls the DAC's gate line to VSS, and a detector
on that line (DOWN) holds TIMER at VSS. TIMER also starts at VSS at power-up, so EN tied high works
the same way. Once the gate line is up, about 15 nA mirrored from it charges a 1 pF MOS capacitor,
and TIMER crosses the NAND's threshold 26 to 31 us after EN rises (records of bench `fsel`, extracted
leaves). The switched parts therefore
charge with V1 and VO during the wake-up, which takes 8.2 to 16.5 us at code 0. Once opened, the
islands of C1 and C2 are each held at VSS by one 0.5 / 20 NMOS on the gate line. It carries the
PTAT current, which tracks kT/q, so the hold is about 4.3 MOhm at every corner (a review deck of the
device on a unit mirror), its corner with the
switched part sits near 3.6 kHz for C1 and 8 kHz for C2, and it passes no more than about 8 nA when
an island is moved far. BP has no hold: IN drives INF, so FSEL falling recharges the pole's part
from IN within tens of ns, and the switch's channel and junction keep BP near VSS. The timer's
mirror is long and narrow (0.5 / 16), because while the supply ramps with EN tied high the gate line
overshoots to 1.26 V before the mirror regulates, and a 2 / 2 mirror ran the timer out at once.

Bench `fsel` wakes the macro with FSEL at VDD, lets FSEL fall 80 us after EN rises and rise again
30 us later, with IN at 1.1, 1.2 and 1.3 V at mid-code and, after a power-up with EN tied high, at
IN 1.2 V and code 0. The worst edge moves OUT by 0.83, 0.76 and 0.99 mV at tt, ss_cold and ff_hot,
and OUT never leaves a 2 mV band about its settled level (rows fsel_step_mv and fsel_settle_us, `signoff
run signoff/luzcs.toml`, extracted leaves). The rising edge is the larger, from the switches' charge
as they open; the falling edge moves OUT by under 0.3 mV. With the earlier ties, which left an
opened part with no charge, FSEL falling dropped OUT by 735 mV for 3.0 us. The islands stay within
9 mV of VSS in those runs. With 200 mVpp at 100 kHz at IN an opened island follows its top plate's
swing. With the tone's crest at both edges (bench `mode` of `make datasheet`, extracted leaves) the
lowest is BP at -0.198, -0.198 and -0.176 V at tt, ss_cold and ff_hot, half a period after FSEL
rises, and FSEL falling returns the islands to VSS from the crest, which moves OUT off its path by
-69.0, -77.9 and -67.4 mV for 1.4 to 2.0 us. The rows judge the edges with IN at DC only. The
middle of B1's and B2's swing sits 25 to 40 mV above VSS, since a hold conducts more with its
island below VSS (the fsel deck at each corner with the tone added, extracted leaves). The wake-up
with FSEL at VDD reads 13.88, 19.36 and 8.94 us, the same as with FSEL at VSS (row wake_fast_us).

Switching part of the pole's capacitor out keeps the response's shape in the 1 MHz mode. The pole
sits at 5.8 MHz at 500 kHz and, with its 24 um part alone, at 9.7 MHz at 1 MHz (tt, the model
bench's block run), so it lags about 5 and 6 degrees at the two modes' f0. The rows passband_dev_db
and passband_dev_fast_db hold |H| over |H| at 10 kHz within 0.4 dB of the ideal Butterworth of the
same -3 dB point from 10 kHz to f0: 0.143, 0.148 and 0.141 dB at 500 kHz and 0.193, 0.204 and 0.186
dB at 1 MHz at tt, ss_cold and ff_hot. CT1's return to each OTA's output brought the shape down in
both modes (0.15 and 0.07 dB with 8 um of the pole fixed, design review finding M6), which left room
for a larger fixed part: with 8 um the two modes' f0 ratio spread 1.5% over ss and ff at 27 C, and
with 24 um 0.5% (review decks, finding M7), so f0_fast reads 997.9, 999.8 and 995.8 kHz at tt,
ss_cold and ff_hot. The 1 MHz mode's stopband, judged by no row, reads -60.8 dB at tt (printed by
bench `ac_fast`).

## Model

model/luzcs_lpf.sv is a real-number SystemVerilog model of the filter, with real IN and OUT, the
six trim bits and EN. The input pole ahead of OTA1 is one pole, each OTA is a transconductor with its own
pole and output conductance, each node carries its capacitor, the rest of the capacitance found
there and the input pairs' gate coupling, and the buffer is one pole. Each OTA's tail is a node of
the model. The pair's sources pull it towards the mean of the OTA's inputs, CT2 and the rest of
its capacitance hold it to ground, and CT1 returns it to the OTA's output. So CT1 loads V1 towards
the mean of INF and VO, and VO towards the mean of V1 and VO. The bench `model` makes its block
runs at the corner's process and supply at -40, 27 and 125 C (the DAC's tail currents at every
code, each OTA's gm, pole, output conductance, tail conductance and capacitances against tail
current, the capacitor cell, the buffer, and the input pole from the top cell's devices on INF and
BP with OTA1's input capacitance and the capacitor cell's switch), writes the model's parameter
file and compares the model's f0 with the whole filter's at codes 0, 32 and 63. The OTA's block
run drives each tail with a current, which gives the tail's conductance and capacitance, and reads
the tail with the output driven, which gives the part returned to the output. The pole comes from
the phase of the output current less CT1's. The model gives f0
from its phasor response and from a time-domain tone search on the same equations, and the two agree
to about 1 ppm. It runs in Icarus Verilog (`iverilog -g2012`); model/model.tcl compiles and runs it.
With EN low the model holds OUT at 0 V and its states in the power-down state that a power-up with
EN low leaves (V1, VO and OUT at 0 V, each tail at the mean of its OTA's inputs); after EN rises
its linear equations run from there. It leaves
out the slewing of the wake-up, so its wake-up is shorter than the transistors' (row wake_us).

FSEL selects the model's C1, C2 and input pole. The bench `model` makes the block runs of the
capacitor cell and of the input pole twice, with FSEL at VSS and at VDD, and the parameter file
carries both sets (c1, c2 and input, then c1_fast, c2_fast and input_fast), while the OTAs and the
buffer stay the same in both modes. The bench also compares the model's f0 with the whole filter's
with FSEL at VDD at codes 0, 32 and 63 (row model_fast). At tt the fast mode reads 484.1, 965.9
and 1233.0 kHz on the model against 485.6, 966.5 and 1233.1 kHz on the transistors, and the worst
error is -0.29% at tt, -0.46% at ss_cold and -0.19% at ff_hot (bench `model` of
`signoff run signoff/luzcs.toml`, extracted leaves). The model leaves out the switches' on-resistance
and the islands' holds, and a change of FSEL keeps V1, VO and INF where they were, as the switches'
timer and holds make the transistors do.

`make ripple` feeds a synthetic current-sense signal (a 2 MHz triangle of 200 mVpp about an average
of 1.15 V that steps to 1.25 V halfway) through the transistors and the model for 30 us, and through
the model alone for 2 ms, at each corner. At tt (`signoff sim bench/ripple.toml ripple --corner tt`,
all five leaves extracted) the transistors leave 10.4 mVpp of ripple at OUT (25.6 dB down) and the
model 9.95 mVpp, and the step settles to 1% in 2.1 us. The ripple shifts OUT's average by 1.2 mV on
the transistors (2.1 mV at ss_cold), and not at all in the model. The shift was under 0.1 mV before the tail capacitors and
the input pole; the pole is linear, so it comes with CT2, the tail unit on VSS, whose current follows the
slope of the ripple's common mode at each tail (about 0.5 uA at the 0.4 V/us that OTA1's tail
follows, against a 7.5 uA tail). With both units on VSS it was 1.8 mV. The datasheet has all three corners.

In the fast mode `make ripple` feeds a 4 MHz triangle of 200 mVpp with the same 100 mV step, FSEL at
VDD, through the model for 15 us and 1 ms at each corner and through the transistors for 15 us at
tt. Its records in build/ripple begin with fast_ (fast_figures_tt.dat and so on) and hold fsel = 1,
where the 500 kHz mode's hold fsel = 0. At tt the transistors leave 12.9 mVpp at OUT (23.8 dB
down) and the model 10.7 mVpp, and the ripple shifts OUT's average by 3.4 mV on the transistors
(`signoff sim bench/ripple.toml ripple`, extracted leaves).

| Fast mode, 4 MHz ripple | tt | ss_cold | ff_hot |
|---|---|---|---|
| Ripple at OUT, transistors, 15 us | 12.94 mVpp | not run | not run |
| Ripple at OUT, model, 1 ms | 10.66 mVpp | 8.09 mVpp | 13.44 mVpp |
| Model's average error, OUT less IN, before and after the step | 0.310 and -0.310 mV | 0.323 and -0.323 mV | 0.346 and -0.346 mV |
| Model's 1% settling after the step | 1.06 us | 1.20 us | 0.95 us |

The model's ripple falls short of the transistors' by 5% at 2 MHz in the 500 kHz mode and by 18% at
4 MHz in the fast mode. On the transistors each OTA's gm rose by about 15% towards 7 MHz (a review
deck of the OTA block run on the earlier 5.3/4 pair, schematic, tt, 7.5 uA tail), which the model's
one pole a transconductor leaves out. f0 is not affected (rows model_f0 and model_fast).

LUZCS has no logic. The trim code is six static pins set by the tester and EN drives one
transistor-level inverter in the steering, so the project has no RTL, no logic bench and no
synthesis or place-and-route flow.

## Drawn cells

Each drawn leaf has a configuration of kind analog in signoff/ that holds it to its one locked row,
extracted, with the other leaves as schematic. All five end SIGNOFF PASS in `make test` (drc in the
kit's KLayout deck and Magic's full rules, lvs, pex and the row at tt, ss_cold and ff_hot). Areas and
wiring come from each report.json, and every wiring figure is capacitance only.

| Cell | Matching and arrangement | Area | Wiring | Row, worst corner |
|---|---|---|---|---|
| luzcs_ota | pair and mirror each dummy-ABBA-dummy, pair in a p-well isolated by deep n-well with its body on TAIL, follower beside them in its own isolated p-well with its body on SFB, 0.5 pF beyond, the tail capacitor's two 1.3 pF units at the far end, CT1's plate on OUT and CT2's on VSS | 3145 um2 | 319 fF | wp_margin 63.9 at ff_hot |
| luzcs_caps | C1 and C2 each a fixed and a switched part, each part with its own unit on one grid, in whole columns D C1 C2 C1 C1 C2 C1 D, fixed parts in rows 1 and 4 and switched parts in rows 2 and 3, ring of dummies; a strip on the west side holds the switches, the holds on the gate-line trunk, the power-down detector, the timer and the NAND, and the island lines run west to it | 39241 um2 | 1816 fF | overshoot 1.72% at ff_hot |
| luzcs_dac_array | 290 units point-symmetric about the centre, LSB pair at the centre, ring of 82 dummies, one gate line | 16232 um2 | 3103 fF | f0_trimmed 499.2 to 500.9 kHz |
| luzcs_dac_steer | one row, tail 1's cascodes under the array's left straps and tail 2's under its right, in the straps' order, with the bias, the six code slices and the power-down slice between them | 3938 um2 | 508 fF | f0_trimmed 499.2 to 500.8 kHz |
| luzcs_buffer | input pair and each mirror and cascode pair common-centroid with end dummies, M20 in 20 fingers beside M19, Cc (MIM) and R1 beside the second stage, the power-down switches above Cc | 4352 um2 | 592 fF | buffer_pm 55.9 deg at ff_hot |

The top cell luzcs_lpf places the five leaves from their GDS (the OTA twice) and draws the straps,
supply trunks, substrate tap rings and pins. It is 311 x 320.06 um (99,539 um2, the lef check's
size in build/signoff/luzcs_lpf/report.json) with 7121 fF of wiring in its flat extraction, and
signoff/luzcs_lpf.toml holds it alone, extracted flat with its LEF, to the locked f0_trimmed row.
The capacitor array sits in the middle, OTA1 and OTA2 stand upright on its west and east sides, and
V1 and VO leave its north and south buses on metal4 routes that split to the two OTAs at equal
lengths. The DAC array and its steering sit below, next to the IREF and TRIM pins, and the buffer
sits at the OUT side. IN enters on the west edge below OTA1, where the input pole's resistor runs up
beside the VSS trunk and its two capacitor units sit under OTA1, and INF crosses to OTA1 on the
strap that IN used before; neither crosses a strap of VO, V1 or OUT. BP runs on metal3 from the
pole's switched unit to the capacitor cell's strip, crossing the VO column once. Each OTA stands 124 um tall with its tail
capacitor at the north end. EN
runs from its pin on metal3 into the steering and on metal2 east below the steering and up to the
buffer, and ENB leaves the steering's east side on metal3 and rises to the buffer on metal2. FSEL
enters on the north edge above the capacitor cell's strip and runs down it on metal3 beside the
cell's VDD, which drops from the north trunk. IREF continues from the DAC array's gate strap north
over the array's tap ring and the VSS route and east on metal3 into the foot of the strip. The
top-level wiring in spice/luzcs_lpf.spice is the flat extraction less the leaves' own, written by
`make wiring` (layout/wiring.tcl) and checked by `make generated`: 51.9 fF on V1, 60.4 fF on VO,
18.1 fF on OUT, 62.7 fF on INF, 19.3 fF on EN, 10.8 fF on ENB, 1.5 fF on FSEL, 7.2 fF on IREF and
15.4 fF on BP. The kit's MIM over-count of the pole's switched unit lies between INF and BP (38.0
fF in all) and is kept there, so that it leaves INF with the unit in the 1 MHz mode; that of the
fixed unit is in INF's 62.7 fF.

| Pin | Edge | Layer | Use |
|---|---|---|---|
| VDD | north, at the capacitor buses' x | metal3 | power |
| VSS | south, west end | metal3 | ground |
| IN | west | metal3 | input |
| OUT | east | metal3 | output |
| IREF | south | metal3 | input |
| TRIM5..TRIM0 | south, left to right | metal3 | input |
| EN | south, right of TRIM0 | metal3 | input |
| FSEL | north, above the capacitor cell's west strip | metal3 | input |

VDD runs as metal4 trunks on the west, north and east sides and VSS as metal4 trunks inside them on
the west, south and east sides, so every pin leaves on metal3 beneath them. The LEF abstract,
build/layout/luzcs_lpf.lef, is written by Magic with the GDS: one PIN a port, the rest obstruction.

The planted fault ota_centroid wires one finger of M1 as M2 in the OTA script, and top_strap lands
the buffer's input strap on V1 in place of VO in the top script. lvs catches both. Pictures of the
layouts are doc/luzcs_lpf.png (the whole macro), doc/luzcs_ota.png, doc/luzcs_caps.png,
doc/luzcs_dac_array.png, doc/luzcs_dac_steer.png and doc/luzcs_buffer.png, made by `make pictures`.

![LUZCS macro layout](doc/luzcs_lpf.png)

Each block's shortest bench was also run at the crossings that the ranges allow (`make crossings`,
recorded in doc/crossings.rst). Every block works at every crossing, and every row holds; an FSEL
edge moves OUT by at most 4.35 mV there (sf, -40 C, 1.62 V). The headroom
at fs, 125 C, 1.62 V, code 63 was 19.6 mV until the pair's body was tied to TAIL, and is now 60.4 mV.

## Ports

| Pin | Direction | Level |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | 0 V |
| IN | analog in | 1.2 V common mode, 200 mVpp, driven through 1 kOhm |
| OUT | analog out | into 5 pF in parallel with 100 kOhm |
| IREF | bias in | 10 uA PTAT at 27 C, sunk by the macro |
| TRIM5..TRIM0 | digital in | static binary code, TRIM5 the MSB, mid-code 32 |
| EN | digital in | VDD runs the macro; VSS takes every branch to zero current and OUT to VSS |
| FSEL | digital in | VSS runs the 500 kHz mode, VDD the 1 MHz mode with the switched parts of C1, C2 and the input pole opened; may change while the filter runs |

## Using it

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice, xschem,
Magic, Icarus Verilog (`iverilog` and `vvp`, for the model), tclsh and make, with the sky130A kit
under `$PDK_ROOT`. `make pictures` also needs the KLayout Python module (`$PYTHON_EXE`), and `make
datasheet` needs `python3` with matplotlib (`python3 -m pip install matplotlib`). Neither runs in CI.

| Command | What it does |
|---|---|
| `make typ` | builds what it needs, then f0 at mid-code, the step response (overshoot, settling) and the buffer's phase margin at tt; a bench that fails or gives no value fails it |
| `make layout` | builds the drawn leaves, the top cell and its LEF into build/layout/ from their Magic scripts |
| `make wiring` | writes the top-level wiring loads into spice/luzcs_lpf.spice from the extracted top and leaves |
| `make test` | checks the generated files, netlists the leaf schematics, builds the layouts, runs the Tcl tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI |
| `make law` | f0 against code at tt and the gm exponent between codes |
| `make model` | the model's block runs at tt and its f0 against the transistors at codes 0, 32 and 63, in both modes |
| `make ripple` | the buck-ripple run on the transistors and the model at each corner, and the fast mode's on the model at each corner and the transistors at tt, outside CI (about 10 minutes) |
| `make datasheet` | the datasheet's records, its results and margins tables and its plots in doc/, outside CI (about 9 minutes, the mode bench's 3.5 and the distortion benches' 20, after `make test` and `make ripple`) |
| `make pictures` | renders doc/CELL.png of each drawn cell |

`make test` is the test command, and `.ci/run` calls it. On a fresh clone with an empty HOME `.ci/run`
took 25 minutes 1 second on 8 cores, with `make typ` first, 250 Tcl tests passed and all seven
configurations ending SIGNOFF PASS. Only a last
line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN would mean that everything that
failed is listed in signoff/pending, which also lists every cell, view, run and fault of the
specification not built yet. It holds no entry now: every row of the specification and of the
project is met and every cell, view, run and fault is built.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: luzcs_ota, luzcs_caps, luzcs_dac_array (typed out by its script), luzcs_dac_steer, luzcs_buffer |
| spice/ | the levels above the leaves: luzcs_trimdac and the top cell luzcs_lpf, whose wiring block is generated by `make wiring` |
| bench/ | one deck a bench, the shared fixture, the Tcl command benches (hr, mirror, shielded, law, model), the one-bench runner of `make typ` and `make law`, the ota post-processing, and the crossings, ripple and datasheet configurations with their benches |
| trim/ | the production trim procedure and its measurements, in Tcl |
| model/ | the SystemVerilog model, its testbench of runs, and the Tcl that compiles and runs them |
| layout/ | one Magic Tcl script a drawn cell (the five leaves and the top), the wiring script and the picture script |
| signoff/ | the sign-off configuration, the five drawn-leaf configurations, the whole macro's configuration, the locked limits copies and the pending list |
| tests/ | Tcl tests, their input cases and the planted faults |
| doc/ | datasheet with its plots, results and margins tables and their generators (plots.py, results.tcl), design review table, design failures and crossings |
