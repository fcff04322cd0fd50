Crossings
=========

The sign-off corners pair slow devices with the cold end and high passives,
and fast devices with the hot end and low passives. The specification's ranges
allow other crossings, so each block's shortest bench was run once at each of
them with ``make crossings``, which runs ``signoff run bench/crossings.toml``.
The configuration is kept out of signoff/ so that CI does not run it.

The figures below come from that run on 2026-12-25 with all five leaves
extracted from their layouts, after the OTA's pair went to 4.64/3.5, its CT1
was returned to its output and the input pole's fixed part grew to 24 um. Each
row is held to its limit: wp over the Routh-Hurwitz bound at least 1,
mirror-loop phase margin at least 45 degrees, overshoot at most 10%, buffer
phase margin at least 45 degrees, buffer unity-gain bandwidth 14 to 28 MHz,
headroom at least 50 mV, and the project's own rows: at most 20 mV on OUT's
move at an FSEL edge (bench ``fsel``), the stopband at most -63 dB (bench
``stopband``) and THD with FSEL at VDD at most -46 dBc (bench ``thd_fast``).
The mirror margin and the headroom are the worst of codes 0, 32 and 63. The
benches ``ota`` drive each OTA's inputs in antiphase since this step, so wp /
bound reads 66 to 69 where it read 78 to 85 before.

.. list-table::
   :header-rows: 1
   :widths: 24 8 8 8 8 8 8 8 10 10

   * - Crossing
     - wp / bound
     - Mirror PM (deg)
     - Overshoot (%)
     - Buffer PM (deg)
     - UGBW (MHz)
     - Headroom (mV)
     - FSEL edge (mV)
     - Stopband (dB)
     - THD at 1 MHz (dBc)
   * - tt, 27 C, 1.80 V
     - 67.1
     - 53.2
     - 2.87
     - 58.4
     - 19.0
     - 66.7
     - 0.83
     - -69.6
     - -59.9
   * - ss, -40 C, 1.62 V, res and cap high
     - 67.8
     - 53.4
     - 2.67
     - 60.3
     - 16.0
     - 54.7
     - 0.76
     - -75.1
     - -50.5
   * - ss, -40 C, 1.62 V, res and cap low
     - 66.4
     - 49.2
     - 2.71
     - 50.8
     - 19.1
     - 54.7
     - 0.78
     - -65.5
     - -56.6
   * - ss, -40 C, 1.98 V, res and cap high
     - 68.7
     - 53.4
     - 2.72
     - 60.6
     - 16.2
     - 57.9
     - 0.86
     - -72.9
     - -51.2
   * - ss, -40 C, 1.98 V, res and cap low
     - 67.2
     - 49.2
     - 2.76
     - 51.0
     - 19.4
     - 57.9
     - 1.07
     - -64.1
     - -57.8
   * - ff, 125 C, 1.62 V, res and cap high
     - 68.6
     - 56.9
     - 2.80
     - 65.6
     - 18.1
     - 62.4
     - 0.64
     - -75.4
     - -52.1
   * - ff, 125 C, 1.62 V, res and cap low
     - 67.1
     - 52.6
     - 2.85
     - 55.8
     - 21.7
     - 62.4
     - 0.83
     - -66.5
     - -55.4
   * - ff, 125 C, 1.98 V, res and cap high
     - 68.8
     - 56.7
     - 2.96
     - 65.8
     - 18.3
     - 82.9
     - 0.82
     - -74.6
     - -62.9
   * - ff, 125 C, 1.98 V, res and cap low
     - 67.4
     - 52.4
     - 3.00
     - 55.9
     - 21.9
     - 82.9
     - 0.99
     - -66.0
     - -69.2
   * - sf, -40 C, 1.62 V
     - 66.5
     - 51.6
     - 2.68
     - 56.4
     - 17.3
     - 55.8
     - 15.91
     - -69.3
     - -55.0
   * - sf, 125 C, 1.62 V
     - 67.6
     - 55.1
     - 2.81
     - 60.3
     - 19.7
     - 59.2
     - 0.69
     - -71.0
     - -51.6
   * - fs, -40 C, 1.62 V
     - 67.4
     - 51.2
     - 2.69
     - 56.4
     - 17.5
     - 54.4
     - 0.71
     - -70.6
     - -52.8
   * - fs, 125 C, 1.62 V
     - 68.5
     - 54.6
     - 2.84
     - 60.4
     - 19.8
     - 60.8
     - 0.73
     - -72.0
     - -53.2

Every block keeps working at every crossing, and every row holds. The least
headroom is 54.4 mV at fs, -40 C, 1.62 V and 54.7 mV at ss_cold, both on the
DAC units at code 63. The stopband's worst crossing is ss, -40 C, 1.98 V with
low res and cap, at -64.1 dB, where the input pole is fastest; THD with FSEL at
VDD is worst at ss_cold itself, at -50.5 dBc. The THD column comes from a second
run of bench ``thd_fast`` alone (``signoff sim bench/crossings.toml thd_fast``),
after its deck was given 300 us of settling (design review finding M9); the
first run read it after 10 us. The largest move at an FSEL
edge, 15.91 mV, comes at sf, -40 C, 1.62 V, on FSEL's fall after a power-up
with EN tied high at code 0, and OUT is back within 2 mV 1.86 us later; the
same case read 4.35 mV there before this step, and every other crossing reads
0.64 to 1.07 mV.

The first drawn core missed at fs, 125 C and 1.62 V, with 19.6 mV at code 63
on the cascode of tail 1's MSB group. At the trough of the input the pair's Vgs
was 0.83 V, so the tail node sat at 0.26 V and had to hold a unit (Vdsat
93 mV) and a cascode (Vdsat 70 mV), both near their weak-inversion floor. Three
mends were tried, each judged at that crossing and at the sign-off corners:

- Units of W 4 in place of 2 with the cascode bias retuned (schematic only):
  50.3 mV at the crossing, but ss_cold fell from 54.1 to 51.3 mV and tt from
  66.0 to 57.3 mV, since the bias rises about 62 mV from cold to hot while the
  units' Vdsat rises 43 mV. The array would also double. Not taken.
- A low-threshold pair (nfet_01v8_lvt, halves of 2.8/4, drawn): 60.4 mV at
  the crossing and every row held, but the device's larger mismatch coefficient
  took the 3-sigma offset from 12.7 to 14.1 mV and widened the held-f0 spread
  from 480.9 to 508.9 kHz to 478.0 to 518.9 kHz. Not taken, since matching
  would get worse.
- The pair's body on TAIL, in a p-well isolated by deep n-well (drawn): the
  body effect no longer raises the pair's Vgs, which falls by about 60 mV, and
  the crossing reads 60.4 mV, its least device now an OTA1 mirror PMOS at IN =
  1.3 V. The offset is unchanged, the held-f0 spread narrows, THD at ss_cold
  moves from -58.8 to -57.7 dBc against -40, and the OTA grows from 966 to
  1104 um2. This one was taken.

The least buffer phase margin, 50.8 degrees, comes with low res and cap at
-40 C and 1.62 V, where the nulling resistor is lowest, and the least mirror
margin, 49.2 degrees, at the same crossing.
