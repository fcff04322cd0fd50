Crossings
=========

The sign-off corners pair slow devices with the cold end and high passives,
and fast devices with the hot end and low passives. The specification's ranges
allow other crossings, so each block's shortest bench was run once at each of
them with ``make crossings``, which runs ``signoff run bench/crossings.toml``.
The configuration is kept out of signoff/ so that CI does not run it.

The figures below come from that run on 2026-12-24, after the capacitor units
were resized to 24.61 um and the pair's body was tied to TAIL, with the OTA, the capacitor
array and the DAC unit array extracted from their layouts and the buffer and
the DAC steering as schematic. Each row is held to the specification's limit:
wp over the Routh-Hurwitz bound at least 1, mirror-loop phase margin at least
45 degrees, overshoot at most 10%, buffer phase margin at least 45 degrees,
buffer unity-gain bandwidth 14 to 28 MHz and headroom at least 50 mV. The
mirror margin and the headroom are the worst of codes 0, 32 and 63.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Crossing
     - wp / bound
     - Mirror PM (deg)
     - Overshoot (%)
     - Buffer PM (deg)
     - UGBW (MHz)
     - Headroom (mV)
   * - tt, 27 C, 1.80 V
     - 49.1
     - 60.9
     - 4.69
     - 59.7
     - 20.0
     - 66.7
   * - ss, -40 C, 1.62 V, res and cap high
     - 49.2
     - 61.2
     - 4.48
     - 61.5
     - 16.8
     - 54.8
   * - ss, -40 C, 1.62 V, res and cap low
     - 47.9
     - 56.9
     - 4.54
     - 51.8
     - 20.2
     - 54.8
   * - ss, -40 C, 1.98 V, res and cap high
     - 50.2
     - 60.6
     - 4.54
     - 61.8
     - 17.0
     - 58.0
   * - ss, -40 C, 1.98 V, res and cap low
     - 49.0
     - 56.2
     - 4.59
     - 52.0
     - 20.5
     - 58.0
   * - ff, 125 C, 1.62 V, res and cap high
     - 50.3
     - 64.9
     - 4.57
     - 66.9
     - 18.9
     - 62.1
   * - ff, 125 C, 1.62 V, res and cap low
     - 49.0
     - 60.7
     - 4.63
     - 57.0
     - 22.7
     - 62.1
   * - ff, 125 C, 1.98 V, res and cap high
     - 50.5
     - 64.8
     - 4.76
     - 67.1
     - 19.1
     - 83.0
   * - ff, 125 C, 1.98 V, res and cap low
     - 49.3
     - 60.5
     - 4.82
     - 57.1
     - 23.0
     - 83.0
   * - sf, -40 C, 1.62 V
     - 48.4
     - 59.4
     - 4.49
     - 58.1
     - 18.1
     - 55.3
   * - sf, 125 C, 1.62 V
     - 49.6
     - 63.0
     - 4.58
     - 61.9
     - 20.6
     - 58.9
   * - fs, -40 C, 1.62 V
     - 48.9
     - 58.8
     - 4.50
     - 56.9
     - 18.4
     - 54.5
   * - fs, 125 C, 1.62 V
     - 49.9
     - 63.0
     - 4.61
     - 61.3
     - 20.9
     - 60.4

Every block keeps working at every crossing, and every row holds. The least
headroom is 54.5 mV at fs, -40 C, 1.62 V and 54.8 mV at ss_cold, both on the
DAC units at code 63.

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

The least buffer phase margin, 51.8 degrees, comes with low res and cap at
-40 C, where the nulling resistor is lowest. The least mirror margin, 56.2
degrees, is at ss, -40 C, 1.98 V with low passives.
