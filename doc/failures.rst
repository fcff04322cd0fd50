Design failures
===============

Each entry is a failure met while the schematic was brought up or the core was
drawn, with its cause and the fix that closed it. Figures come from
``signoff sim`` and say whether the leaves were schematic or extracted.

OTA
---

Underdamped level-shifted mirror
   With nothing added at the diode-side drain X, the loop formed by X, the
   follower and the PMOS gates at SFB peaked gm 6.5 times at 45 MHz (tt,
   mid-code). A 0.5 pF MIM capacitor from X to VDD now damps it.

Peaking at code 63, ss, -40 C
   With the mirror at W/L 16/2 and the 0.5 pF at X, gm still peaked 10% near
   10 MHz. Halving the mirror width to 8 um lowered the gate load on SFB and the
   mirror gm, and the peaking fell below 0.7% at every corner and code.

gm low at mid-code
   The pair at W/L 5/4 gave 45.7 uS against the 46 uS target. W 5.1 um gives
   46.1 uS at tt.

Pair split into halves for the common centroid
   Each pair device became two fingers of 2.55/4 in the drawn ABBA row. The
   narrower fingers fall in another model bin, so gm/Id fell from 12.30 to 12.07
   and f0 fell 1.7% on the schematic (488.4 kHz at tt). Halves of 2.65/4 (5.3/4
   in all) bring f0 back to 496.3 kHz, and the schematic now carries the same
   halves as the layout.

Capacitor array
---------------

Unit too large for the kit generator
   The kit's Magic generator for cap_mim_m3_1 stops at 30 by 30 um (about
   1.8 pF), so units of 2.5 or 5 pF can't be drawn. The array uses 24 units,
   16 on C1 and 8 on C2, first of 24.85 by 24.85 um (1.25 pF) and now of
   24.61 um (1.23 pF), as the last layout entry below explains.

Half split in the 1 MHz mode
   A first cut with half of each capacitor switched read 925.6 kHz and Q 0.875
   in the 1 MHz mode at tt and mid-code (bench ``ac`` with FSEL at VDD,
   schematic leaves), against 504.4 kHz and Q 0.792 at 500 kHz. The node
   capacitance that does not switch, and the lags of the OTAs, the buffer and
   the input pole, which double at 1 MHz, leave f0 short of twice and raise Q
   more. Each part now has its own unit size, sized on the extracted array:
   C1's fixed part 23.9 x 26.09 um, both switched parts 23.9 x 27.09 um and
   C2's fixed part 18.55 um square.

Opened bottom plates forward-biased
   With the switches alone, an opened island floated at VSS, where the switch's
   channel and junction hold it, and followed the signal through its plate to
   -98.5 mV with 200 mVpp at 200 kHz at IN in the 1 MHz mode at ff_hot
   (review deck, schematic leaves). A PMOS on FSELB now ties each opened
   island to its own top plate, where the capacitor carries no charge, and
   the islands stay at 1.10 V or above at ff_hot and at ss, 125 C (the same
   deck, extracted leaves).

Dip when FSEL fell
   With the ties, an opened part carried no charge, and when FSEL fell its
   island dropped to VSS and took about 1.2 V times its capacitance from V1 and
   VO at once. Bench ``fsel`` on that capacitor schematic read a 735 mV drop at
   OUT, back within 2 mV after 3.0 us (tt, IN at 1.2 V). The ties are gone. The
   switches now stay closed while EN is low and until a timer runs out after EN
   rises, so the parts charge with V1 and VO in the wake-up, and an opened
   island of C1 or C2 is held at VSS through about 4.3 MOhm on the DAC's gate
   line. The fall now moves OUT by under 0.3 mV.

Power-down detector stuck high
   The first detector was an NMOS of 2 / 0.5 on the gate line against one
   0.5 / 20 PMOS. At the unit's gate voltage of 0.57 V the short device barely
   conducts, while the PMOS gives 0.64 uA, so DOWN sat at 1.50 V with the filter
   running and the timer never started (review deck at tt, the capacitor cell as
   SPICE with the other leaves extracted). The NMOS is now 16 / 4, eight units'
   worth, against two 0.5 / 20 PMOS in series (0.31 uA at tt), and DOWN reads 9,
   4 and 15 mV at tt, ss_cold and ff_hot in the same decks.

Hold devices stop the simulator at ss_cold
   Holds of 0.42 / 20 stopped ngspice at ss and -40 C with "Fatal: Pclm =
   -0.00432268 is not positive", a parameter check of the kit's model for that
   width and length. They are 0.5 / 20, which the model accepts at every corner.

Nodes coupled outside the rails when EN falls
   With each island's hold two 0.5 / 20 NMOS in series (8.5 MOhm), the gate
   line's fall at power-down entry coupled their middle node to -0.42, -0.47
   and -0.34 V at tt, ss_cold and ff_hot (bench ``sleep`` of ``make
   datasheet``, extracted leaves), past the 0.3 V of forward bias a junction
   may see. Each island of C1 and C2 now has one such device (4.3 MOhm), and
   BP none: a single hold there, with BP's 1.7 pF, put its corner near 22 kHz
   and raised passband_dev_fast_db to 0.408 dB at ss_cold (review deck). The
   detector's 16 / 4 NMOS then took DOWN to -0.303 V at ss_cold; at 8 / 2 it
   dips to -0.095 V (review deck). The same deck with FSEL at VDD left the
   NAND's middle node SERIES floating at 2.53 V at ff_hot, 0.55 V above VDD
   and 2.5 V across MNB's gate, while its FSEL device sat at the output. That
   device now sits at VSS's end, and the highest node is CLOSE, 66 mV above
   VDD. The lowest node is the DAC's off code group again, -0.297 V at
   ss_cold.

Timer run out at a power-up with EN tied high
   With a 2 / 2 PMOS mirror, a power-up with EN tied to VDD and FSEL at VDD
   opened the switches while V1 rose, and FSEL falling later moved OUT by 527 to
   578 mV over the corners (bench ``fsel``, extracted leaves). While the supply
   ramps, the reference current drives the gate line to 1.26 V, the mirror's
   diode is not yet in regulation and TIMER reached 0.78 V 7 us into the run.
   The mirror is now 0.5 / 16, which carries about a sixteenth of that charge,
   and the bench keeps the case at code 0, where the fall now moves OUT by
   under 0.15 mV with the switches opening 23 to 29 us into the run.

Shape of the 1 MHz mode with the pole's share matched
   The input pole's switched share was first sized so that the lags outside
   the core took the same share of the 1 MHz mode's f0 as of the 500 kHz
   mode's (a fixed part of 13 to 14 of the 41 um). Held at Q 0.707, that left
   the passband 0.47 dB below the Butterworth of the same -3 dB point (review
   decks at tt, the extracted leaves with the capacitor sizes varied in their
   netlist). The shape follows the fast mode's C2/C1, which Q at the -90
   degree point fixes against the lags outside the core, and the OTAs' excess
   phase doubles at 1 MHz as well. With the whole pole switched out the shape
   read 0.35 dB, but f0 with FSEL at VDD spread over about 5%, from 979 to 1031
   kHz with the trim's codes (the same decks at the corners' own supply and
   temperature), since the 500 kHz mode alone then carries the pole's corner
   spread, where the f0_fast window is 3% wide. A fixed
   part of 8 um and Q near 0.718 meets both rows: passband_dev_fast_db 0.377 to 0.391 dB
   and f0_fast 988.2 to 1010.2 kHz (``signoff run signoff/luzcs.toml``).

Output buffer
-------------

Bandwidth low
   The first cut had a 16.5 MHz unity-gain bandwidth at tt with Cc of 1.46 pF.
   A 24 by 24 um MIM (1.17 pF) gives 20 MHz.

PMOS cascode bias too low at ss_cold
   A W/L 1/4 diode left the PMOS cascode gate at 0.14 V, with its NMOS sink
   nearly out of saturation. W/L 1/2 raises it to 0.26 V and keeps 113 mV or
   more of margin on the fold sources.

Mirror headroom at ff, -40 C, 1.62 V
   The NMOS cascode mirror kept only 59 mV of margin with a W/L 1/4 cascode
   bias diode. L of 6 um gives at least 98 mV at every corner and crossing.

Phase margin with the nulling resistor at 1/gm2
   About 830 Ohm gave 57.9 degrees at tt and 55.5 at ff_hot. About 1.2 kOhm
   (res_high_po, L 4 um) gives 59.7 and 57.1 degrees.

Trim DAC
--------

Reference with no path at power-up
   With VDD at 0 the cascode bias is 0, so the reference cascode is off and the
   bench's PTAT source drove IREF to 1380 V, which stopped the transient. A
   start-up device (MNSTART, 0.42/2, diode from IREF to the reference drains)
   now gives the current a path. It sits about 0.1 V below threshold in
   operation and its current ends in the reference units anyway, so the mirror
   ratio is unchanged. IREF now peaks at 1.07 to 1.64 V during power-up.

Unit margin at ss_cold
   With the cascode bias diode at W/L 3/4 the unit mirrors kept only 50 mV of
   Vds over Vdsat at ss_cold. W/L 2.75/4 balances units against cascodes, 54 mV
   at ss_cold and 55 mV at ff_hot on the DAC bench with the tail at 0.3 V.

Tail headroom at fs, 125 C, 1.62 V
   At code 63 and the input's trough the tail node sat at 0.26 V, leaving
   19.6 mV on the MSB cascode of tail 1. A lower cascode bias would have moved
   the shortfall onto the units, which keep only 54 mV at ss_cold. The pair's
   body now sits on TAIL in an isolated p-well, which lowers its Vgs by about
   60 mV, and the crossing reads 60.4 mV.

Layout and extraction
---------------------

Devices placed by their bounding box
   The kit's device generators centre a device on its bounding box, not on its
   gate or plate, so OTA devices placed on a pitch landed up to 0.73 um off and
   broke metal1 and MIM spacing. The OTA script now places each device through
   a small table of offsets from its bounding box to its gate or plate.

Via stack on X too close to the MIM
   The metal3 pad of the via stack from X to the top of CX sat within 1.34 um of
   the MIM plate (capm.11) and was under the minimum area. The stack now sits
   2 um from the plate on a 0.7 um pad.

Script DRC check that passed errors
   The OTA script read the result of ``drc list count total`` as a list and let
   39 errors through to the GDS. The count is now taken as a number and any
   count above zero stops the script with exit 1.

Via4 on a MIM contact
   Magic refuses via4 stacked on the unit's mimcc. Each capacitor unit now takes
   its via4 on a metal4 tab in the gap above its own plate, the same for every
   active unit so that C1 and C2 see equal wiring.

Untrimmed f0 low with the drawn capacitors
   With every leaf of the core drawn, f0_mid read 472.5 kHz at tt against at
   least 475. The extraction gives C1 1016 fF and C2 513 fF of wiring, of which
   804 fF and 402 fF are the metal4 sheet on each MIM top plate counted against
   the metal3 bottom plate at 84.03 aF/um2. The kit's Magic rules keep the MIM
   layer out of the plane stack, so the top plate does not shield that overlap,
   although in silicon it lies between the two metals. The bench ``shielded``
   takes the over-count off the extracted array and measured 490.5 kHz, so the
   design itself sat 1.9% below the 500 kHz centre. The capacitor units were
   shrunk from 24.85 to 24.61 um a side (1226 fF at tt), sized with the part of
   each node's capacitance that does not scale. The shielded figure is now
   499.5 kHz and f0_mid reads 481.3 kHz with the over-count (499.3 and
   481.0 kHz once the pair's body moved to TAIL), and row
   f0_mid_shielded stays as the centring figure.

Metal notches at via pads in the steering
   The steering's inverter drain jogs were 0.23 um tall against via1 pads
   0.26 um tall, and a 0.30 um metal2 track ran between via1 and via2 pads of
   0.36 and 0.38 um. Magic counted each 0.015 to 0.04 um step as a spacing
   notch (met1.2, met2.2), 31 errors in all. The jogs are now drawn at the pad
   height and every metal2 track in the steering is 0.38 um wide on a 0.56 um
   pitch, so TAIL, SF and IBUF take every other track where they land on
   metal3.

N-well flush with its tap
   The steering's n-well started at the same x as the n-tap under its VDD
   rail, an overlap of zero (diff/tap.10). The well now runs 0.4 um past the
   tap.

Buffer pin landings
   The buffer's INP and INN landings sat on neighbouring metal3 tracks 0.6 um
   apart and were under the metal3 minimum area, as was the via stack on R1
   (met3.2, met3.6). The bias track now runs between the two inputs, the
   landings are 0.8 by 0.4 um, and the R1 stack has a 0.6 um pad.

Guard-ring corners with vias on four sides
   With vias asked for on all four sides, the kit's ``guard_ring`` drew broken
   contacts and metal1 at the corners. The buffer's rings take vias on their
   left and right sides only, where the rails land.

P diffusion too far from its n-tap
   Magic's full rules, run by signoff, found 20 places in the buffer's 20 um
   PMOS rows more than 15 um from an n-tap (LU.3). The script's own
   ``drc catchup`` does not run that rule. The PMOS cascodes moved beside the
   sources inside one ring, which brings every source within 12.3 um of a tap
   and the cell from 82.8 to 63.7 um tall.

Tap ring over the deep n-well
   The top's substrate rings round the OTAs gave "Can't overlap those layers"
   over each pair's deep n-well, because the kit's ``guard_ring`` fills its
   inside with psub. Each ring cell now erases the psub inside the ring.

Macro outline widened by its rings
   The same procedure sets a fixed bounding box twice the ring's size on its
   cell, so the first top read 126,970 um2 instead of 99,540. The ring cells now
   drop that property before they are placed.

Wiring script taken for a drawn cell
   The Makefile took every Tcl file in layout/ as a Magic script, so the wiring
   script there was run by Magic and wrote no GDS. Drawn cells are now the
   luzcs_* scripts only.

Headroom bench judged the drawn steering's switches
   With the steering extracted, the headroom row read -528.2 mV at ff_hot,
   codes 32 and 63, on a code inverter. The bench exempted the code switches,
   their inverters and the start-up device by their schematic names, which the
   extraction renumbers. It now finds them by their gate net (a TRIM pin, its
   complement or IREF), and reads 82.9 mV at ff_hot.

Supply ripple through the follower's body
   A 2 MHz ripple on VDD reached OUT only 13.2 dB below the same ripple at IN
   at ss_cold, after the filter's own loss. The level-shift follower had its
   body on VSS, so holding its gate-source voltage took about 1.19 V at X for
   each volt of VDD, and the 0.5 pF from X to VDD turned the excess into a
   current that the mirror copied to the output. The follower now sits in its
   own p-well inside the pair's deep n-well with its body on SFB, and the
   referred figure reads 27.2 dB at ss_cold.

Substrate tap with no contact overlap
   The OTA's new substrate tap under the follower failed licon.7, since
   ``sky130::draw_contact`` with no surround gives a tap without its 0.12 um
   overlap, and it landed 2.25 um off because the procedure centres on the box's
   position. The tap now takes a 0.12 um surround from a point box at its
   centre.

Wiring check after a leaf change
   ``make generated`` failed once the follower's p-well moved the top's SF and
   TAIL wiring by a fraction of a femtofarad. Every change to a leaf's layout
   is now followed by ``make wiring``.

C1's bus placed from a device's gate
   The capacitor script reused the name of the array's top edge for a device's
   gate contact, so C1's north bus sat wherever the last such device stood. A
   moved timer mirror left the top cell's V1 pads outside the bus and Magic
   reported seven metal5 errors in the macro. The bus is placed from the
   array's top again.

Pole over-count loading INF in the 1 MHz mode
   The kit's MIM over-count of the pole's switched unit (73 fF) lies between
   INF and its island BP, and the wiring script put it on INF to VSS, where the
   1 MHz mode still saw it with the unit opened: f0 read 952.1 kHz and Q 0.7206
   at tt in place of 958.9 kHz and 0.7171 (``signoff sim``, bench ``ac_fast``).
   ``make wiring`` now keeps that pair's capacitance between INF and BP.

Power-down and high-frequency rejection
---------------------------------------

Off code groups pulled below VSS at power-down entry
   With a 0.42 / 0.5 NMOS pulling VCASC down, EN falling opened the reference
   cascode before the gate line fell; the gate line rose, and its fall then
   coupled the drains of the off code groups to -0.34 V at ss_cold, past the
   0.3 V that a junction may see (the steering as schematic with the drawn
   array, bench ``sleep``). VCASC's pull-down is now a long NMOS (0.42 / 8), so
   that it falls behind the gate line, and the lowest node reads -0.295 V at
   ss_cold with the leaves extracted.

Stopband floor near -45 dB
   The response stopped falling near -45 dB from 5 MHz up, since OTA1's pair
   couples IN to VO through its gates and its tail node. A tail capacitor alone
   reached -53.9 dB at tt with 2 pF and a pole ahead of OTA1 alone -53 to
   -56 dB; both together, with 2 pF tails and a 10 kOhm pole, still read
   -58.8 dB at ff_hot, where the resistor and the MIM are both low. The tails
   are now 2.6 pF and the pole 12 kOhm and 2.1 pF, and row stopband_db reads
   -62.5 dB at ff_hot.

Untrimmed f0 low behind the input pole
   The input pole's phase at f0 took f0_mid from 480.1 to 456.5 kHz at tt,
   under the locked 475 kHz. The capacitor units went from 24.61 to 23.9 um a
   side, and f0_mid reads 480.5 kHz and f0_mid_shielded 497.8 kHz.

Tail capacitors and the 1 MHz mode's distortion
   The 2.6 pF from each tail to VSS drew the inputs' common-mode current out of
   the tail, which modulates the pair's gm, and thd_fast read -44.3 dBc at
   ss_cold, -56.0 dBc with the units taken out (review decks, other leaves
   extracted). Taking tail capacitance out lost the stopband faster than the
   pair's shorter L could win it back within the noise row. CT1 now returns the
   tail to the OTA's output, which follows the inputs in the passband and stays
   still at 20 MHz, and the pair is 4.64/3.5. CT1 lowered Q to 0.670 and 0.647,
   which the capacitor units took back. Rows stopband_db and thd_fast read
   -66.0 dB at ff_hot and -53.6 dBc at ss_cold, all leaves extracted.

The two modes' f0 ratio spread with the input pole
   After CT1 was returned, f0 with FSEL at VDD read 985.8 to 1013.0 kHz over the
   corners, 0.8 kHz inside its limit: the 500 kHz mode carried the input pole's
   corner spread, the 1 MHz mode with 8 of the pole's 41 um fixed little of it.
   With 24 um fixed the pole lags about 5 degrees in both modes, and row f0_fast
   reads 995.8 to 999.8 kHz, all leaves extracted.

Model
-----

No pole to read after CT1 was returned
   With CT1 on the OTA's output, the OTA block runs of the model and the
   benches ``ota`` and ``ota_fast`` read an output current that led its input by
   1.2 to 2.6 degrees, since CT1's current from the inputs' common mode reached
   the held output, and the model bench and rows wp_margin and wp_margin_fast
   stopped with no value. The model now carries each tail as a node with CT1 to
   the output and reads the pole from the output current less CT1's, and the
   ota benches drive the inputs in antiphase, so that the common mode stays
   still.

Ripple 13% above the transistors
   The first model held each OTA's input capacitance as grounded capacitance
   and left 10.23 mVpp of the 2 MHz ripple at OUT at tt, against 9.05 mVpp on
   the transistors, and had no stopband floor. OTA1's pair couples IN to VO
   through its gate capacitance, about 45 fF, which sets the floor near -48 dB
   and takes a little off the gain at 2 MHz. The OTA block run now measures
   that coupling from the + input to the held - input, the model carries it
   between IN and VO for OTA1 and between V1 and VO for OTA2, and the inputs'
   grounded capacitance is taken without it. The model then left 9.42 mVpp and
   its f0 error at code 63 fell from -0.28% to -0.10%.

Icarus Verilog limits
   Icarus 13 could not pass a ``parameter string`` down to a submodule, does
   not take output ports on functions, mis-handled a ``case`` on a string, and
   left zeros in array elements given as task outputs inside a loop. The model
   takes the parameter file's name as an untyped parameter, returns the phasor
   response through module variables, compares keys with ``==`` and passes
   scalars.

ngspice loop in the OTA block run
   Assigning vector elements inside a ``.control`` loop (``let tail1[k] = ...``)
   ended ngspice 45 with a double free. Each code now appends its own line to
   the record with ``echo``. ngspice also prints an error straight after its
   progress text, so the block runs' log check matches "Error" anywhere on a
   line.

Benches
-------

Mirror-node capacitance can't lower wp to the bound
   Capacitance at both OTAs' mirror node X lowered the measured wp only to 4.4
   times the bound at ss_cold and then wp rose again. That node carries only
   the mirror half of the signal, so its pole comes with a zero an octave above
   and never gives more than 19.5 degrees of excess phase. The wp sweep now puts
   an RC in front of both inputs of both OTAs, a pole in the whole differential
   path as the bound assumes, and reaches 0.96 times the bound.

Ripple input above the IN range
   With the triangle on a 1.2 V average stepping to 1.3 V, the input's crests
   reached 1.4 V after the step. The average now steps from 1.15 to 1.25 V, so
   the whole run stays within 1.05 to 1.35 V about the 1.2 V common mode.

Mirror loop read inside the whole filter
   The first mirror bench broke the follower gate inside the filter and read a
   loop gain of 25 at 10 kHz with a phase of +93 degrees, climbing from 0 at DC,
   because the biquad's own loop closes around the follower as well. The bench
   now measures each OTA as the ota bench holds it, inputs at the common mode
   and output at 1.2 V, where the mirror loop is the only loop. It reads 65.3
   degrees at mid-code at tt on the schematic, and 61.0 degrees at code 63 with
   the extracted OTA, its unity gain near 11 MHz.

Fast-mode ripple average read low
   The fast mode's 1 ms model run first kept every tenth 1 ns step, which
   missed each crest of the 4 MHz triangle by 5 ns. The input's mean then read
   0.16 mV low, and the average error came out 0.456 mV before the step and
   -0.136 mV after it instead of equal and opposite (bench ``ripple`` at tt,
   model, extracted core). The fast mode now keeps every fifth step, the error
   reads 0.296 and -0.296 mV, and a test checks that each mode's samples land
   on the triangle's corners.

The main command passed without measuring
   On a fresh clone, ``make typ`` printed "there is no file
   build/layout/luzcs_ota.gds" for every bench, measured nothing and exited 0.
   The target built the netlists but not the layouts that the configuration
   names, and the pipe through ``grep`` kept grep's status instead of
   signoff's. It now builds the layouts too and runs each bench through
   bench/sim.sh, which fails on signoff's status and on any row that gave no
   value. CI runs ``make typ`` on its fresh clone before the test command.
