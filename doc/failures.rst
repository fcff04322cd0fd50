Design failures
===============

Each entry is a failure met while the schematic was brought up, with its cause
and the fix that closed it. Figures are schematic figures from ``signoff sim``.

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

Capacitor array
---------------

Unit too large for the kit generator
   The kit's Magic generator for cap_mim_m3_1 stops at 30 by 30 um (about
   1.8 pF), so units of 2.5 or 5 pF can't be drawn. The array uses 24 units of
   24.85 by 24.85 um (1.25 pF), 16 on C1 and 8 on C2.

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
