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

The figures below come from `signoff run signoff/luzcs.toml` (build/signoff/luzcs/report.json and
spec/table.md), which ends SIGNOFF PASS. All five leaves are drawn (the OTA, the capacitor array,
the DAC unit array, the DAC steering and the output buffer), and every row simulates them extracted
from their layouts, joined by the SPICE top with the top-level wiring measured from the whole macro's
extraction. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, res and cap high) and ff_hot (ff, 1.98 V, 125 C, res and cap low). The datasheet,
doc/datasheet.rst, gives every row at each corner and the curves behind them.

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| f0 at mid-code, untrimmed | 475 to 525 kHz | 482.8 kHz | 482.8 kHz | tt only |
| f0 at mid-code, MIM top plates shielded | 475 to 525 kHz | 499.9 kHz | 499.9 kHz | tt only |
| Passband gain at 10 kHz | -0.3 to 0.3 dB | -0.052 dB | -0.058 dB | ss_cold |
| f0 after trim, 27 C, 1.8 V, 30 mismatch samples | 485 to 515 kHz | 497.4 to 502.6 kHz | 497.4 kHz | tt |
| f0 after trim, whole macro extracted flat (luzcs_lpf.toml) | 485 to 515 kHz | 499.0 kHz | 496.7 kHz | ff_hot |
| f0 with the code held over supply and temperature | 450 to 550 kHz | 485.6 kHz | 481.9 kHz | ss_cold, 125 C, 1.62 V |
| Step overshoot | at most 10% | 1.67% | 1.76% | ff_hot |
| THD, 200 mVpp at 100 kHz | at most -40 dBc | -51.9 dBc | -46.9 dBc | ss_cold |
| Supply rejection at 2 MHz, VDD to OUT | at least 14 dB | 68.2 dB | 52.9 dB | ss_cold |
| Output offset, 3 sigma of 30 samples | within 20 mV | 9.3 mV | 11.1 mV | ff_hot |
| Supply power | at most 400 uW | 295 uW | 295 uW | tt only |
| Output noise, 10 Hz to 1 MHz (stretch) | at most 120 uVrms | 93 uVrms | 105 uVrms | ff_hot |
| Buffer phase margin | at least 45 deg | 58.4 deg | 55.9 deg | ff_hot |
| Buffer unity-gain bandwidth | 14 to 28 MHz | 19.0 MHz | 16.0 MHz | ss_cold |
| wp over the Routh-Hurwitz bound | at least 1 | 81.0 | 79.9 | ss_cold |
| Model f0 against the transistors, codes 0, 32, 63 | within 2% | -0.20% | -0.23% | ss_cold |
| Model f0 at mid-code | 475 to 525 kHz | 481.9 kHz | 481.9 kHz | tt only |
| Model f0 against the transistors, FSEL at VDD, codes 0, 32, 63 (project row) | within 2% | 0.49% | 0.65% | ff_hot, code 0 |
| Mirror-loop phase margin, codes 0, 32, 63 | at least 45 deg | 53.2 deg | 52.4 deg | ff_hot |
| Headroom, least Vds - Vdsat, codes 0, 32, 63 | at least 50 mV | 66.7 mV | 54.7 mV | ss_cold |
| Supply rejection at 2 MHz referred to IN (project row) | at least 20 dB | 44.7 dB | 26.9 dB | ss_cold |
| Stopband, largest \|H\| from 20 to 100 MHz (project row) | at most -60 dB | -65.4 dB | -61.5 dB | ff_hot |
| VDD current with EN at VSS (project row) | at most 1 uA | 1.42 nA | 1.42 nA | tt only |
| VDD current with EN at VSS (project row) | at most 10 uA | 1.42 nA | 104 nA | ff_hot |
| OUT with EN at VSS (project row) | at most 10 mV | 0.05 uV | 0.29 uV | ff_hot |
| Wake-up, EN rising to OUT within 2 mV, codes 0, 32, 63 (project row) | at most 40 us | 11.66 us | 16.42 us | ss_cold, code 0 |
| Q at 500 kHz, mid-code (project row) | 0.693 to 0.721 | 0.708 | 0.710 | ss_cold |
| Q at 1 MHz, FSEL at VDD, mid-code (project row) | 0.693 to 0.721 | 0.707 | 0.703 | ff_hot |
| f0 with FSEL at VDD, code of the 500 kHz trim, 27 C, 1.8 V (project row) | 985 to 1015 kHz | 1002.0 kHz | 1011.4 kHz | ff_hot |
| f0 with FSEL at VDD, that code held over supply and temperature (project row) | 900 to 1100 kHz | 972.6 kHz | 950.1 kHz | ss_cold, 125 C, 1.62 V |
| Step overshoot with FSEL at VDD (project row) | at most 10% | 0.09% | 0.12% | ff_hot |
| THD with FSEL at VDD, 200 mVpp at 200 kHz (project row) | at most -40 dBc | -46.8 dBc | -41.9 dBc | ss_cold |
| wp over the Routh-Hurwitz bound with FSEL at VDD (project row) | at least 1 | 118.4 | 116.3 | ss_cold |

Every figure comes from the five extracted leaves. The tt column of rows judged at every corner is
the tt entry of build/signoff/luzcs/spec/values.csv from the same run; the whole macro's trimmed f0
comes from `signoff run signoff/luzcs_lpf.toml` on the same build (499.0, 501.9 and 496.7 kHz
at tt, ss_cold and ff_hot). For f0 held, it is the worst of the four supply and temperature points at tt
(125 C, 1.62 V). The model rows compare the SystemVerilog model, parameterised from block runs at
the same corner, with the extracted core. The five planted faults are caught in the same run:
caps_swapped by overshoot (35.9 to 36.8%), msb_half by model_mid and, as msb_half_f0, by f0_mid
(381.4 and 381.7 kHz at tt), pd_gate_open, the gate line's power-down pull-down left
unconnected in the steering's schematic and layout, by pd_current (26.9 to 38.6 uA over the
corners), and fsel_c2_fixed, the gate line of C2's switch and tie tied to VDD in the capacitor
cell's schematic and layout, by q_fast (1.019 to 1.024).

The rows with FSEL at VDD come from a `signoff run signoff/luzcs.toml` on the same design, which
gives every other row above the same figure and ends SIGNOFF PASS. The bench `trim_fast` runs the production
trim in the 500 kHz mode at 27 C and 1.8 V, then measures the -90 degree frequency with FSEL at VDD
at the same code, at 27 C and 1.8 V and at the four points of f0 held. The trim finds codes 35, 50
and 24 at tt, ss_cold and ff_hot, and f0 with FSEL at VDD is 2.008, 1.976 and 2.037 times the
500 kHz mode's there, so its spread over the corners (991.7 to 1011.4 kHz) is that of the mode
ratio. The row wp_margin_fast reads the OTAs' excess phase at 1 MHz and the bound from the array's
C1 and C2 with FSEL at VDD (10.8 and 3.1 pF at tt). The bound is 1.03 Mrad/s against 1.54 in the
500 kHz mode, not twice it, because the fast mode's C1 is 3.5 times its C2. THD with FSEL at VDD
is mostly second harmonic from the OTAs' tail capacitors, whose current grows with the signal's
frequency. The thd_fast deck of that run at ss_cold, rerun with the two tail capacitor units of
each OTA taken out, gives -55.7 dBc in place of -41.9 dBc (second harmonic 0.13 mV in place of
0.77 mV, extracted leaves).

The untrimmed f0 carries an over-count of the kit's Magic extraction rules. They count the metal4
sheet on each MIM top plate against the metal3 bottom plate at 84.03 aF/um2, because the MIM layer
sits outside their plane stack, although in silicon the top plate lies between the two metals. That
is 28 to 53 fF a unit, 828 fF on C1 and 322 fF on C2, about 4% of each unit. The bench `shielded`
takes exactly that over-count off the extracted array and measures 499.9 kHz, and the capacitor
units are sized on that figure. With the over-count f0 reads 482.8 kHz. Q and the overshoot hold
either way, since the over-count is about the same share of every unit. The same rules add about 0.1 pF
to each OTA's tail capacitor and about 85 fF to the input pole's capacitor (the INF wiring load),
so the pole sits about 4% higher in silicon than in these runs.

Two parts hold the stopband, the largest |H| from IN to OUT between 20 and 100 MHz, under -60 dB
(row stopband_db, bench `stopband`). Without them it stops near -45 dB, since OTA1's pair couples IN
to VO through its gates and the tail node. A 2.6 pF MIM from each OTA's TAIL to VSS holds the tail
still, and a pole near 6 MHz ahead of OTA1 (12 kOhm of res_high_po from IN to INF and 2.1 pF from
INF to VSS) weakens what reaches the gates. The pole costs about 5% of the untrimmed f0 (480.1 to
456.5 kHz at tt with units of 24.61 um, bench `ac`, extracted core), which the 23.9 um units give
back. Review decks on the extracted core found 2 pF tails alone at -53.9 dB at tt, and 2 pF tails
with a 10 kOhm, 2 pF pole at -58.8 dB at ff_hot, where the resistor and the MIM are both low.

With C2 at half of C1, Q was 0.79 to 0.80 at every corner, about 12% above 0.707 (0.795, 0.796
and 0.792 at tt, ss_cold and ff_hot, bench `ac`). Before the input pole and the tail capacitors it
was 0.757, which the model put mostly on the OTAs' own pole and a little on the buffer's phase lag;
the pole adds most of the rest. The capacitor ratios now take that excess back: C2/C1 is about 0.39
at 500 kHz and 0.28 at 1 MHz, where the lags double. Q reads 0.708, 0.710 and 0.705 at tt, ss_cold
and ff_hot at 500 kHz (row q, bench `ac`) and 0.707, 0.708 and 0.703 at 1 MHz (row q_fast, bench
`ac_fast`), in the same run.

Q is read at the -90 degree point that defines f0, so it takes in the lags outside the loop (the
input pole and the buffer). The pole pair's own Q is lower, 0.638 at 500 kHz and 0.56 at 1 MHz at
every corner (a fourth-order fit to the response records of `make datasheet`, in doc/plots.py), and
the step overshoots by 1.7% and 0.1% at tt against a Butterworth pole pair's 4.3%. The magnitude is
-3 dB at f0 in both modes. The design review's finding B9 gives the reasons for keeping Q on this
definition.

The pair runs in the upper end of moderate inversion, not in strong inversion: gm/Id is 12.2 per
volt at tt, 15.5 at ss_cold and 9.2 at ff_hot (bench `ota` in the same run, mid-code). So gm follows
the tail current to the power 0.71 at the lowest codes and 0.52 at the highest, and f0 at codes 0,
16, 32, 48 and 63 is 237.9, 380.8, 482.8, 561.5 and 621.7 kHz at tt with FSEL at VSS and 500.4,
780.5, 972.2, 1115.9 and 1223.5 kHz with FSEL at VDD (bench `curves` of `make datasheet`, all five
leaves extracted). The model takes that measured law, not the square root.

## Power-down

EN at VDD runs the macro; EN at VSS takes every branch to zero current. One transistor-level
inverter in the steering gives ENB. An NMOS on ENB pulls the DAC gate line (the IREF net) to VSS
and sinks IREF there, so the reference keeps its DC path and the pin sits at 15 to 36 mV over the
corners (bench `powerdown`); the reference input is never opened. A long NMOS (0.42 / 8) holds
VCASC, and through the pass switches every cascode gate, at VSS, and a third pulls the replica
units' drains (DREP) to VSS. In the buffer a PMOS on EN takes the PMOS load gate to VDD and an NMOS
on ENB pulls OUT to VSS. IN stays a gate and the TRIM pins draw nothing. The power-down rows start
from a power-up with EN at VSS, never from an operating point: 1.42 nA from VDD at tt and 104 nA at
ff_hot, OUT at 0.29 uV or less, and a wake-up (EN rising in 5 ns, OUT within 2 mV of its final
value) of 11.66, 16.42 and 8.26 us at tt, ss_cold and ff_hot, each at code 0 (bench `wake` of
`signoff run signoff/luzcs.toml`, extracted leaves). At ss_cold OTA1 slews C1 on its 1.95 uA tail
before OTA2 starts, as the design review's finding B1 expects.

EN falling while a 200 mVpp 100 kHz tone runs at IN (bench `sleep` of bench/datasheet.toml, `make
datasheet`, extracted leaves, mid-code) takes OUT below 10 mV within 0.10 us and to 2 uV or less at
every corner. The lowest node is -0.256 V at tt, -0.295 V at ss_cold and -0.263 V at ff_hot, and
none rises more than 2.5 mV above VDD, so no junction sees more than 0.3 V of forward bias. The
lowest nodes are the drains of the DAC's off code groups, which the gate line's fall couples below
VSS, and at ff_hot the buffer's Miller node. The ss_cold figure leaves 5 mV of margin: VCASC is held
by the long NMOS so that it falls behind the gate line, since with a 0.42 / 0.5 pull-down the
reference cascode opened first, the gate line rose and its fall took those drains to -0.34 V at
ss_cold (the steering as schematic with the drawn array).

## 1 MHz mode

FSEL at VDD doubles f0 at the same trim code. C1 and C2 each have a fixed part and a switched part.
The switched parts' bottom plates are metal3 islands that an NMOS (8 um for C1, 4 um for C2, at
L 0.15 um) takes to VSS on FSELB, from an inverter in the capacitor cell. With FSEL at VSS the
switches are on, and their zero with the switched capacitance sits at 89 MHz (C1) and 88 MHz (C2)
at ss, 125 C, 1.62 V (review deck, extracted array). With FSEL at VDD the switches open and a PMOS
on FSELB ties each island to its own top plate, so the island follows the signal at the top plate's
level and its junction stays reverse-biased: with 200 mVpp at IN the islands stay at 1.10 V or above
at ff_hot and at ss, 125 C (review deck, extracted leaves). A floating island would sit at VSS and
swing 98 mV below it. The split is sized on the 1 MHz mode's -90 degree frequency with the code that
the production trim finds at 500 kHz: 1002 kHz at tt, 992 kHz at ss_cold and 1011 kHz at ff_hot
(review runs of the trim followed by both modes at its code, extracted leaves). The spread comes
from the input pole, whose resistor and capacitor move with the res and cap corners and whose lag
doubles at 1 MHz. Each part has its own unit size on one grid, since one size moves a part in steps
of 4 to 12% where the windows allow about 1%.

| Part | Units | Unit | Bottom plate |
|---|---|---|---|
| C1 fixed | 8 | 23.9 x 26.09 um | VSS |
| C1 switched | 8 | 23.9 x 27.09 um | island B1, switched |
| C2 fixed | 4 | 18.55 x 18.55 um | VSS |
| C2 switched | 4 | 23.9 x 27.09 um | island B2, switched |

## Model

model/luzcs_lpf.sv is a real-number SystemVerilog model of the filter, with real IN and OUT, the
six trim bits and EN. The input pole ahead of OTA1 is one pole, each OTA is a transconductor with its own
pole and output conductance, each node carries its capacitor, the rest of the capacitance found
there and the input pairs' gate coupling, and the buffer is one pole. The OTAs' tail capacitors
enter through the OTA block runs, in each OTA's pole and gate coupling. The bench `model` makes its block runs at the corner's process and supply
at -40, 27 and 125 C (the DAC's tail currents at every code, each OTA's gm, pole, output conductance
and capacitances against tail current, the capacitor cell, the buffer, and the input pole from the
top cell's devices on INF with OTA1's input capacitance), writes the model's parameter
file and compares the model's f0 with the whole filter's at codes 0, 32 and 63. The model gives f0
from its phasor response and from a time-domain tone search on the same equations, and the two agree
to about 1 ppm. It runs in Icarus Verilog (`iverilog -g2012`); model/model.tcl compiles and runs it.
With EN low the model holds OUT at 0 V and its states in the power-down state that a power-up with
EN low leaves (V1, VO and OUT at 0 V); after EN rises its linear equations run from there. It leaves
out the slewing of the wake-up, so its wake-up is shorter than the transistors' (row wake_us).

FSEL selects the model's C1 and C2. The bench `model` makes the capacitor cell's block run twice,
with FSEL at VSS and at VDD, and the parameter file carries both pairs (c1 and c2, c1_fast and
c2_fast), while the OTAs, the buffer and the input pole stay the same in both modes. The bench also
compares the model's f0 with the whole filter's with FSEL at VDD at codes 0, 32 and 63 (row
model_fast). At tt the fast mode reads 502.9, 974.4 and 1225.2 kHz on the model against 500.4,
972.2 and 1223.5 kHz on the transistors, and the worst error is 0.49% at tt, 0.25% at ss_cold and
0.65% at ff_hot, each at code 0 (bench `model` of `signoff run signoff/luzcs.toml`, extracted
leaves). The model leaves out the switches' on-resistance, and a change of FSEL keeps V1 and VO
where they were.

`make ripple` feeds a synthetic current-sense signal (a 2 MHz triangle of 200 mVpp about an average
of 1.15 V that steps to 1.25 V halfway) through the transistors and the model for 30 us, and through
the model alone for 2 ms, at each corner. At tt (`signoff sim bench/ripple.toml ripple --corner tt`,
all five leaves extracted) the transistors leave 10.2 mVpp of ripple at OUT (25.8 dB down) and the
model 9.7 mVpp, and the step settles to 1% in 2.0 us. The ripple shifts OUT's average by 1.8 mV on
the transistors (2.7 mV at ss_cold), and not at all in the model. The shift was under 0.1 mV before the tail capacitors and
the input pole; the pole is linear, so it comes with the tail capacitors, whose current follows the
slope of the ripple's common mode at each tail (about 1 uA at the 0.4 V/us that OTA1's tail
follows, against a 7.5 uA tail). The datasheet has all three corners.

In the fast mode `make ripple` feeds a 4 MHz triangle of 200 mVpp with the same 100 mV step, FSEL at
VDD, through the model for 15 us and 1 ms at each corner and through the transistors for 15 us at
tt. Its records in build/ripple begin with fast_ (fast_figures_tt.dat and so on) and hold fsel = 1,
where the 500 kHz mode's hold fsel = 0. At tt the transistors leave 12.4 mVpp at OUT (24.1 dB
down) and the model 9.80 mVpp, and the ripple shifts OUT's average by 3.2 mV on the transistors
(`signoff sim bench/ripple.toml ripple`, extracted leaves).

| Fast mode, 4 MHz ripple | tt | ss_cold | ff_hot |
|---|---|---|---|
| Ripple at OUT, transistors, 15 us | 12.41 mVpp | not run | not run |
| Ripple at OUT, model, 1 ms | 9.80 mVpp | 6.94 mVpp | 12.96 mVpp |
| Model's average error, OUT less IN, before and after the step | 0.296 and -0.296 mV | 0.310 and -0.310 mV | 0.330 and -0.330 mV |
| Model's 1% settling after the step | 0.72 us | 0.82 us | 0.65 us |

The model's ripple falls short because its OTAs are one pole each with no common-mode path. On the
transistors each OTA's gm rises by about 15% towards 7 MHz, and the tail capacitor's current leaves
a common-mode transconductance that grows as the square of frequency, an eighth of gm at 3.2 MHz (a
review deck of the OTA block run, schematic, tt, 7.5 uA tail). Both grow with frequency, so the
shortfall is 5% at 2 MHz in the 500 kHz mode and 21% at 4 MHz in the fast mode. The OTA
currents that the review deck measured at 4 MHz, put into the model's node equations, give -23.6 dB
from IN to OUT against -23.2 dB on the transistors and -25.7 dB from the model (fast mode, tt,
schematic). f0 is not affected (rows model_f0 and model_fast).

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
| luzcs_ota | pair and mirror each dummy-ABBA-dummy, pair in a p-well isolated by deep n-well with its body on TAIL, follower beside them in its own isolated p-well with its body on SFB, 0.5 pF beyond, the 2.6 pF tail capacitor (two units) at the far end | 3145 um2 | 300 fF | wp_margin 77.0 at ss_cold |
| luzcs_caps | C1 and C2 each a fixed and a switched part, each part with its own unit on one grid (C1 fixed 8 x 23.9 x 26.09 um, switched 8 and 4 x 23.9 x 27.09 um, C2 fixed 4 x 18.55 um square) in whole columns D C1 C2 C1 C1 C2 C1 D, fixed parts in rows 1 and 4 and switched parts in rows 2 and 3, ring of dummies; the switches, their ties and the FSEL inverter east of the array | 37013 um2 | 1702 fF | overshoot 1.73% at ff_hot |
| luzcs_dac_array | 290 units point-symmetric about the centre, LSB pair at the centre, ring of 82 dummies, one gate line | 16232 um2 | 3103 fF | f0_trimmed 499.2 to 500.9 kHz |
| luzcs_dac_steer | one row, tail 1's cascodes under the array's left straps and tail 2's under its right, in the straps' order, with the bias, the six code slices and the power-down slice between them | 3938 um2 | 508 fF | f0_trimmed 499.2 to 500.8 kHz |
| luzcs_buffer | input pair and each mirror and cascode pair common-centroid with end dummies, M20 in 20 fingers beside M19, Cc (MIM) and R1 beside the second stage, the power-down switches above Cc | 4352 um2 | 592 fF | buffer_pm 55.9 deg at ff_hot |

The top cell luzcs_lpf places the five leaves from their GDS (the OTA twice) and draws the straps,
supply trunks, substrate tap rings and pins. It is 311 x 320.06 um (99,539 um2, the lef check's
size in build/signoff/luzcs_lpf/report.json) with 7001 fF of wiring in its flat extraction, and
signoff/luzcs_lpf.toml holds it alone, extracted flat with its LEF, to the locked f0_trimmed row.
The capacitor array sits in the middle, OTA1 and OTA2 stand upright on its west and east sides, and
V1 and VO leave its north and south buses on metal4 routes that split to the two OTAs at equal
lengths. The DAC array and its steering sit below, next to the IREF and TRIM pins, and the buffer
sits at the OUT side. IN enters on the west edge below OTA1, where the input pole's resistor runs up
beside the VSS trunk and its capacitor sits under OTA1, and INF crosses to OTA1 on the strap that IN
used before; neither crosses a strap of VO, V1 or OUT. Each OTA stands 124 um tall with its tail
capacitor at the north end. EN
runs from its pin on metal3 into the steering and on metal2 east below the steering and up to the
buffer, and ENB leaves the steering's east side on metal3 and rises to the buffer on metal2. FSEL
enters at the east end of the north edge and runs down on metal3 through the gap between the
capacitor array and OTA2 to the capacitor cell's switches, beside the cell's VDD, which rises to the
north trunk. The top-level wiring in spice/luzcs_lpf.spice is the flat extraction less the leaves' own, written by
`make wiring` (layout/wiring.tcl) and checked by `make generated`: 48.8 fF on V1, 56.1 fF on VO,
18.1 fF on OUT, 101.0 fF on INF, most of it the MIM over-count of the pole's capacitor,
19.3 fF on EN, 10.8 fF on ENB and 13.6 fF on FSEL.

| Pin | Edge | Layer | Use |
|---|---|---|---|
| VDD | north, at the capacitor buses' x | metal3 | power |
| VSS | south, west end | metal3 | ground |
| IN | west | metal3 | input |
| OUT | east | metal3 | output |
| IREF | south | metal3 | input |
| TRIM5..TRIM0 | south, left to right | metal3 | input |
| EN | south, right of TRIM0 | metal3 | input |
| FSEL | north, east end | metal3 | input |

VDD runs as metal4 trunks on the west, north and east sides and VSS as metal4 trunks inside them on
the west, south and east sides, so every pin leaves on metal3 beneath them. The LEF abstract,
build/layout/luzcs_lpf.lef, is written by Magic with the GDS: one PIN a port, the rest obstruction.

The planted fault ota_centroid wires one finger of M1 as M2 in the OTA script, and top_strap lands
the buffer's input strap on V1 in place of VO in the top script. lvs catches both. Pictures of the
layouts are doc/luzcs_lpf.png (the whole macro), doc/luzcs_ota.png, doc/luzcs_caps.png,
doc/luzcs_dac_array.png, doc/luzcs_dac_steer.png and doc/luzcs_buffer.png, made by `make pictures`.

![LUZCS macro layout](doc/luzcs_lpf.png)

Each block's shortest bench was also run at the crossings that the ranges allow (`make crossings`,
recorded in doc/crossings.rst). Every block works at every crossing, and every row holds. The headroom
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
| FSEL | digital in | VSS runs the 500 kHz mode, VDD the 1 MHz mode with the capacitors' switched parts opened |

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
| `make datasheet` | the datasheet's records, its results table and its plots in doc/, outside CI (about 9 minutes, after `make test` and `make ripple`) |
| `make pictures` | renders doc/CELL.png of each drawn cell |

`make test` is the test command, and `.ci/run` calls it. On a fresh clone with an empty HOME `.ci/run`
took 13 minutes 0 seconds on 8 cores, with `make typ` first, 180 Tcl tests passed and all seven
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
| doc/ | datasheet with its plots, results table and their generators (plots.py, results.tcl), design review table, design failures and crossings |
