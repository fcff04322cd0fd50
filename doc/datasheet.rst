LUZCS datasheet
===============

LUZCS is a second-order gm-C low-pass filter, delivered as a hard macro in
SKY130, for the inductor-current-sense path of a buck controller. It sits
between the current-sense amplifier and the controller's ADC and removes the
switching ripple, so the ADC samples the average inductor current. The corner
is a 500 kHz Butterworth response (Q = 0.707), set in production by a 6-bit
trim code held on static pins. We define f0 as the frequency at which the
phase from IN to OUT reaches -90 degrees, and every figure below uses that
definition.

The core is the two-OTA, two-grounded-capacitor biquad. OTA1 compares IN with
the core output VO and charges C1 (node V1), OTA2 compares V1 with VO and
charges C2, and a unity-gain two-stage buffer copies VO to OUT. With equal OTAs
and C1 = 2 C2, w0 = sqrt(gm1 gm2 / (C1 C2)) and Q = sqrt(C2 gm1 / (C1 gm2)) =
0.707. A binary-weighted cascode mirror DAC scales the 10 uA PTAT reference
into both OTA tails, 16 + code units each, so the code moves gm and f0 together
and leaves Q alone.

::

               +--------+  V1   +--------+  VO   +--------+
   IN ---------| + OTA1 |-------| + OTA2 |-------| buffer |------ OUT
           +---| -      |   |   | -      |---+   +--------+
           |   +---+----+  C1   +---+----+   |
           |       | TAIL1  |       | TAIL2 C2
           +-------|--------|-------|--------+--- VO
                   |       VSS      |       VSS
            +------+----------------+------+
   IREF ----|  trim DAC  (6-bit, two tails) |---- bias to buffer
   TRIM[5:0]+------------------------------+

LUZCS has no logic. The trim code is six static pins that the tester sets and
the chip holds, and EN drives one transistor-level inverter, so there is no
register, no clock and no synthesis or place-and-route flow.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - 0 V, also the substrate tie
   * - IN
     - analog input
     - current-sense voltage, 1.2 V common mode, 200 mVpp ripple
   * - OUT
     - analog output
     - filtered IN, into the ADC input
   * - IREF
     - bias input
     - 10 uA PTAT at 27 C, sunk by the macro
   * - TRIM5 .. TRIM0
     - digital input
     - static binary trim code, TRIM5 the MSB, mid-code 32
   * - EN
     - digital input
     - VDD runs the macro; VSS stops every branch, sinks IREF near VSS and
       holds OUT at VSS

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Junction temperature
     - -40 to 125 C
   * - Input common mode
     - 1.2 V
   * - Source impedance at IN
     - 1 kOhm, edges of 5 ns
   * - Load at OUT
     - 5 pF in parallel with 100 kOhm to VSS
   * - Reference
     - 10 uA at 27 C, proportional to absolute temperature
   * - EN, TRIM5 .. TRIM0
     - static CMOS levels, VSS or VDD; EN may switch at any time

Electrical characteristics
--------------------------

The table below holds every row of the sign-off at each corner, from
``signoff run signoff/luzcs.toml`` in ``make test``. In that run all five
leaves (the OTA, the capacitor array, the DAC unit array, the DAC steering and
the output buffer) are simulated extracted from their layouts, joined by the
SPICE top with the wiring measured from the whole macro's extraction.
"Extracted" in the last column means that netlist. The model
rows compare the SystemVerilog model, parameterised from block runs on the
same netlists, with those transistors. The corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff,
1.98 V, 125 C, resistors and capacitors low). A row with one figure is judged
at tt only. f0_trimmed is the production trim at 27 C and 1.8 V on 30
fixed-seed mismatch samples, f0_held is the trimmed code held over the four
supply and temperature extremes, and the offset gives the mean minus and plus
3 sigma of 30 samples. The whole run ended SIGNOFF PASS, with all four planted
faults caught. The rows past the specification (supply rejection referred to
IN, stopband, power-down and wake-up, and the block rows) are the project's
own.

.. include:: results.rst

The untrimmed f0 at mid-code, 480.5 kHz, carries an over-count of the kit's
Magic extraction rules. They charge the metal4 sheet on every MIM top plate
against the metal3 bottom plate at 84.03 aF/um2, because the MIM layer lies
outside their plane stack, although in silicon the top plate sits between the
two metals. That is 46 fF a unit of 23.9 um, 743 fF on C1 and 372 fF on C2.
Row f0_mid_shielded takes exactly that capacitance off the extracted array and
reads 497.8 kHz with all five leaves extracted.

Frequency response
------------------

.. image:: response.png

The response is flat to 0.06 dB at 10 kHz and has Q 0.795, 0.796 and 0.792
at tt, ss_cold and ff_hot (``signoff sim bench/datasheet.toml response``, all
five leaves extracted, mid-code). f0 follows the process corner untrimmed,
421.8 kHz at ss_cold and 540.3 kHz at ff_hot. The plot runs to 100 MHz and
draws the limit of the project's stopband row, at most -60 dB from 20 to
100 MHz.

OTA1's input pair couples IN to VO through its gate capacitance and, higher
up, through the tail node that it drives. On its own that coupling held the
response near -45 dB from 5 MHz up. A 2.6 pF MIM from each OTA's tail to VSS
holds the tail still, and a pole near 6 MHz ahead of OTA1 (12 kOhm of
res_high_po and 2.1 pF of MIM) weakens what reaches the gates. The row
stopband_db reads -66.5, -71.8 and -62.5 dB at tt, ss_cold and ff_hot
(``signoff run signoff/luzcs.toml``). ff_hot is the worst corner because the
resistor and the MIM are both low there, so the pole sits highest.

.. list-table::
   :header-rows: 1

   * - Gain IN to OUT (dB)
     - tt
     - ss_cold
     - ff_hot
   * - 10 MHz, transistors
     - -54.7
     - -57.6
     - -52.7
   * - 10 MHz, model
     - -52.8
     - -54.8
     - -51.1
   * - 10 MHz, ideal second order of the same f0 and Q
     - -52.7
     - -55.0
     - -50.7
   * - 50 MHz, transistors
     - -89.8
     - -95.7
     - -84.3
   * - 50 MHz, model
     - -71.3
     - -75.2
     - -67.5
   * - 50 MHz, ideal
     - -80.7
     - -83.0
     - -78.7
   * - Largest from 20 to 100 MHz, transistors
     - -66.7
     - -72.0
     - -62.7

The transistor rows come from the response bench above and the model rows from
``signoff sim bench/datasheet.toml curves`` (model, parameters from the block
runs of that run). The model holds the gate coupling as a capacitance and the
tail capacitors only through the OTA block runs, so it overstates the
feedthrough at 50 MHz. At 2 MHz, the ripple frequency, the gain is -23.6,
-25.9 and -21.5 dB on the transistors and -24.4, -27.0 and -22.3 dB in the
model. The largest gain from 20 to 100 MHz in the response record differs from
the row by up to 0.2 dB, since the stopband bench has its own frequency points.

Step response
-------------

.. image:: step.png

A 100 mV step at IN overshoots by 4.54% at tt, 4.27% at ss_cold and 4.73% at
ff_hot, and settles to 1% in 2.01, 2.29 and 1.79 us (``signoff sim
bench/datasheet.toml step``, all five leaves extracted). The Butterworth
figure is 4.3%. A plain second-order response with Q 0.795 would overshoot by
7.9%. Q here is |H| at the -90 degree point over the passband, and the input
pole's lag moves that point below the pole pair's own frequency, where |H| is
higher, so Q reads above the pole pair's own Q.

Trim
----

.. image:: law.png

The production procedure applies a 500 kHz tone, reads the phase of OUT
against IN and sets the bits MSB first, keeping a bit while the lag still
exceeds 90 degrees. It then keeps whichever of the final code and the next one
up lies nearer -90 degrees, so the error is at most half a step. At tt the
procedure picks code 36. The trim range runs from 236 to 620 kHz at tt, 202 to
554 kHz at ss_cold and 271 to 684 kHz at ff_hot, so 500 kHz lies inside it at
every corner (``signoff sim bench/datasheet.toml curves``, all five leaves
extracted, points at codes 0, 16, 32, 48 and 63, model line at every code).

The pair runs in the upper end of moderate inversion. gm/Id is 12.2 per volt
at tt, 15.5 at ss_cold and 9.2 at ff_hot (bench ``ota`` in ``make test``,
mid-code). gm therefore follows the tail current to the power 0.71 between
codes 0 and 16 and 0.52 between codes 48 and 63 at tt, not the square root of
strong inversion, and the model takes gm from the measured rows rather than
from a square law.

Temperature
-----------

.. image:: drift.png

With code 36 trimmed at 27 C and 1.8 V and then held, f0 at tt stays within
488.1 to 500.8 kHz at 1.62 V and 492.6 to 504.1 kHz at 1.98 V from -40 to
125 C (``signoff sim bench/datasheet.toml drift``, all five leaves extracted,
points;
model line from block runs at -40, 0, 27, 85 and 125 C). Over all three corners
the row f0_held spans 480.4 to 507.7 kHz against 450 to 550 kHz. The PTAT
reference raises the tail current with temperature while the mobility falls,
and in moderate inversion the two nearly cancel.

OTA pole against the Routh-Hurwitz bound
----------------------------------------

.. image:: wp_bound.png

Each OTA has a parasitic pole wp, mostly from its level-shifted PMOS mirror.
With equal poles the biquad is stable only while wp > 2 gm1/C1 - gm2/(2 C2),
the Routh-Hurwitz bound of the two-OTA low-pass with one-pole OTAs ("Trade-offs
in the OTA-based analog filter design", section 3.2). With C1 = 2 C2 the bound
is gm/(2 C2), about 2 Mrad/s here, and LUZCS keeps wp 52 to 54 times above it
at every corner (row wp_margin).

The plot shows how Q grows as wp comes down, at ss_cold and mid-code. On the
transistors (``signoff sim bench/datasheet.toml wp_sweep``), an RC of 100 kOhm
and C as labelled is put in front of both inputs of both OTAs, and wp is read
again at each step as the single pole that gives the OTA's excess phase at the
loaded filter's own f0. A capacitor on the mirror node can't be used for this,
because that node carries only half the signal: its pole comes with a zero an
octave above, whose excess phase never exceeds 19.5 degrees, and wp then
stalls at 4.4 times the bound. The model line sets both poles directly from 64
times the bound down to 1.05 times (``signoff sim bench/datasheet.toml
curves``).

Transistors and model agree to within about 10% in Q down to 2.2 times the
bound, where Q has already reached 1.73. Below that the one-pole model's Q
rises without limit while the transistors read Q 3.43 and 12.9 dB of peaking at
a measured 0.92 times the bound. Near the bound a few percent of error in the measured wp moves Q by
a large factor, and the input RC is not exactly a pole of the output current,
so this part of the sweep shows the trend, not the exact boundary.

Q is 0.795 against 0.707 at tt, and 0.792 to 0.796 over the corners. The
model splits that rise by turning on each non-ideal part alone at mid-code
(``signoff sim bench/datasheet.toml curves``). Its ideal case keeps the input
pole ahead of OTA1, since that pole is part of the design.

.. list-table::
   :header-rows: 1

   * - Q
     - tt
     - ss_cold
     - ff_hot
   * - Ideal OTAs, capacitors and buffer, with the input pole
     - 0.746
     - 0.748
     - 0.743
   * - With wp alone
     - 0.782
     - 0.785
     - 0.779
   * - With node capacitance and gate coupling alone
     - 0.746
     - 0.748
     - 0.743
   * - With output conductance alone
     - 0.742
     - 0.744
     - 0.739
   * - With the buffer's pole alone
     - 0.756
     - 0.759
     - 0.753
   * - Everything
     - 0.787
     - 0.790
     - 0.783

The input pole's lag gives 0.039 of the rise, since Q is read at the -90 degree
point. The OTA pole gives 0.036 more, even at 52 times the bound, because the
excess phase of both integrators adds up in the loop. The buffer adds 0.010
through its phase lag at f0, output conductance takes 0.004 away, and node
capacitance with the gate coupling changes Q by less than 0.001. The model's
Q with everything reads 0.008 below the transistors'.

Output buffer
-------------

.. image:: loop.png

The buffer is a Miller-compensated two-stage op-amp in unity gain with a
nulling resistor. Its loop, broken at the input and loaded by the pin load,
has a phase margin of 58.4 degrees at 19.0 MHz at tt, 60.4 degrees at 16.0 MHz
at ss_cold and 55.9 degrees at 21.9 MHz at ff_hot (``signoff sim
bench/datasheet.toml loop``, extracted buffer).

Supply
------

.. list-table::
   :header-rows: 1

   * - At mid-code
     - tt
     - ss_cold
     - ff_hot
   * - Supply rejection at 2 MHz, VDD to OUT
     - 67.1 dB
     - 51.9 dB
     - 59.9 dB
   * - Gain IN to OUT at 2 MHz
     - -23.6 dB
     - -25.9 dB
     - -21.5 dB
   * - Supply rejection at 2 MHz, referred to IN
     - 43.6 dB
     - 26.0 dB
     - 38.4 dB
   * - Supply power
     - 295 uW
     - 204 uW
     - 436 uW

The locked row psrr is judged from VDD to OUT (at least 14 dB) and the project's
row psrr_in_db referred to the input (at least 20 dB). Referred to the input, a
2 MHz ripple on VDD appears like a ripple at IN 26.0 dB smaller at ss_cold, the
worst corner, since the filter takes 25.9 dB off IN at that frequency and
51.9 dB lie between VDD and OUT. The path was the biquad's, not the buffer's.
Each OTA's level-shift follower had its body on VSS, so X moved about 1.19 times
a VDD ripple, and the 0.5 pF damping capacitor from X to VDD turned the excess
into a current that the mirror copied to the output. The follower now sits in
its own isolated p-well with its body on its source. The power row holds at tt
(295 uW against 400 uW). At ff_hot, with the PTAT reference at 125 C and
1.98 V, the macro draws 436 uW. Figures from ``signoff sim
bench/datasheet.toml supply``, all five leaves extracted.

Buck ripple
-----------

.. image:: ripple.png

The run feeds IN with a 2 MHz triangle of 200 mVpp about an average of 1.15 V
that steps to 1.25 V halfway, mid-code (``make ripple``, which runs ``signoff
sim bench/ripple.toml ripple`` at each corner). The transistors and the model
see the same 30 us, and the model then runs alone for 2 ms with the step at
1 ms. The model takes its parameters from block runs in the same run.

.. list-table::
   :header-rows: 1

   * - At the end of the run
     - tt
     - ss_cold
     - ff_hot
   * - Ripple at OUT, transistors, 30 us
     - 10.22 mVpp (25.8 dB)
     - 7.56 mVpp (28.5 dB)
     - 13.22 mVpp (23.6 dB)
   * - Ripple at OUT, model, 30 us
     - 9.69 mVpp (26.3 dB)
     - 7.21 mVpp (28.9 dB)
     - 12.47 mVpp (24.1 dB)
   * - Shift of OUT's average by the ripple, transistors
     - +1.75 mV
     - +2.66 mV
     - +1.12 mV
   * - Ripple at OUT, model, 2 ms
     - 9.68 mVpp
     - 7.20 mVpp
     - 12.47 mVpp
   * - OUT's average less IN's, model, 2 ms
     - -0.30 mV
     - -0.31 mV
     - -0.33 mV
   * - 1% settling of the 100 mV step, model, 2 ms
     - 2.04 us
     - 2.31 us
     - 1.83 us

The filter takes 24 to 29 dB off the ripple. The 2 MHz fundamental is only
0.81 of the triangle's peak, and the harmonics are cut harder, so the
attenuation reads 2 to 3 dB better than the gain at 2 MHz. The ripple moves
OUT's average by 1.1 to 2.7 mV on the transistors and not at all in the model.
It was under 0.1 mV before the tail capacitors and the input pole. The pole is
linear, so the shift comes with the tail capacitors, whose current follows the
slope of the common mode at each tail (about 1 uA at the 0.4 V/us that OTA1's
tail follows, against a 7.5 uA tail). The model leaves 5% less ripple than the transistors, since
it carries the tail capacitors only through the OTA block runs. Its average
error of about 0.3 mV is the gain error of its output conductance on the
50 mV between the input and the model's 1.2 V reference. The model holds no
offset, so the 3-sigma offset row above adds to it on silicon. The step
settles to 1% in the time of the step response above.

Power-down
----------

EN at VSS stops every branch: the gate line of the DAC is pulled to VSS, where
it sinks IREF (15 to 36 mV on the pin), the cascode gates go to VSS, the
buffer's PMOS load gate goes to VDD and OUT is pulled to VSS. The figures come
from ``signoff run signoff/luzcs.toml`` (benches ``powerdown`` and ``wake``)
and from the run ``sleep`` of ``make datasheet``, all on the extracted leaves,
each from a power-up or a running state reached by a transient.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - VDD current with EN at VSS, mid-code
     - 1.41 nA
     - 0.35 nA
     - 84.9 nA
   * - OUT with EN at VSS
     - 0.05 uV
     - 0.04 uV
     - 0.29 uV
   * - IREF pin with EN at VSS
     - 22.1 mV
     - 15.5 mV
     - 35.9 mV
   * - wake-up, EN rising in 5 ns to OUT within 2 mV, code 0 / 32 / 63
     - 12.24 / 5.02 / 4.12 us
     - 16.94 / 7.50 / 5.41 us
     - 7.93 / 3.41 / 3.02 us
   * - EN falling with 200 mVpp at 100 kHz on IN: OUT below 10 mV after
     - 0.097 us
     - 0.101 us
     - 0.103 us
   * - lowest node during that entry
     - -0.257 V
     - -0.297 V
     - -0.263 V
   * - highest node above VDD during that entry
     - 0.3 mV
     - 2.5 mV
     - 0.1 mV

.. image:: wake.png

The wake-up is longest at code 0 and ss_cold, where OTA1 slews C1 on its
1.95 uA tail before OTA2 starts (``signoff sim bench/datasheet.toml wake``,
code 0, the same deck as the row's bench). OUT jumps to 0.6 to 0.7 V about
1 us after the edge, falls back to 0.2 to 0.45 V, and rises to its final value
only once OTA1 has slewed V1. The lowest nodes during the entry
are the drains of the DAC's off code groups, which the gate line's fall couples
below VSS, and at ff_hot the buffer's Miller node. No junction sees more than
0.3 V of forward bias, with 3 mV to spare at ss_cold.

Layout
------

.. image:: luzcs_lpf.png

The macro is 311 x 320.06 um (99,539 um2) in the lef check of ``signoff run
signoff/luzcs_lpf.toml``, which also signs off its DRC, its LVS as one flat
cell, its LEF abstract and the trimmed f0 on the whole macro extracted flat
(502.1, 500.5 and 501.0 kHz at tt, ss_cold and ff_hot, limit 485 to
515 kHz). The capacitor array sits in the middle with the OTAs upright on its
west and east sides, the DAC array and its steering below it, and the buffer
at the OUT side. Every pin is on metal3 at the macro's edge.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - LEF use
   * - VDD
     - north
     - power
   * - VSS
     - south
     - ground
   * - IN
     - west
     - input signal
   * - OUT
     - east
     - output signal
   * - IREF, TRIM5..TRIM0, EN
     - south
     - input signal

.. list-table::
   :header-rows: 1

   * - Cell
     - Matching
     - Area
     - Wiring
   * - luzcs_ota
     - pair and mirror each dummy-ABBA-dummy, pair in a p-well isolated by
       deep n-well with its body on TAIL, follower beside them in its own
       isolated p-well with its body on SFB, 0.5 pF beyond, the 2.6 pF tail
       capacitor at the far end
     - 3145 um2
     - 300 fF
   * - luzcs_caps
     - 16 + 8 units of 23.9 um in whole columns D C1 C2 C1 C1 C2 C1 D, ring of dummies
     - 35644 um2
     - 1426 fF
   * - luzcs_dac_array
     - 290 units point-symmetric about the centre, LSB pair at the centre, ring of dummies
     - 16232 um2
     - 3103 fF
   * - luzcs_dac_steer
     - each tail's cascodes in one row under the array's straps, in their
       order, bias, code slices and the power-down slice between the tails
     - 3938 um2
     - 508 fF
   * - luzcs_buffer
     - input pair, mirrors and cascodes common-centroid with end dummies,
       M20 in 20 fingers beside M19, Cc and R1 beside the second stage,
       the power-down switches above Cc
     - 4352 um2
     - 592 fF

.. image:: luzcs_ota.png

.. image:: luzcs_caps.png

.. image:: luzcs_dac_array.png

.. image:: luzcs_dac_steer.png

.. image:: luzcs_buffer.png

Each drawn leaf has its own sign-off configuration with its one locked row
(wp_margin, overshoot, f0_trimmed, f0_trimmed and buffer_pm), and each ends
SIGNOFF PASS in ``make test`` with no DRC error and an LVS match. Areas and
wiring (capacitance only) come from each run's report. The top-level wiring
in the SPICE top is the whole macro's flat extraction less the leaves' own:
47.8 fF on V1, 56.0 fF on VO, 18.1 fF on OUT and 101.0 fF on INF, the input
pole's node, most of it the MIM over-count of the pole's capacitor.

Model
-----

model/luzcs_lpf.sv is a real-number SystemVerilog model that runs in Icarus
Verilog (``iverilog -g2012``). The input pole ahead of OTA1 is one pole, each
OTA is a transconductor with its own pole and output conductance, each node carries its capacitor, the other capacitance
found there and the gate coupling of the input pairs, and the buffer is one
pole. gm, wp and output conductance come from rows measured against tail
current, the tail current at each code from the DAC itself, and everything
from block runs at the corner's process and supply at several temperatures.
The equations are written once, and the same parameters give f0 by a
time-domain tone search and by the phasor response, which agree to about
1 ppm. With EN low the model holds OUT at 0 V and its states in the power-down
state, and after EN rises its linear equations run from there. It leaves out
the slewing of the wake-up, so its wake-up is shorter than the transistors'.

Against the transistors at codes 0, 32 and 63 the model's f0 is within -0.09%
at tt, -0.17% at ss_cold and -0.08% at ff_hot (row model_f0). With the DAC's
MSB drawn with 16 units in place of 32 (planted fault msb_half), the model and
the transistors read 379.3 and 379.3 kHz at mid-code, and rows model_mid
and f0_mid both fail as they should.

Known limits
------------

- Output noise is estimated from ``.noise``; ngspice's transistors are silent
  in transient runs.
