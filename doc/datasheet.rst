LUZCS datasheet
===============

LUZCS is a second-order gm-C low-pass filter, delivered as a hard macro in
SKY130, for the inductor-current-sense path of a buck controller. It sits
between the current-sense amplifier and the controller's ADC and removes the
switching ripple, so the ADC samples the average inductor current. The corner
is a 500 kHz Butterworth response (Q = 0.707), set in production by a 6-bit
trim code held on static pins, and pin FSEL doubles it to 1 MHz with the same
code for a buck that switches at 4 MHz. We define f0 as the frequency at which
the phase of the small-signal response from IN to OUT reaches -90 degrees and
Q as |H| there over |H| at 10 kHz, and every figure below uses those
definitions.

The core is the two-OTA, two-grounded-capacitor biquad. OTA1 compares IN with
the core output VO and charges C1 (node V1), OTA2 compares V1 with VO and
charges C2, and a unity-gain two-stage buffer copies VO to OUT. With equal OTAs,
w0 = sqrt(gm1 gm2 / (C1 C2)) and Q = sqrt(C2 gm1 / (C1 gm2)), so C1 = 2 C2
would give 0.707 with ideal parts. The OTAs' excess phase, the buffer's lag and
a pole ahead of OTA1 raise Q, and C2/C1 is set lower to bring it back (about
0.39 at 500 kHz and 0.35 at 1 MHz). With FSEL at VDD, switches open part of C1,
of C2 and of the pole's capacitor. A binary-weighted cascode mirror DAC scales the 10 uA PTAT reference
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
   * - FSEL
     - digital input
     - VSS for the 500 kHz mode, VDD for the 1 MHz mode at the same trim code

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
   * - EN, FSEL, TRIM5 .. TRIM0
     - static CMOS levels, VSS or VDD. EN may switch at any time. FSEL may
       change at any time while the filter runs once the wake-up's timer has
       run out, 26 to 31 us after EN rises. Until then the capacitor switches
       stay closed, and FSEL at VDD takes effect when the timer runs out.
       FSEL falling at the crest of 200 mVpp at 100 kHz on IN moves OUT by 67
       to 78 mV for 1.4 to 2.0 us (see Power-down). The trim code is set while
       EN is at VSS or left to settle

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
3 sigma of 30 samples. The whole run ended SIGNOFF PASS, with all five planted
faults caught. The rows past the specification (supply rejection referred to
IN, stopband, power-down and wake-up, Q and the 1 MHz mode, and the block rows)
are the project's own. A row name ending in _fast is judged with FSEL at VDD.

.. include:: results.rst

The untrimmed f0 at mid-code, 482.4 kHz, carries an over-count of the kit's
Magic extraction rules. They charge the metal4 sheet on every MIM top plate
against the metal3 bottom plate at 84.03 aF/um2, because the MIM layer lies
outside their plane stack, although in silicon the top plate sits between the
two metals. That is about 4% of each unit, 784 fF on C1 and 345 fF on C2. Row
f0_mid_shielded takes exactly that capacitance off the extracted array and
reads 499.6 kHz with all five leaves extracted.

Margins
-------

For each row of the sign-off run above, the table below gives the figure
nearest its limit over every corner, mismatch sample and condition at which the
row is judged, where it was taken, and its distance from the limit in the row's
unit. A positive margin means the row is met, and a two-sided row counts the
nearer bound. The table is generated from the same report as the results table.

.. include:: margins.rst

Frequency response
------------------

.. image:: response.png

.. image:: response_fast.png

With FSEL at VSS the response is flat to 0.06 dB at 10 kHz and has Q 0.708,
0.709 and 0.705 at tt, ss_cold and ff_hot, and with FSEL at VDD it is flat to
0.10 dB and Q is 0.716, 0.717 and 0.713 (``signoff sim bench/datasheet.toml
response response_fast``, all five leaves extracted, mid-code). Untrimmed, f0
follows the process corner: 482.4, 421.5 and 545.0 kHz at 500 kHz, and 966.5,
846.6 and 1089.1 kHz at 1 MHz. The passband's shape, the largest deviation of
|H| over |H| at 10 kHz from the ideal Butterworth of the same -3 dB point from
10 kHz to f0, is 0.143, 0.148 and 0.141 dB at 500 kHz and 0.193, 0.204 and
0.186 dB at 1 MHz (rows passband_dev_db and passband_dev_fast_db, at most 0.4 dB, ``signoff run
signoff/luzcs.toml``). Both plots run to 100 MHz, and the 500 kHz plot draws the limit of the
project's stopband row from 20 to 100 MHz. No row judges the stopband of the 1 MHz mode.

.. image:: passband.png

The passband plot draws that deviation against f/f0 at the three corners in
both modes, from the same ngspice vectors that the rows read (``signoff sim
bench/datasheet.toml response response_fast``, all five leaves extracted,
mid-code).

Q here is read at the -90 degree point, and the lags outside the filter's loop
(the pole ahead of OTA1 and the buffer) move that point below the pole pair's
own frequency, where |H| is higher. A fourth-order fit to each response from
10 kHz to 2.5 f0 (``doc/plots.py``, in the plots' legends) puts the pole pair
at 504, 442 and 566 kHz with Q 0.676 at 500 kHz, and at 1044, 918 and
1168 kHz with Q 0.65 at 1 MHz, at tt, ss_cold and ff_hot. So the magnitude is -3 dB at f0
in both modes, as in a Butterworth filter, while the step response overshoots
less than a Butterworth pole pair would (see the step response below).

OTA1's input pair couples IN to VO through its gate capacitance and, higher
up, through the tail node that it drives. On its own that coupling held the
response near -45 dB from 5 MHz up. The pair is 4.64/3.5, whose gate
capacitance is 0.77 of a 5.3/4 pair's at the same gm. Two 1.3 pF MIM units
from each OTA's tail hold the tail still: CT2 returns to VSS and CT1 to the
OTA's output, which follows the inputs in the passband, so CT1 draws no
common-mode current out of the tail there and adds no distortion. A pole near
6 MHz ahead of OTA1 (12 kOhm of res_high_po and 2.1 pF of MIM) weakens what
reaches the gates. The row stopband_db reads -69.6, -75.1 and -66.0 dB at tt,
ss_cold and ff_hot, against its limit of -63 dB (``signoff run
signoff/luzcs.toml``). ff_hot is the worst corner because the resistor and the
MIM are both low there, so the pole sits highest. At 1 MHz the largest gain
from 20 to 100 MHz is -60.8, -65.1 and -57.4 dB (printed by bench ``ac_fast``), since 0.9 pF of
the pole's capacitor is switched out there and every frequency there is nearer
the corner; no row judges it.

.. list-table::
   :header-rows: 1

   * - Gain IN to OUT at 500 kHz (dB)
     - tt
     - ss_cold
     - ff_hot
   * - 10 MHz, transistors
     - -59.4
     - -64.9
     - -54.7
   * - 10 MHz, model
     - -62.4
     - -62.2
     - -63.5
   * - 10 MHz, ideal second order of the same f0 and Q
     - -52.7
     - -55.0
     - -50.5
   * - 50 MHz, transistors
     - -91.4
     - -97.1
     - -86.0
   * - 50 MHz, model
     - -73.5
     - -77.5
     - -69.7
   * - 50 MHz, ideal
     - -80.6
     - -83.0
     - -78.5
   * - Largest from 20 to 100 MHz, transistors
     - -69.8
     - -75.2
     - -66.1

The transistor rows come from the response bench above and the model rows from
``signoff sim bench/datasheet.toml curves`` (model, parameters from the block
runs of that run). The model holds the gate coupling as a capacitance and
each tail as one node, so it overstates the feedthrough at 50 MHz. At 2 MHz,
the ripple frequency, the gain is -23.5, -25.6 and -21.5 dB on the transistors
and -24.3, -26.6 and -22.2 dB in the model. The largest gain from 20 to 100 MHz in the response record differs from
the row by up to 0.2 dB, since the stopband bench has its own frequency points.

Step response
-------------

.. image:: step.png

.. image:: step_fast.png

A 100 mV step at IN overshoots by 2.87% at tt, 2.67% at ss_cold and 3.00% at
ff_hot at 500 kHz and settles to 1% in 2.13, 2.44 and 1.88 us. At 1 MHz it
overshoots by 2.40, 2.15 and 2.60% and settles in 1.04, 1.18 and 0.93 us
(``signoff sim bench/datasheet.toml step step_fast``, all five leaves
extracted, mid-code). A Butterworth pole pair would overshoot by 4.3%. The pole
pairs' own Q of 0.68 and 0.65 (above) sets the smaller figures, since Q is held
at 0.707 at the -90 degree point.

Distortion
----------

.. image:: thd.png

The plot gives THD with 200 mVpp at IN from 20 to 300 kHz at mid-code in both
modes, with the limits of rows thd and thd_fast at their own tones
(``signoff sim bench/datasheet.toml distortion distortion_fast``, all five
leaves extracted). Each point is one run of the row's deck with its tone moved.
With FSEL at VDD the opened islands charge up slowly through their holds, and
the second harmonic grows with them, so those runs settle for 300 us before
their window, as the deck of row thd_fast does. In the 500 kHz mode THD rises
with the tone, from -73.1, -67.5 and -75.3 dBc at 20 kHz to -37.9, -33.6 and
-42.5 dBc at 300 kHz at tt, ss_cold and ff_hot, and passes -40 dBc near
200 kHz at ss_cold, twice the row's tone. With FSEL at VDD it stays between
-50.5 and -69.2 dBc up to 200 kHz and reads -47.1, -40.5 and -54.9 dBc at
300 kHz.

With 200 mVpp at IN, THD is -56.2, -50.9 and -60.6 dBc at 100 kHz at 500 kHz
(row thd) and -59.9, -50.5 and -69.2 dBc at 200 kHz at 1 MHz (row thd_fast, at most
-46 dBc), at tt, ss_cold and ff_hot (``signoff run signoff/luzcs.toml``,
mid-code). The deck of row thd_fast also settles for 300 us. While both tail
units of each OTA sat on VSS, their current from the inputs' common mode set
the 1 MHz mode's second harmonic (-44.3 dBc at ss_cold, then read after 10 us);
with CT1 returned to the OTA's output only CT2 draws it (design review finding
M6).

Trim
----

.. image:: law.png

The production procedure applies a 500 kHz tone, reads the phase of OUT against
IN and sets the bits MSB first, keeping a bit while the lag still exceeds 90
degrees. The phase is the small-signal one (the procedure runs an ac analysis),
so a tester applies a small tone, 20 mVpp at IN. A tone at the 200 mVpp signal
level compresses OTA1 and lags further, so the trim lands high and f0 fails the
±3% window at the fast corner. The search then keeps whichever of the final
code and the next one up lies nearer -90 degrees, so the error is at most half
a step. The trim always runs with FSEL at VSS. The trim range runs from 238 to
621 kHz at tt, 203 to 552 kHz at ss_cold and 274 to 689 kHz at ff_hot, so
500 kHz lies inside it at every corner, and with FSEL at VDD the same codes
give 486 to 1233, 417 to 1097 and 556 to 1366 kHz (``signoff sim
bench/datasheet.toml curves``, all five leaves extracted, points at codes 0,
16, 32, 48 and 63, model line at every code).

The 1 MHz mode is used with the code of the 500 kHz trim. The bench
``trim_fast`` of ``signoff run signoff/luzcs.toml`` runs the production trim at
27 C and 1.8 V and then measures f0 with FSEL at VDD at its code: codes 35, 50
and 24 give 997.9, 999.8 and 995.8 kHz at tt, ss_cold and ff_hot (row
f0_fast, 985 to 1015 kHz). The fast mode reads 2.002, 1.997 and 2.005 times
the slow one. 24 of the pole's 41 um stay in at 1 MHz, so the pole lags about
as much in both modes and both follow its spread with the resistor and
capacitor corners (design review finding M7). Held over supply and temperature
the code gives 963.6 to 1009.9 kHz (row f0_fast_held, 900 to 1100 kHz), lowest
at ss_cold, 125 C, 1.62 V.

The pair runs in the upper end of moderate inversion. gm/Id is 12.2 per volt
at tt, 15.4 at ss_cold and 9.2 at ff_hot (bench ``ota`` in ``make test``,
mid-code). gm therefore follows the tail current to the power 0.71 between
codes 0 and 16 and 0.52 between codes 48 and 63 at tt, not the square root of
strong inversion, and the model takes gm from the measured rows rather than
from a square law.

Temperature
-----------

.. image:: drift.png

With code 35 trimmed at 27 C and 1.8 V and then held, f0 at tt stays within
487.0 to 496.7 kHz at 1.62 V and 491.1 to 499.8 kHz at 1.98 V from -40 to
125 C (``signoff sim bench/datasheet.toml drift``, all five leaves extracted,
points;
model line from block runs at -40, 0, 27, 85 and 125 C). Over all three corners
the row f0_held spans 482.8 to 506.1 kHz against 450 to 550 kHz. The PTAT
reference raises the tail current with temperature while the mobility falls,
and in moderate inversion the two nearly cancel.

OTA pole against the Routh-Hurwitz bound
----------------------------------------

.. image:: wp_bound.png

Each OTA has a parasitic pole wp, mostly from its level-shifted PMOS mirror.
With equal poles the biquad is stable only while wp > 2 gm1/C1 - gm2/(2 C2),
the Routh-Hurwitz bound of the two-OTA low-pass with one-pole OTAs ("Trade-offs
in the OTA-based analog filter design", section 3.2). With C1 2.27 times C2 at
500 kHz the bound is about 1.9 Mrad/s at tt, and LUZCS keeps wp 67 to 68
times above it at every corner (row wp_margin). At 1 MHz the bound is 3.5
Mrad/s at tt, not twice the 500 kHz figure, since the fast mode's C2/C1 is
lower, and wp sits 37 times above it (row wp_margin_fast, read at 1 MHz). Both
are read with each OTA's inputs driven in antiphase, so that CT1's current from
the inputs' common mode stays out of the OTA's phase.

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

Near the bound the one-pole model's Q rises without limit while the
transistors read Q 3.39 and 12.5 dB of peaking at a measured 0.94 times the
bound, their least step (6 pF). Near the bound a few percent of error in the measured wp moves Q by
a large factor, and the input RC is not exactly a pole of the output current,
so this part of the sweep shows the trend, not the exact boundary.

The capacitor ratios set Q, and the model splits what sets it on top of the
ratios by turning on each non-ideal part alone at mid-code, in both modes
(``signoff sim bench/datasheet.toml curves``). Its ideal case keeps the input
pole ahead of OTA1, since that pole is part of the design.

.. list-table::
   :header-rows: 1

   * - Q, model
     - tt
     - ss_cold
     - ff_hot
     - tt, 1 MHz
     - ss_cold, 1 MHz
     - ff_hot, 1 MHz
   * - Ideal OTAs, capacitors and buffer, with the input pole
     - 0.704
     - 0.706
     - 0.701
     - 0.685
     - 0.688
     - 0.683
   * - With wp alone
     - 0.737
     - 0.739
     - 0.734
     - 0.750
     - 0.753
     - 0.746
   * - With node capacitance and gate coupling alone
     - 0.705
     - 0.707
     - 0.702
     - 0.688
     - 0.690
     - 0.686
   * - With output conductance alone
     - 0.700
     - 0.702
     - 0.697
     - 0.682
     - 0.684
     - 0.679
   * - With the buffer's pole alone
     - 0.714
     - 0.717
     - 0.711
     - 0.705
     - 0.708
     - 0.702
   * - With CT1's return to the OTA's output alone
     - 0.666
     - 0.669
     - 0.663
     - 0.622
     - 0.625
     - 0.619
   * - Everything
     - 0.706
     - 0.709
     - 0.702
     - 0.704
     - 0.707
     - 0.700

With ideal parts the ratios alone would give 0.704 at 500 kHz and 0.685 at
1 MHz, with the input pole's lag already in. CT1's return to each OTA's output
takes 0.038 and 0.063 away, which the capacitor ratios were sized to give back.
The OTA pole adds 0.033 and 0.065, even at 67 and 37 times the bound, because
the excess phase of both integrators adds up in the loop, and it grows with f0.
The buffer adds 0.010 and 0.020 through its phase lag at f0, output
conductance takes about 0.004 away, and node capacitance with the gate coupling
changes Q by less than 0.003. With everything the model reads 0.706, 0.709 and
0.702 at 500 kHz, against 0.708, 0.709 and 0.705 on the transistors, and 0.704,
0.707 and 0.700 at 1 MHz, about 0.012 below the transistors' 0.716, 0.717 and
0.713 (``signoff sim bench/datasheet.toml curves``, parameters from block runs
on the extracted leaves).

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
     - 52.5 dB
     - 50.1 dB
     - 50.5 dB
   * - Gain IN to OUT at 2 MHz
     - -23.5 dB
     - -25.6 dB
     - -21.5 dB
   * - Supply rejection at 2 MHz, referred to IN
     - 29.1 dB
     - 24.5 dB
     - 28.9 dB
   * - Supply power
     - 296 uW
     - 204 uW
     - 437 uW

The locked row psrr is judged from VDD to OUT (at least 14 dB) and the project's
row psrr_in_db referred to the input (at least 20 dB). Referred to the input, a
2 MHz ripple on VDD appears like a ripple at IN 24.5 dB smaller at ss_cold, the
worst corner, since the filter takes 25.6 dB off IN at that frequency and
50.1 dB lie between VDD and OUT. The path was the biquad's, not the buffer's.
With the OTA and capacitors of the margins step the figures fell by 2 to 17
dB (45.5, 26.8 and 35.5 dB referred to IN before); the row psrr_in_db keeps
4.4 dB of its margin, more than half of the 6.7 dB it had. Which of that
step's changes costs it was not run apart.
Each OTA's level-shift follower had its body on VSS, so X moved about 1.19 times
a VDD ripple, and the 0.5 pF damping capacitor from X to VDD turned the excess
into a current that the mirror copied to the output. The follower now sits in
its own isolated p-well with its body on its source. The power row holds at tt
(296 uW against 400 uW). At ff_hot, with the PTAT reference at 125 C and
1.98 V, the macro draws 437 uW. Figures from ``signoff sim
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
     - 10.40 mVpp (25.7 dB)
     - 7.94 mVpp (28.0 dB)
     - 13.18 mVpp (23.6 dB)
   * - Ripple at OUT, model, 30 us
     - 9.95 mVpp (26.1 dB)
     - 7.60 mVpp (28.4 dB)
     - 12.58 mVpp (24.0 dB)
   * - Shift of OUT's average by the ripple, transistors
     - +1.20 mV
     - +1.99 mV
     - +0.70 mV
   * - Ripple at OUT, model, 2 ms
     - 9.94 mVpp
     - 7.59 mVpp
     - 12.56 mVpp
   * - OUT's average less IN's, model, 2 ms
     - -0.31 mV
     - -0.32 mV
     - -0.35 mV
   * - 1% settling of the 100 mV step, model, 2 ms
     - 2.13 us
     - 2.42 us
     - 1.90 us

The filter takes 24 to 28 dB off the ripple. The 2 MHz fundamental is only
0.81 of the triangle's peak, and the harmonics are cut harder, so the
attenuation reads 2 to 3 dB better than the gain at 2 MHz. The ripple moves
OUT's average by 0.7 to 2.0 mV on the transistors and not at all in the model.
It was under 0.1 mV before the tail capacitors and the input pole, and 1.2 to
2.7 mV while both tail units sat on VSS. The pole is linear, so the shift comes
with CT2, the tail unit on VSS, whose current follows the slope of the common
mode at each tail (about 0.5 uA at the 0.4 V/us that OTA1's tail follows,
against a 7.5 uA tail). The model leaves 5% less ripple than the transistors.
Its one-pole OTAs leave out the rise of gm towards 7 MHz, about 15% in a review
deck of the OTA block run on the earlier 5.3/4 pair.
Its average error of about 0.3 mV is the gain error of its output conductance
on the 50 mV between the input and the model's 1.2 V reference. The model holds
no offset, so the 3-sigma offset row above adds to it on silicon.

With FSEL at VDD the run feeds a 4 MHz triangle of 200 mVpp with the same step,
through the model for 1 ms at each corner and through the transistors for 15 us
at tt. At tt the transistors leave 12.94 mVpp (23.8 dB down) and shift OUT's
average by 3.4 mV; the model leaves 10.66 mVpp at tt, 8.09 mVpp at ss_cold and
13.44 mVpp at ff_hot, and settles to 1% in 1.06, 1.20 and 0.95 us. What the
model leaves out grows with frequency, so its shortfall is 18% at 4 MHz against
5% at 2 MHz. f0 is not affected (rows model_f0 and model_fast).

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
     - 1.44 nA
     - 0.40 nA
     - 76 nA
   * - OUT with EN at VSS
     - 0.05 uV
     - 0.04 uV
     - 0.29 uV
   * - IREF pin with EN at VSS
     - 22.1 mV
     - 15.5 mV
     - 35.9 mV
   * - wake-up, EN rising in 5 ns to OUT within 2 mV, code 0 / 32 / 63,
       FSEL at VSS or at VDD
     - 13.88 / 5.67 / 4.02 us
     - 19.36 / 7.77 / 5.40 us
     - 8.94 / 3.83 / 2.80 us
   * - EN falling with 200 mVpp at 100 kHz on IN: OUT below 10 mV after
     - 0.098 us
     - 0.101 us
     - 0.104 us
   * - lowest node during that entry
     - -0.257 V
     - -0.297 V
     - -0.262 V
   * - highest node above VDD during that entry
     - 1.1 mV
     - 2.5 mV
     - 1.3 mV

.. image:: wake.png

The wake-up is longest at code 0 and ss_cold, where OTA1 slews C1 on its
1.95 uA tail before OTA2 starts (``signoff sim bench/datasheet.toml wake``,
code 0, the same deck as the row's bench). OUT jumps to 0.6 to 0.7 V about
1 us after the edge, falls back to 0.2 to 0.45 V, and rises to its final value
only once OTA1 has slewed V1. The lowest nodes during the entry
are the drains of the DAC's off code groups, which the gate line's fall couples
below VSS, and at ff_hot the buffer's Miller node. No junction sees more than
0.3 V of forward bias, with 3 mV to spare at ss_cold. The same entry with FSEL at
VDD (a review run of the sleep deck) has the same lowest nodes, and its highest
is the capacitor switches' gate line CLOSE, 3 to 66 mV above VDD.

FSEL may change while the filter runs. The switched parts keep the charge of
their working voltage, so bench ``fsel`` of ``signoff run signoff/luzcs.toml``
(FSEL falling 80 us after a wake-up and rising 30 us later, IN at 1.1, 1.2 and
1.3 V, and after a power-up with EN tied high) moves OUT by at most 0.83, 0.76
and 0.99 mV at tt, ss_cold and ff_hot, and OUT never leaves a 2 mV band about
its settled level (rows fsel_step_mv, at most 20 mV, and fsel_settle_us, at most
5 us). The switches stay closed while EN is low and for 26 to 31 us after it
rises, so the wake-up is the same in both modes (row wake_fast_us).

.. image:: mode.png

The plot shows both edges at mid-code with IN at 1.2 V, on the deck of bench
``fsel`` (``signoff sim bench/datasheet.toml mode``, all five leaves
extracted). With IN at DC, FSEL falling moves OUT by 0.10, 0.09 and 0.12 mV
and FSEL rising by -0.80, -0.60 and -0.98 mV at tt, ss_cold and ff_hot. With
FSEL at VDD from the power-up, the switches' gate line stays above two thirds
of VDD and the islands stay within 3 mV of VSS, once the supply is up, until
the timer runs out 29.5, 26.5 and 30.7 us after EN rises. The gate line is
NAND(FSEL, TIMER) in the capacitor cell's schematic, so FSEL set to VDD before
then takes effect when the timer runs out.

With a tone of 200 mVpp at 100 kHz whose crest meets both edges, an opened
island follows the swing of its top plate. FSEL falling returns it to VSS
from the crest, which moves V1 and VO by about half of the island's voltage.
OUT leaves the path that it follows two periods later by -69.0, -77.9 and
-67.4 mV and is back within 2 mV of it after 1.52, 1.96 and 1.35 us. FSEL
rising moves it by -4.1, -5.1 and -3.5 mV, back within 0.14 us. Rows
fsel_step_mv and fsel_settle_us judge the edges with IN at DC only. The lowest
island is BP at -0.198, -0.198 and -0.176 V, half a period after FSEL rises at
the crest, within the 0.3 V that an island may swing below VSS. Review runs at
tt with the tone at 0, 72, 180 and 270 degrees at the edges, on the design
before the margins step, moved OUT by 15 to 64 mV at FSEL's fall and took no
island below -0.192 V.

Layout
------

.. image:: luzcs_lpf.png

The macro is 311 x 320.06 um (99,539 um2) in the lef check of ``signoff run
signoff/luzcs_lpf.toml``, which also signs off its DRC, its LVS as one flat
cell, its LEF abstract and the trimmed f0 on the whole macro extracted flat
(498.6, 500.8 and 496.8 kHz at tt, ss_cold and ff_hot, limit 485 to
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
   * - FSEL
     - north, above the capacitor cell's west strip
     - input signal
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
       isolated p-well with its body on SFB, 0.5 pF beyond, the tail
       capacitor's two 1.3 pF units at the far end, CT1's plate on OUT and
       CT2's on VSS
     - 3145 um2
     - 319 fF
   * - luzcs_caps
     - C1 and C2 each a fixed and a switched part, each part with its own
       unit on one grid, in whole columns D C1 C2 C1 C1 C2 C1 D, fixed parts
       in rows 1 and 4 and switched parts in rows 2 and 3, ring of dummies;
       the switches, holds, power-down detector, timer and NAND in a strip
       on the west side
     - 39241 um2
     - 1800 fF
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
51.9 fF on V1, 60.4 fF on VO, 18.1 fF on OUT, 1.5 fF on FSEL, 62.7 fF on INF,
the input pole's node, and 38.0 fF between INF and BP, mostly the kit's MIM
over-count of the pole's units.

Model
-----

model/luzcs_lpf.sv is a real-number SystemVerilog model that runs in Icarus
Verilog (``iverilog -g2012``). The input pole ahead of OTA1 is one pole, each
OTA is a transconductor with its own pole and output conductance, each node carries its capacitor, the other capacitance
found there and the gate coupling of the input pairs, and the buffer is one
pole. Each OTA's tail is a node: the pair's sources pull it towards the mean
of the OTA's inputs, CT2 and the rest of its capacitance hold it to ground, and
CT1 returns it to the OTA's output. gm, wp, output conductance and the tail's
conductance and capacitances come from rows measured against tail current, the tail current at each code from the DAC itself, and everything
from block runs at the corner's process and supply at several temperatures.
The equations are written once, and the same parameters give f0 by a
time-domain tone search and by the phasor response, which agree to about
1 ppm. FSEL selects between two sets of C1, C2 and the input pole, each from
block runs in its mode; the model leaves out the switches' on-resistance and
the islands' holds. With EN low the model holds OUT at 0 V and its states in the power-down
state, and after EN rises its linear equations run from there. It leaves out
the slewing of the wake-up, so its wake-up is shorter than the transistors'.

Against the transistors at codes 0, 32 and 63 the model's f0 is within -0.23%
at tt, -0.19% at ss_cold and -0.29% at ff_hot (row model_f0), and with FSEL at
VDD within -0.29, -0.46 and -0.19% (row model_fast). With the DAC's MSB drawn
with 16 units in place of 32 (planted fault msb_half), the model and the
transistors read 381.1 and 381.5 kHz at mid-code, and rows model_mid
and f0_mid both fail as they should.

Known limits
------------

- Output noise is estimated from ``.noise``; ngspice's transistors are silent
  in transient runs.
