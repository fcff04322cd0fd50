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

The figures below come from `signoff run signoff/luzcs.toml` in `make test` (build/signoff/luzcs/report.json
and spec/table.md). The OTA, the capacitor array and the DAC unit array are drawn, and every row
simulates them extracted from their layouts. The DAC steering and the output buffer stay schematic with
estimated wire loads. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and
ff_hot (ff, 1.98 V, 125 C, res and cap low).

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| f0 at mid-code, untrimmed | 475 to 525 kHz | 472.5 kHz | 472.5 kHz | tt only, open (see below) |
| f0 at mid-code, MIM top plates shielded | 475 to 525 kHz | 490.5 kHz | 490.5 kHz | tt only |
| Passband gain at 10 kHz | -0.3 to 0.3 dB | -0.049 dB | -0.055 dB | ss_cold |
| f0 after trim, 27 C, 1.8 V, 30 mismatch samples | 485 to 515 kHz | 497.3 to 502.7 kHz | 497.3 kHz | tt, sample 26 |
| f0 with the code held over supply and temperature | 450 to 550 kHz | 486.1 kHz | 479.0 kHz | ss_cold, 125 C, 1.62 V |
| Step overshoot | at most 10% | 4.7% | 4.8% | ff_hot |
| THD, 200 mVpp at 100 kHz | at most -40 dBc | -64.8 dBc | -58.4 dBc | ss_cold |
| Supply rejection at 2 MHz | at least 14 dB | 39.2 dB | 38.6 dB | ff_hot |
| Output offset, 3 sigma of 30 samples | within 20 mV | 10.1 mV | 12.7 mV | ff_hot |
| Supply power | at most 400 uW | 295 uW | 295 uW | tt only |
| Output noise, 10 Hz to 1 MHz (stretch) | at most 120 uVrms | 92 uVrms | 105 uVrms | ff_hot |
| Buffer phase margin | at least 45 deg | 59.7 deg | 57.1 deg | ff_hot |
| Buffer unity-gain bandwidth | 14 to 28 MHz | 20.0 MHz | 16.8 MHz | ss_cold |
| wp over the Routh-Hurwitz bound | at least 1 | 50.0 | 50.0 | ss_cold |
| Mirror-loop phase margin, codes 0, 32, 63 | at least 45 deg | 61.0 deg | 60.7 deg | ff_hot |
| Headroom, least Vds - Vdsat, codes 0, 32, 63 | at least 50 mV | 66.0 mV | 54.1 mV | ss_cold |
| Q, from the ac bench | none | 0.757 | 0.757 | every corner |
| Model f0 against the transistors | within 2% | | | not built yet |

The tt column of rows judged at every corner is the tt entry of build/signoff/luzcs/spec/values.csv
from the same run. For f0 held, it is the worst of the four supply and temperature points at tt
(125 C, 1.62 V). Q has no limit. It sits 7% above 0.707 at every corner, and the model is to split
that among wp, node capacitance and output conductance.

The untrimmed f0 misses its band by 2.5 kHz, and that row stays open as a fault of the extraction.
The kit's Magic rules count the metal4 sheet on each MIM top plate against the metal3 bottom plate at
84.03 aF/um2, because the MIM layer sits outside their plane stack, although in silicon the top plate
lies between the two metals. That is 50 fF a unit, 804 fF on C1 and 402 fF on C2, about 4% of each
capacitor. The bench `shielded` takes exactly that over-count off the extracted array and measures
490.5 kHz, which stands in as the row f0_mid_shielded. The design was not re-centred on the
over-count. Q and the overshoot hold either way, since the over-count keeps the 2:1 ratio.

The pair runs in the upper end of moderate inversion, not in strong inversion: gm/Id is 12.3 per
volt at tt, 15.6 at ss_cold and 9.2 at ff_hot (bench `ota` in the same run, mid-code). So gm follows the tail
current to the power 0.69 at the lowest codes and 0.52 at the highest, and f0 at codes 0, 16, 32,
48 and 63 is 228, 369, 473, 554 and 618 kHz at tt (`make law`, extracted core).

## Drawn cells

Each drawn cell has a configuration of kind analog in signoff/ that holds it to its one locked row,
extracted, with the other leaves as schematic. All three end SIGNOFF PASS in `make test` (drc in the
kit's KLayout deck and Magic's full rules, lvs, pex and the row at tt, ss_cold and ff_hot). Areas and
wiring come from each report.json.

| Cell | Matching | Area | Wiring | Row, worst corner |
|---|---|---|---|---|
| luzcs_ota | pair and mirror each dummy-ABBA-dummy, follower and 0.5 pF beside them | 966 um2 | 97 fF | wp_margin 47.5 at ff_hot |
| luzcs_caps | 16 + 8 units in whole columns D C1 C2 C1 C1 C2 C1 D, ring of dummies | 38172 um2 | 1530 fF | overshoot 4.8% at ff_hot |
| luzcs_dac_array | 290 units point-symmetric about the centre, LSB pair at the centre, ring of 82 dummies, one gate line | 16232 um2 | 3103 fF | f0_trimmed 502.2 kHz at tt |

The planted fault ota_centroid wires one finger of M1 as M2 in the OTA script, and lvs catches it.
Pictures of the three layouts are doc/luzcs_ota.png, doc/luzcs_caps.png and doc/luzcs_dac_array.png,
made by `make pictures`.

Each block's shortest bench was also run at the crossings that the ranges allow (`make crossings`,
recorded in doc/crossings.rst). Every block works at every crossing, and every row holds except the
headroom at fs, 125 C, 1.62 V, code 63 (19.6 mV), which is listed in signoff/pending.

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
Magic, tclsh and make, with the sky130A kit under `$PDK_ROOT`. `make pictures` also needs the KLayout
Python module (`$PYTHON_EXE`).

| Command | What it does |
|---|---|
| `make typ` | f0 at mid-code, the step response (overshoot, settling) and the buffer's phase margin at tt |
| `make layout` | builds the drawn cells into build/layout/ from their Magic scripts |
| `make test` | netlists the leaf schematics, builds the layouts, runs the Tcl tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI |
| `make law` | f0 against code at tt and the gm exponent between codes |
| `make pictures` | renders doc/CELL.png of each drawn cell |

`make test` is the test command, and `.ci/run` calls it. On a fresh clone with an empty HOME it took
2 minutes 5 seconds on 8 cores, with 53 Tcl tests passed, luzcs ending SIGNOFF OPEN (f0_mid and
model_f0 open) and the three drawn-cell configurations ending SIGNOFF PASS. Only a last line of SIGNOFF PASS from
`signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which also lists every cell, view, run and fault of the specification not built yet.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: luzcs_ota, luzcs_caps, luzcs_dac_array (typed out by its script), luzcs_dac_steer, luzcs_buffer |
| spice/ | the levels above the leaves: luzcs_trimdac and the top cell luzcs_lpf |
| bench/ | one deck a bench, the shared fixture, the Tcl command benches (hr, mirror, shielded, law), the ota post-processing and the crossings configuration |
| trim/ | the production trim procedure and its measurements, in Tcl |
| layout/ | one Magic Tcl script a drawn cell, and the picture script |
| signoff/ | the sign-off configuration, the three drawn-cell configurations, the locked limits copies and the pending list |
| tests/ | Tcl tests, their input cases and the planted faults |
| doc/ | design review table, design failures, crossings and the layout pictures |
