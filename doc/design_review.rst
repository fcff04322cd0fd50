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
