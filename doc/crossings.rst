Crossings
=========

The sign-off corners pair slow devices with the cold end and high passives,
and fast devices with the hot end and low passives. The specification's ranges
allow other crossings, so each block's shortest bench was run once at each of
them with ``make crossings``, which runs ``signoff run bench/crossings.toml``.
The configuration is kept out of signoff/ so that CI does not run it.

The figures below come from that run on 2026-12-24 with all five leaves
extracted from their layouts, after the capacitor cell gained the switches,
holds and timer of the 1 MHz mode. Each row is held to the specification's
limit: wp over the Routh-Hurwitz bound at least 1, mirror-loop phase margin at
least 45 degrees, overshoot at most 10%, buffer phase margin at least 45
degrees, buffer unity-gain bandwidth 14 to 28 MHz, headroom at least 50 mV, and
the project's limit of 20 mV on OUT's move at an FSEL edge (bench ``fsel``).
The mirror margin and the headroom are the worst of codes 0, 32 and 63.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Crossing
     - wp / bound
     - Mirror PM (deg)
     - Overshoot (%)
     - Buffer PM (deg)
     - UGBW (MHz)
     - Headroom (mV)
     - FSEL edge (mV)
   * - tt, 27 C, 1.80 V
     - 81.1
     - 53.2
     - 1.66
     - 58.4
     - 19.0
     - 66.7
     - 0.91
   * - ss, -40 C, 1.62 V, res and cap high
     - 80.0
     - 53.4
     - 1.52
     - 60.3
     - 16.0
     - 54.7
     - 0.66
   * - ss, -40 C, 1.62 V, res and cap low
     - 78.3
     - 49.2
     - 1.56
     - 50.8
     - 19.1
     - 54.7
     - 0.84
   * - ss, -40 C, 1.98 V, res and cap high
     - 83.7
     - 53.4
     - 1.56
     - 60.6
     - 16.2
     - 57.9
     - 0.95
   * - ss, -40 C, 1.98 V, res and cap low
     - 81.9
     - 49.2
     - 1.59
     - 51.0
     - 19.4
     - 57.9
     - 1.17
   * - ff, 125 C, 1.62 V, res and cap high
     - 81.3
     - 56.9
     - 1.60
     - 65.6
     - 18.1
     - 62.4
     - 0.71
   * - ff, 125 C, 1.62 V, res and cap low
     - 79.5
     - 52.6
     - 1.64
     - 55.8
     - 21.7
     - 62.4
     - 0.91
   * - ff, 125 C, 1.98 V, res and cap high
     - 84.7
     - 56.7
     - 1.71
     - 65.8
     - 18.3
     - 82.9
     - 0.90
   * - ff, 125 C, 1.98 V, res and cap low
     - 83.0
     - 52.4
     - 1.75
     - 55.9
     - 21.9
     - 82.9
     - 1.09
   * - sf, -40 C, 1.62 V
     - 78.0
     - 51.6
     - 1.53
     - 56.4
     - 17.3
     - 55.8
     - 4.35
   * - sf, 125 C, 1.62 V
     - 79.5
     - 55.1
     - 1.61
     - 60.3
     - 19.7
     - 59.2
     - 0.75
   * - fs, -40 C, 1.62 V
     - 80.0
     - 51.2
     - 1.54
     - 56.4
     - 17.5
     - 54.5
     - 0.78
   * - fs, 125 C, 1.62 V
     - 81.6
     - 54.6
     - 1.63
     - 60.4
     - 19.8
     - 60.8
     - 0.80

Every block keeps working at every crossing, and every row holds. The least
headroom is 54.5 mV at fs, -40 C, 1.62 V and 54.7 mV at ss_cold, both on the
DAC units at code 63. The largest move at an FSEL edge, 4.35 mV, comes at sf,
-40 C, 1.62 V; every other crossing reads 0.66 to 1.17 mV.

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
