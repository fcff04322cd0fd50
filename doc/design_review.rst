Design review
=============

The plan was reviewed before any design work by readers who had only the
specification and the plan. They worked concrete cases at the worst corners by
hand from the kit's model files, and the threshold and gm-drift figures behind
R1, R2 and R5 were checked by single-device operating points. The plan was fixed
as below before the first schematic was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - OTA at ss, 1.62 V, -40 C, IN = 1.2 V. The pfet_01v8 threshold reaches
       about 1.19 V, so a plain PMOS mirror diode sits at 0.3 to 0.46 V, below
       the pair's sources. The pair and tail collapse.
     - fatal
     - The mirror's diode connection is level-shifted by an NMOS source
       follower sunk by a fixed DAC current, so both pair drains sit at 1.0 to
       1.5 V.
     - bench ``hr`` at every corner over IN = 1.1 to 1.3 V; ``ac`` and ``thd``
       at ss_cold
   * - R2
     - Buffer at ss_cold with a PMOS common-source second stage: its gate
       would sit at 0.42 to 0.47 V, below the input pair's sources, and the
       first stage loses its gain.
     - fatal
     - NMOS-input folded-cascode first stage and an NMOS common-source second
       stage with a PMOS current-source load.
     - bench ``hr`` (buffer devices), ``loop`` and ``psrr`` at every corner
   * - R3
     - Buffer phase margin with the first numbers: second pole at 1.4 to 1.9
       times GBW and a right-half-plane zero give 42 to 50 degrees, 38 to 42 at
       ff_hot.
     - serious
     - Kit poly nulling resistor of about 1/gm2 in series with Cc, inner
       mirror poles kept high, margin budgeted at ff_hot.
     - bench ``loop`` at every corner, res and cap high and low with them
   * - R4
     - DAC at ff, 125 C: PTAT current 1.33 times and mobility 0.6 times the
       27 C value, so mirror and cascode need about 0.37 V where the tail
       leaves 0.35 to 0.37 V. The tail current follows the input.
     - serious
     - Units and cascodes sized for saturation at 125 C, wide-swing cascode
       bias from a replica unit.
     - bench ``hr`` at ff_hot; ``thd`` and trim row f0_held at 125 C
   * - R5
     - f0 with the code held over -40 to 125 C. A pair in deep strong
       inversion drifts +9% and -12% in gm under PTAT bias and breaks the 10%
       row.
     - serious
     - Pair near W/L = 1 with L of 4 um or more, chosen from a gm against
       temperature sweep at PTAT current.
     - bench ``trim`` at the f0_held points of every corner
   * - R6
     - The first trim rule stops one code below the crossing, an error of up
       to a full step (1.4 to 3.1% at low codes).
     - serious
     - After the MSB-first search, keep the nearer of c and c + 1. The tone is
       small-signal (.ac at 500 kHz).
     - Tcl tests ``search-1`` to ``search-3`` and ``nearer-1``; bench ``trim``
   * - R7
     - The ota bench's wp: a mirror-loaded OTA has a pole-zero doublet whose
       excess phase peaks near 19.5 degrees, so a search for -45 degrees finds
       nothing or a GHz pole.
     - serious
     - wp is the single pole with the same excess phase at w0,
       wp = w0 / tan(-phi), with the output held at 1.2 V.
     - Tcl tests ``wp-1``, ``ota-1`` to ``ota-4`` and ``record-1`` to
       ``record-5``; bench ``ota`` at every corner

First circuit
-------------

The schematic of the whole filter was then reviewed in the same way, with
measurements on that schematic through the sign-off headers. Four findings came
back. The figures in the table were measured again by the project on the core
with its OTA, capacitors and DAC unit array extracted, from ``signoff run
signoff/luzcs.toml`` and ``make crossings`` unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - The OTA's level-shifted mirror (X, follower M5, SFB and the gates of M3
       and M4) is a local loop with 22 to 48 dB of gain, damped by the 0.5 pF
       at X alone. Broken at M5's gate it showed about 65 degrees at 8 to
       10 MHz and 57.5 degrees at fs, -40 C, 1.62 V, code 63, and no bench
       showed it. The drawn cell adds capacitance on SFB.
     - serious
     - Bench ``mirror`` opens the follower gate in its own copy of the supplied
       OTA, found by its nets, and reads T = -v(X)/v(gate) at codes 0, 32 and
       63. Project row mirror_pm, at least 45 degrees at every corner. The
       extracted OTA reads 61.0 degrees at tt near 11 MHz (code 63), and the
       least over the crossings is 56.3 degrees.
     - row mirror_pm; ``make crossings``; Tcl tests ``margin-1`` to
       ``margin-5`` and ``open-1`` to ``open-4``
   * - R9
     - The headroom bench ran at mid-code only, while the trim can set any
       code. The review measured 57.8 mV on the array units at ss_cold and
       61.6 mV on the cascodes at ff_hot, code 63.
     - moderate
     - Bench ``hr`` runs codes 0, 32 and 63 and prints the least margin and its
       device. It now reads 54.1 mV at ss_cold (array unit, code 63) and
       59.3 mV at ff_hot (cascode, code 63). The crossing fs, 125 C, 1.62 V
       read 19.6 mV at code 63, mended as R16 below.
     - row headroom; ``make crossings``; Tcl tests ``headroom-1`` and
       ``headroom-2``
   * - R10
     - The pair is not in strong inversion. At mid-code it runs at gm/Id 12.3
       per volt at tt, 15.6 at ss_cold and 9.2 at ff_hot, an inversion
       coefficient of about 3, the upper end of moderate inversion. f0 at codes
       0, 16, 32, 48 and 63 (tt, 27 C, ``make law``) is 228, 369, 473, 554 and
       618 kHz, so gm goes as the tail current to the power 0.69 at the lowest
       codes and 0.52 at the highest.
     - note
     - None. Deeper inversion is bounded by the cascoded tail's headroom at
       IN = 1.1 V (R4, R9) and would raise the held-f0 drift (R5), and no row
       needs it. The model takes the measured law, not the square root.
     - ``gm_over_id`` printed by bench ``ota`` at every corner; ``make law``
   * - R11
     - Q was 0.758 at every corner on the schematic, 7% above 0.707. With
       the drawn core it is 0.757 at all three corners. Nothing fails.
     - note
     - None. The model splits it (``signoff sim bench/datasheet.toml curves``,
       mid-code): wp alone raises Q from 0.707 to 0.751 at every corner, the
       buffer's pole to 0.718, node capacitance and gate coupling to 0.709, and
       output conductance lowers it to 0.703. The datasheet gives the table.
     - bench ``ac``; datasheet Q split

The model, the buck-ripple run and the datasheet plots were reviewed in the same
way once they ran on the extracted core. Figures are from ``signoff run
signoff/luzcs.toml``, ``make ripple`` and ``make datasheet``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - f0_mid stayed open at 472.5 kHz with the drawn core, and with it any
       fault meant to be caught by f0_mid or by the model's mid-code row, since
       a row that already fails catches nothing. Without the extraction's
       over-count the core read 490.5 kHz, 1.9% below the centre.
     - serious
     - Capacitor units shrunk to 24.61 um. f0_mid_shielded reads 499.3 kHz,
       f0_mid 481.0 kHz and model_mid 480.5 kHz, and fault msb_half drops both
       mid-code rows to 375.2 kHz.
     - rows f0_mid, f0_mid_shielded, model_mid; faults msb_half and
       msb_half_f0
   * - R13
     - The model without the input pairs' gate coupling left 13% more ripple at
       OUT than the transistors at tt and showed no stopband floor.
     - moderate
     - Coupling measured in the OTA block run and carried by the model. The
       model now reads -46.6 dB at 10 MHz against -45.4 dB on the transistors,
       and 9.10 against 8.74 mVpp of ripple.
     - row model_f0; ``make ripple``; Tcl tests ``model-feedthrough``,
       ``model-bridge`` and ``nodes-1``, ``nodes-2``
   * - R14
     - Loading the OTAs' mirror node can't bring wp down to the Routh-Hurwitz
       bound, so a plot built that way shows no Q enhancement near it.
     - moderate
     - An RC at both inputs of both OTAs, wp read at the loaded filter's own
       f0. The transistors and the one-pole model agree to about 10% in Q down
       to 2.3 times the bound and part below it (Q 3.66 on the transistors at
       0.97 times the bound), which the datasheet states.
     - bench ``wp_sweep``; Tcl tests ``loaded-1``, ``loaded-zero``,
       ``loaded-missing``
   * - R15
     - A 100 mV step in the average of a 200 mVpp ripple on a 1.2 V average
       took the input to 1.4 V.
     - minor
     - The average steps from 1.15 to 1.25 V.
     - Tcl tests ``signal-1`` to ``signal-4``
   * - R16
     - At fs, 125 C, 1.62 V, code 63 and IN = 1.1 V the tail node sits at
       0.26 V, which can't hold a DAC unit and its cascode with 50 mV each:
       19.6 mV on the MSB cascode of tail 1.
     - moderate
     - The pair's body is tied to TAIL in a p-well isolated by deep n-well, so
       its Vgs falls by about 60 mV. 60.4 mV at the crossing, 54.8 mV at
       ss_cold and 83.0 mV at ff_hot. Wider units and a low-threshold pair were
       tried first and not taken (doc/crossings.rst).
     - row headroom; ``make crossings``


Beyond the specification
------------------------

The plan for the whole macro, power-down, high-frequency rejection and the
1 MHz mode was reviewed in the same way before the layout of the top began.
The cases below were worked at the worst corners by hand and with review decks
on the sign-off headers. B3 is met by the drawn macro, B1 and B4 by the
power-down step, B5 by the OTA's isolated follower and B2 by the capacitor
split of the 1 MHz mode. B6 and B7 were found while the macro was drawn, B8 is
the stopband that the architecture's section on high-frequency rejection plans
for, and B9 was found when the step response was read beside the Q rows.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Wake-up at code 0, ss_cold. Each tail is 1.95 uA (IREF 7.8 uA at
       -40 C), so V1 takes about 14 us to slew C1 by 1.2 V, OTA2 starts only
       when V1 nears 0.95 V, and the linear tail to 2 mV adds about 5 us:
       about 25 us against the 20 us first planned.
     - serious
     - Budget 40 us, measured from the power-down state reached by a
       transient. Precharging V1 and VO to IN is allowed if the stopband row
       carries its off-state coupling.
     - row wake_us at every corner, worst of codes 0, 32 and 63: 11.66,
       16.42 and 8.26 us at tt, ss_cold and ff_hot, each at code 0 (bench
       ``wake`` of ``signoff run signoff/luzcs.toml``, extracted leaves with
       the tail capacitors, the input pole and the capacitor split); the
       waveforms are the
       datasheet's wake-up plot
   * - B2
     - With C1 and C2 split on capacitance alone, the lags that the 500 kHz
       trim absorbs (buffer about 1.7% of f0, OTA excess phase about 2.7%)
       double at 1 MHz, and the fast mode reads about 956 kHz with the
       trimmed code.
     - serious
     - The split is sized on the fast mode's measured -90 degree frequency at
       tt with the trimmed code, on the extracted array. Each part takes its
       own unit size on one grid (C1 fixed 23.9 x 26.09 um, both switched
       parts 23.9 x 27.09 um, C2 fixed 18.55 um square), since one size moves
       a part in steps of 4 to 12%. Review runs with all five leaves
       extracted (the production trim at 27 C and 1.8 V, then both modes at
       its code): 1002 kHz at tt (code 35), 992 kHz at ss_cold (code 50) and
       1011 kHz at ff_hot (code 24). The spread is about 2%, not the 0.3%
       planned, because the input pole ahead of OTA1, added later, varies
       with the res and cap corners and its lag doubles at 1 MHz. An opened
       island left floating sat at VSS and the signal took its junction to
       -98.5 mV (ff_hot, schematic), so a PMOS on FSELB ties each opened
       island to its top plate. With 200 mVpp at IN in the 1 MHz mode the
       islands stay at 1.10 V or above at ff_hot and at ss, 125 C, 1.62 V
       (review deck at 200 kHz, 700 kHz and 1 MHz, extracted leaves), so
       the switch's junction is reverse-biased by 1.10 V. The switches' zero
       sits at 89 MHz (C1) and 88 MHz (C2) at ss, 125 C, 1.62 V. The ties
       later gave way to the timer and holds of N4, and the units were
       retuned for M1.
     - rows f0_fast (1002.0, 991.7 and 1011.4 kHz at tt, ss_cold and
       ff_hot, bench ``trim_fast``), f0_fast_held (950.1 to 1005.9 kHz), q
       and q_fast at every corner, and model_fast (0.49, 0.25 and 0.65%)
       beside model_f0 (``signoff run signoff/luzcs.toml``, extracted
       leaves)
   * - B3
     - Area. The capacitor array (224 x 167 um) and DAC array (177 x 92 um)
       stacked are 259 um tall before the steering, rails, pins and deep
       n-well clearance, so 300 x 250 um would be an 83% fill.
     - moderate
     - Budget about 330 x 300 um. The drawn macro is 311 x 320.06 um
       (99,539 um2, 0.5% over the budget's area). It is 20 um taller than the
       budget because the steering row (22.4 um), the array's tap ring and
       the metal4 V1, VO and VSS routes above and below the capacitor array
       stack on the 259 um, and 19 um narrower because the OTAs stand upright
       beside the capacitors.
     - lef check of signoff/luzcs_lpf.toml (size 311 by 320.06 um) and its
       area_um2 figure
   * - B4
     - Opening the IREF input in power-down leaves the reference's current no
       DC path, and a PMOS switch forward-biases the pin into its n-well.
     - serious
     - The gate-line pull-down sinks IREF, so the pin sits near VSS.
     - rows pd_current_tt and pd_current from a power-up with EN at VSS
       (1.42 nA at tt, 0.36 nA at ss_cold, 104 nA at ff_hot, bench
       ``powerdown`` of ``signoff run signoff/luzcs.toml``, extracted
       leaves); the pin sits at 15 to 36 mV (the same bench before the tail
       capacitors and the input pole)
   * - B5
     - Supply rejection referred to IN at 2 MHz is 12.3 dB at ss_cold. The
       path is the biquad's, not the buffer's (ideal buffer 37.3 to 37.6 dB
       from VDD to OUT at 2 MHz, buffer alone 52 to 59 dB).
     - serious
     - The term that CX cancelled was the level-shift follower's body
       effect. With its body on VSS the follower needs about 0.19 V more at X
       for each volt of VDD, so X moved 1.19 times the ripple and CX drew
       s CX 0.19 from the mirror. Attempts, on review decks with the OTA
       extracted (VDD to OUT, then referred to IN, at tt, ss_cold and ff_hot):
       CX removed, 54.6, 78.7 and 49.1 dB, referred 29.6, 51.4 and 26.2 dB,
       not kept because CX damps the mirror loop; follower body on SFB in the
       schematic, 71.5, 54.5 and 57.1 dB, referred 46.7, 27.5 and 34.4 dB;
       the same drawn in its own isolated p-well and extracted, kept, 72.5,
       54.3 and 57.7 dB, referred 47.7, 27.2 and 34.9 dB. The mirror loop
       gives up about 8 degrees of margin (53.1, 53.3 and 52.3 degrees).
       With the tail capacitors, the input pole and the capacitor split as
       well, the rows read 68.2, 52.9 and 56.4 dB from VDD to OUT and 44.7,
       26.9 and 34.8 dB referred to IN, and mirror_pm 53.2, 53.4 and 52.4
       degrees (``signoff run signoff/luzcs.toml``, extracted leaves).
     - rows psrr_in_db and psrr at every corner; row mirror_pm
   * - B6
     - With the steering drawn, the headroom bench no longer recognised the
       code switches and inverters, which work in triode by design, because
       the extraction renumbers devices. It read -528.2 mV at ff_hot.
     - moderate
     - Those devices are found by their gate net. The row reads 82.9 mV at
       ff_hot with all five leaves extracted.
     - row headroom; Tcl test ``headroom-3``
   * - B7
     - The top-level wiring was an estimate (30 fF on V1, 40 fF on VO).
     - minor
     - The loads in spice/luzcs_lpf.spice come from the top's flat extraction
       less the leaves' own (48.8 fF on V1, 56.1 fF on VO, 18.1 fF on OUT),
       and ``make generated`` checks in CI that they match the layout.
     - ``make generated``; row f0_trimmed of signoff/luzcs_lpf.toml on the
       whole macro extracted flat
   * - B8
     - The stopband stopped falling near -45 dB from 5 MHz up: OTA1's pair
       couples IN to VO through its gate capacitance (about 61 fF into C2)
       and, higher up, through the tail node that the pair drives.
     - serious
     - A 2.6 pF MIM from each OTA's TAIL to VSS and a 12 kOhm, 2.1 pF pole
       ahead of OTA1. The pole cost about 5% of the untrimmed f0 (480.1 to
       456.5 kHz at tt with 24.61 um units), which 23.9 um units give back;
       Q rises from 0.757 to 0.79 to 0.80, left for the fast-mode step's
       capacitor ratios. Review decks on the extracted core: 2 pF tails
       alone -53.9 dB at tt; 2 pF tails and a 10 kOhm, 2 pF pole -58.8 dB
       at ff_hot, where the resistor and the MIM are both low; 2.6 pF tails
       with 10 kOhm -60.9 dB there, and with 12 kOhm -62.6 dB, kept.
     - row stopband_db at every corner: -65.4, -70.6 and -61.5 dB at tt,
       ss_cold and ff_hot (``signoff run signoff/luzcs.toml``, extracted
       leaves, with the capacitor split, whose smaller C2 took about 1 dB);
       row f0_mid 482.8 kHz
   * - B9
     - Q is read as |H| at the -90 degree point over |H| at 10 kHz, the point
       that defines f0. The lags outside the loop (the pole ahead of OTA1,
       the buffer) move that point below the pole pair's own frequency, so
       with Q held at 0.707 by the capacitor ratios the pole pair's own Q is
       lower: 0.638 at 500 kHz and 0.56 at 1 MHz at every corner (fourth-order
       fit from 10 kHz to 2.5 f0, ``doc/plots.py`` on the records of ``make
       datasheet``), and the step overshoots by 1.5 to 1.8% and 0.06 to 0.12%
       against a Butterworth pole pair's 4.3%.
     - moderate
     - Kept on the -90 degree definition that f0 and the production trim use,
       so the magnitude is -3 dB at f0 in both modes. Scaled by the same
       ratios (1.11 and 1.26), a pole pair at 0.707 would read about 0.78 and
       0.89 by this definition, outside the rows q and q_fast. The datasheet
       gives both figures and the step response.
     - Answered in the mode-change step: Q stays read at the -90 degree
       point, and the rows passband_dev_db and passband_dev_fast_db judge
       the shape that this definition leaves, within 0.4 dB of the ideal
       Butterworth of the same f0 in both modes (0.317 to 0.321 dB and 0.377
       to 0.391 dB). Rows q and q_fast (0.708, 0.710 and 0.705; 0.718, 0.718
       and 0.716), rows overshoot and overshoot_fast, and the pole-pair fit
       in the datasheet's response plots

Mode changes, margins, views and self-calibration
-------------------------------------------------

The plan's next steps (clean mode changes, one response shape in both modes,
margins, the integrator's views and self-calibration against the converter's
clock) were read in one pass with the specification, the plan and the tables
above. Five findings came back, N1 to N5, each checked against review decks of
the macro as built, and the plan was fixed before the work began. N3 and N4
belong to the mode-change step, which is built; N1, N2 and N5 belong to
self-calibration, which is not. M1 to M3 were found while the mode-change step
was built, M4 is the dip on the macro before it, and M5 was found in the
datasheet's mode-change run. M6 is the trade that the margins step took up, and
M7 to M9 were found while it was built. M10 is a gap in the trim's documents.
Figures are from ``signoff run signoff/luzcs.toml`` with every leaf extracted
unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Calibration tone of 100 mV at INF. OTA1's differential input at f0 is
       about 1.2 times it, which compresses gm1's fundamental by about 6%, so
       f0 sits about 3% low during the tone. The search also keeps the last
       code below the target, and three tone levels leave 0.52% of detector
       offset.
     - serious
     - Tone sized on OTA1's linearity (about 25 mV at INF, or its shift
       measured under 0.2%), twelve cosine steps, and a search that rounds to
       the nearest code.
     - rows cal_f0 and cal_code of the self-calibration step, not built
   * - N2
     - Chopping undone after each sign decision. With an offset larger than
       the difference, the two orientations split their votes and the tie
       rule picks the code; 4.4 mV of offset spends the whole 2% row at a
       100 mV tone.
     - serious
     - Both orientations' differences summed in the charge domain before one
       comparison, or a preamp auto-zeroed in the tone's zero steps; residual
       under 0.3 mV.
     - row cal_f0 over mismatch samples, not built
   * - N3
     - Halving the input pole's capacitor in the 1 MHz mode leaves about 7.4
       degrees outside the core against 6.1 at 500 kHz, so the fast mode's
       passband may stay near the 0.4 dB row.
     - moderate
     - The pole's switched share sized from the measured lags. Building it
       showed that matching the lags is not enough (M1).
     - rows passband_dev_db and passband_dev_fast_db at every corner: 0.317, 0.321 and
       0.316 dB; 0.383, 0.391 and 0.377 dB at tt, ss_cold and ff_hot
   * - N4
     - Both first fixes of the FSEL dip fail a row. A 20 us closing of C1's
       switched part leaves OUT 14 to 25 mV off, and a 10 MOhm hold alone,
       waking with FSEL at VDD, lets the island rise with V1 and drain over
       110 us, about 4 mV at OUT at code 0.
     - serious
     - The switches stay closed while EN is low and until a timer on the
       DAC's gate line runs out, 26 to 31 us after EN rises. An opened island
       of C1 or C2 is held at VSS by one 0.5 / 20 NMOS on the gate line
       (about 4.3 MOhm, current-limited to about 8 nA); BP needs none, since
       IN drives INF.
     - rows fsel_step_mv and fsel_settle_us: 0.91, 0.66 and 1.09 mV, OUT never
       leaving the 2 mV band; row wake_fast_us 11.67, 16.43 and 8.25 us, the
       same as wake_us (bench ``fsel``, ``wake``); fault timer_cap_open
   * - N5
     - EN falling during a calibration, a wrong CLK and a stopped CLK end
       with DONE high on an unchecked code, or with the tone's current left
       in INF.
     - serious
     - EN low clears the logic and gates its clock; DONE only when the search
       bracketed the target; the tone only while CLK runs.
     - rows of the self-calibration step, not built
   * - M1
     - The passband shape follows the fast mode's C2/C1, which Q at the -90
       degree point fixes against every lag outside the core, and the OTAs'
       excess phase doubles at 1 MHz too. A pole share that matches the lags
       left 0.47 dB at Q 0.707; the whole pole switched out left 0.35 dB but
       spread f0 with FSEL at VDD over about 5%, where f0_fast allows 3%,
       because the 500 kHz mode then carries the pole's corner spread alone,
       and the trim's half step adds up to 0.7%.
     - serious
     - A fixed part of 8 of the pole's 41 um and Q near 0.718 in the 1 MHz
       mode, where both rows hold. The mode ratio still spreads by about 2%
       over the corners, so f0_fast keeps only 3 to 5 kHz of margin.
     - rows passband_dev_fast_db (above), f0_fast 1002.5, 1010.2 and 988.2 kHz and
       q_fast 0.718, 0.718 and 0.716 at tt, ss_cold and ff_hot; the 1 MHz
       mode's stopband, judged by no row, is printed by ``ac_fast``
   * - M2
     - A power-up with EN tied to VDD and FSEL at VDD. The reference current
       drives the gate line to 1.26 V while the supply ramps, before the
       timer's mirror regulates, and a 2 / 2 mirror ran the timer out at once:
       FSEL falling later moved OUT by 527 to 578 mV.
     - serious
     - The timer starts from VSS at power-up as after a power-down, and its
       mirror is 0.5 / 16, which takes about a sixteenth of that charge.
     - row fsel_step_mv, whose bench keeps this case at code 0; fault
       timer_cap_open caught by it (520 to 614 mV)
   * - M3
     - The planned hold of 10 MOhm as a resistor would be some 1.7 mm of
       res_xhigh_po, and an NMOS on the gate line is limited to L 20 um by
       the kit's model bins (W 0.42 um at that length stops ngspice at
       ss_cold). Two 0.5 / 20 in series reached 8.5 MOhm, but EN falling
       coupled their middle node to -0.47 V at ss_cold, and in the same way
       the detector's 16 / 4 NMOS took DOWN to -0.30 V and a NAND with its
       FSEL device at the output left its middle node at 2.5 V at ff_hot.
     - serious
     - One 0.5 / 20 hold (about 4.3 MOhm at every corner, since the PTAT
       current tracks kT/q), none on BP, the detector's NMOS at 8 / 2, and
       the FSEL device at VSS's end of the NAND. The lowest node is again
       the DAC's off code group at -0.297 V at ss_cold, and CLOSE the
       highest at 66 mV above VDD with FSEL at VDD.
     - bench ``sleep`` of ``make datasheet`` (FSEL at VSS), a review run of
       the same deck with FSEL at VDD; rows fsel_step_mv and passband_dev_fast_db
   * - M4
     - FSEL falling with the filter running dropped OUT by 731 mV, to
       0.469 V, for 3.15 us (review deck, tt, mid-code, IN at 1.2 V), which
       a controller reads as a large negative current. While a part was open
       its PMOS tie held the island at its top plate, so the part held no
       charge, and when the switch closed the island fell to VSS and the part
       took its charge from V1 and VO at once.
     - serious
     - The ties are gone. The switched parts charge with V1 and VO through
       the wake-up and keep that charge while open (N4, M2, M3), so closing
       them takes none at once.
     - rows fsel_step_mv and fsel_settle_us at every corner (0.91, 0.66 and
       1.09 mV); fault fsel_island_unheld, which gives each island of C1
       and C2 its tie back, caught by fsel_step_mv (684.6 to 688.5 mV)
   * - M5
     - FSEL falling with a tone at IN. An opened island follows its top
       plate's swing through the hold, so the opened part carries the charge
       of V1's and VO's working level but not of their swing. Closing it at
       the crest of 200 mVpp at 100 kHz takes that swing's charge from V1 and
       VO, and OUT leaves its path by -69.4, -75.6 and -67.8 mV for 0.9 to
       1.3 us at tt, ss_cold and ff_hot (bench ``mode`` of ``make
       datasheet``, extracted leaves), and -69.0, -77.9 and -67.4 mV for 1.4
       to 2.0 us after the margins step; at other phases of the tone 15 to 64
       mV at tt, before it. Even an ideal change of mode leaves a transient: by the ideal
       second-order responses (a calculation, no run) the two modes' outputs
       differ in phase by 8.3 degrees at 100 kHz, some 14 mV at this tone.
     - moderate
     - Open. The rows judge the edges with IN at DC, and the datasheet gives
       the figure. A switch that closes over a few of the tone's periods
       would spread the charge; it is left for a later step.
     - no row; bench ``mode`` of ``make datasheet`` and the datasheet's
       mode-change plot
   * - M6
     - The stopband and the 1 MHz mode's distortion shared one trade. OTA1's
       pair couples INF into VO through its gates and the tail, and a 2.6 pF
       MIM from each tail to VSS held the tail still at 20 MHz but drew the
       inputs' common-mode current out of the tail in the passband, which
       modulates gm. Row stopband_db read -61.6 dB at ff_hot and thd_fast
       -44.3 dBc at ss_cold, inside the -63 dB and -46 dBc that the plan's
       margins ask for.
     - moderate
     - The pair at 4.64/3.5 (Cgs 0.77 of its value at the same gm), CT1 of
       each OTA returned to OUT, which follows the inputs in the passband and
       stays still at 20 MHz, and the capacitor units re-sized for the Q
       that CT1 takes. Attempts and margins below.
     - rows stopband_db (at most -63 dB) and thd_fast (at most -46 dBc):
       -69.6, -75.1 and -66.0 dB; -59.9, -50.5 and -69.2 dBc at tt, ss_cold
       and ff_hot, the latter read after 300 us of settling (M9)
   * - M7
     - With M6's fix the two modes' f0 ratio spread more over the corners,
       and f0_fast read 985.8 to 1013.0 kHz, 0.8 kHz inside the 985 kHz
       limit at ff_hot. The 500 kHz mode carried the input pole's corner
       spread while the 1 MHz mode, with 8 of the pole's 41 um fixed,
       carried little of it: the modes' ratio spread 1.5% over ss and ff at
       27 C (review decks at mid-code).
     - serious
     - 24 of the pole's 41 um fixed, so the pole lags about 5 degrees in
       each mode and both follow its spread: 0.5% in the same decks. The
       1 MHz mode's shape, 0.07 dB after M6, takes the larger lag at 0.19 to
       0.20 dB.
     - row f0_fast 997.9, 999.8 and 995.8 kHz at tt, ss_cold and ff_hot;
       row passband_dev_fast_db 0.193, 0.204 and 0.186 dB
   * - M8
     - CT1 returned to the OTA's output. Its current reaches the held output
       of the OTA's block run, so the output current leads the input by 2.55
       degrees at the least tail (-40 C, tt, schematic) and the bench
       ``model`` stops, with no pole to read. The model also had no path for
       CT1's current, which follows the OTA's output less its tail, and the
       tail follows the mean of the inputs.
     - serious
     - Each tail is a node of the model, pulled towards the mean of its
       OTA's inputs through the pair's sources, held to ground by CT2 and the
       rest of its capacitance, and returned to the output by CT1. The block
       run drives the tail with a current and reads it with the output
       driven, and the pole comes from the output current less CT1's. The
       model's Q reads 0.706 and 0.702 at 500 kHz and 1 MHz against 0.707 and
       0.715 on the transistors (bench ``ac`` and ``ac_fast``), where it read
       0.743 and 0.772 without CT1's return (a review run of the model).
       Schematic, tt, mid-code. The benches ``ota`` and ``ota_fast`` read the
       same lead (1.22 and 2.16 degrees at tt) and gave rows wp_margin and
       wp_margin_fast no value; they now drive each OTA's inputs in
       antiphase, so that the common mode stays still and the phase is the
       pair's own.
     - rows model_f0 (-0.23, -0.19 and -0.29%), model_fast (-0.29, -0.46 and
       -0.19%) at tt, ss_cold and ff_hot and model_mid (481.4 kHz at tt), all
       leaves extracted; rows wp_margin (67.1 to 67.8) and wp_margin_fast
       (36.7 to 37.0); Tcl tests ``ota-rows-tail-whole`` (a tail impedance
       that ngspice prints as whole numbers, which first gave gs 0 at
       ss_cold), ``model-tail``, ``model-tail-q``,
       ``model-tail-switch``, ``model-tail-missing``, ``model-tail-garbled``,
       ``ota-rows-tail``, ``ota-rows-tail-bad`` and ``block-tail``
   * - M9
     - The deck of row thd_fast read its window after 10 us. With FSEL at VDD
       the opened islands of C1 and C2 charge through their holds over about
       200 us, and the second harmonic grows with them: at ss_cold the deck
       read -53.6 dBc after 10 us and -50.5 dBc after 300 us (found by the
       datasheet's distortion bench, which settles for 300 us).
     - moderate
     - The deck settles for 300 us. Doubling that moved THD by under 0.02 dB
       in the datasheet's runs.
     - row thd_fast (above) and the datasheet's THD plot
   * - M10
     - A 200 mVpp trim tone compresses OTA1, so the search picks codes 38, 53
       and 27 and f0 reaches 518.2 kHz at ff_hot (review transient, macro
       extracted flat).
     - moderate
     - The datasheet specifies a 20 mVpp tone.
     - the datasheet's Trim section

Margins of the stopband and the 1 MHz mode's distortion
-------------------------------------------------------

Three attempts were recorded before the fix of M6 was built. Their figures come
from review decks on the sign-off headers: the whole filter with the other leaves
extracted as built before this step, the OTA as its extracted netlist with the
pair or the tail units edited, mid-code. thd_fast in these decks was read
after 10 us, as its deck then did (M9), which reads 1.3 to 3.1 dB better than
settled. The noise row allows at most 112.7 uVrms if it is to keep half of its
margin.

#. The pair's transit frequency alone, W/L kept and both tail units on VSS. At
   L 3 um the stopband read -64.7 dB at ff_hot but thd_fast stayed at -44.3
   dBc at ss_cold, since the tail units set it. At L 2 um the stopband read
   -68.0 dB, thd_fast -43.8 dBc, and the noise 126.8 uVrms at ff_hot, where
   the flicker noise of OTA1's pair rose from about 12% to about 33% of the
   total.
#. Tail capacitance taken out as the coupling fell. At L 3 um, one 1.3 pF unit
   read -60.9 dB and -52.1 dBc, none -55.7 dB and -56.0 dBc, and 2.0 pF -63.6
   dB and -46.2 dBc with the 1 MHz mode's shape at 0.404 dB, over its 0.4 dB
   row. At L 2 um one unit read -64.5 dB and -51.6 dBc, with the noise of
   attempt 1. Without tail capacitance at L 1 um VO read -74.1 dB at 20 MHz
   at tt but OUT -66.6 dB: the tail's swing reaches the DAC's cascode gate
   lines and through them the buffer's bias, and an ideal 100 pF on those lines
   took OUT to -71.7 dB. A neutralising capacitor from X to INN gained at most
   1.8 dB, at 40 fF, and lost above it. A second passive pole was not run: by
   calculation, one lag at f0 split over two poles gains less at 20 MHz than a
   single pole, since 20 MHz lies only about three times above the pole.
#. CT1 returned to OUT. The tail's current then flows from OUT, which follows
   the inputs in the passband and stays still at 20 MHz. At L 3 um this read
   -67.5 dB and -51.5 dBc, with Q down to 0.670 at 500 kHz and 0.647 at 1 MHz,
   since CT1 loads OTA1's V1 toward the mean of INF and VO and OTA2's VO
   toward the mean of V1 and VO. A larger input resistor brought Q back only
   to 0.689 at 20 kOhm, so the capacitor units were re-sized, and the shapes
   fell to 0.15 and 0.07 dB. L 3.5 um was kept over 3 um for the noise (107.4
   against 110.9 uVrms) at -65.8 dB against -67.9 dB at ff_hot. The extracted
   sign-off run then found M7.

The built design's margins, before this step (the sign-off run of the
mode-change step) and after it (``signoff run signoff/luzcs.toml``, every leaf
extracted), each the least margin over the corners, in the row's unit:

.. list-table::
   :header-rows: 1
   :widths: 30 22 16 16 16

   * - Row
     - Limit
     - Before
     - After
     - Half of before
   * - stopband_db
     - at most -63 dB (was -60)
     - -1.42 (1.58 against -60)
     - 2.97
     - --
   * - thd_fast
     - at most -46 dBc (was -40)
     - -1.70 (4.30 against -40), read after 10 us
     - 4.50, read after 300 us
     - --
   * - offset
     - within 20 mV
     - 8.01
     - 8.98
     - 4.01
   * - noise
     - at most 120 uVrms
     - 14.6
     - 12.6
     - 7.3
   * - headroom
     - at least 50 mV
     - 4.7
     - 4.7
     - 2.35
   * - psrr_in_db
     - at least 20 dB
     - 6.68
     - 4.38
     - 3.34
   * - buffer_pm
     - at least 45 deg
     - 10.9
     - 10.9
     - 5.45
   * - mirror_pm
     - at least 45 deg
     - 7.42
     - 7.42
     - 3.71
   * - thd
     - at most -40 dBc
     - 6.89
     - 10.93
     - --
   * - f0_fast
     - 985 to 1015 kHz
     - 3.2
     - 10.8
     - --
   * - passband_dev_fast_db
     - at most 0.4 dB
     - 0.009
     - 0.196
     - --
