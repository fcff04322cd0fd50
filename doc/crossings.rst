Crossings
=========

The sign-off corners pair slow devices with the cold end and high passives,
and fast devices with the hot end and low passives. The specification's ranges
allow other crossings, so each block's shortest bench was run once at each of
them with ``make crossings``, which runs ``signoff run bench/crossings.toml``.
The configuration is kept out of signoff/ so that CI does not run it.

The figures below come from that run on 2026-12-24, after the capacitor units
were resized to 24.61 um, with the OTA, the capacitor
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
     - 49.0
     - 61.0
     - 4.73
     - 59.7
     - 20.0
     - 66.0
   * - ss, -40 C, 1.62 V, res and cap high
     - 49.0
     - 61.3
     - 4.51
     - 61.5
     - 16.8
     - 54.1
   * - ss, -40 C, 1.62 V, res and cap low
     - 47.8
     - 57.0
     - 4.58
     - 51.8
     - 20.2
     - 54.1
   * - ss, -40 C, 1.98 V, res and cap high
     - 50.0
     - 60.7
     - 4.57
     - 61.8
     - 17.0
     - 57.3
   * - ss, -40 C, 1.98 V, res and cap low
     - 48.7
     - 56.3
     - 4.63
     - 52.0
     - 20.5
     - 57.3
   * - ff, 125 C, 1.62 V, res and cap high
     - 50.4
     - 65.0
     - 4.61
     - 66.9
     - 18.9
     - 60.3
   * - ff, 125 C, 1.62 V, res and cap low
     - 49.1
     - 60.8
     - 4.68
     - 57.0
     - 22.7
     - 60.3
   * - ff, 125 C, 1.98 V, res and cap high
     - 50.5
     - 64.9
     - 4.80
     - 67.1
     - 19.1
     - 59.3
   * - ff, 125 C, 1.98 V, res and cap low
     - 49.2
     - 60.6
     - 4.87
     - 57.1
     - 23.0
     - 59.3
   * - sf, -40 C, 1.62 V
     - 48.1
     - 59.5
     - 4.53
     - 58.1
     - 18.1
     - 55.3
   * - sf, 125 C, 1.62 V
     - 49.6
     - 63.1
     - 4.64
     - 61.9
     - 20.6
     - 59.0
   * - fs, -40 C, 1.62 V
     - 48.7
     - 59.0
     - 4.54
     - 56.9
     - 18.4
     - 53.8
   * - fs, 125 C, 1.62 V
     - 50.0
     - 63.1
     - 4.65
     - 61.3
     - 20.9
     - 19.6

Every block keeps working at every crossing, and every row holds but one. At
fs, 125 C and 1.62 V the headroom falls to 19.6 mV at code 63 on the cascode of
tail 1's MSB group (69.3 mV at mid-code). At the trough of the input the pair's
Vgs is 0.83 V there, so the tail node sits at 0.27 V and must hold a unit
(Vdsat 93 mV) and a cascode (Vdsat 70 mV), both near their weak-inversion
floor. A lower cascode bias would move the shortfall onto the units, which keep
only 54 mV at ss_cold. Mending it needs a lower pair Vgs, which would move the
gm law and the held-f0 drift, so the case stays listed in signoff/pending with
its figure. Note that code 63 raises f0 by about 30% over mid-code (the gm law
in the design review), while the capacitor corners need codes near 20 and 46,
so the trim sets code 63 only on a part whose f0 sits far below the corners.
The trim was not run at this crossing.

The least buffer phase margin, 51.8 degrees, comes with low res and cap at
-40 C, where the nulling resistor is lowest. The least mirror margin, 56.3
degrees, is at ss, -40 C, 1.98 V with low passives.
