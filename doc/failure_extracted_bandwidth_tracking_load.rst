Bandwidth of the extracted tracking-load core
=============================================

The first matching drawing of the tracking-load core (commit d1bcd56) gave a lowest bandwidth of
393.2 MHz at slow_hot on the extracted core (``signoff sim signoff/thovra.toml gain --corner
slow_hot``, the other blocks on their schematics), against 532 MHz on the schematic and the
specification's 400 MHz. The bandwidth falls by about 2.5 MHz for each segment turned on, and
code 15 is the lowest.

Cause
-----

Magic's extraction put 512 fF of wiring on xp and 572 fF on xn. Most of it is spread over the
fifteen segments: about 15 fF a segment to the segment's own nets (up or un and hon, mostly the
interdigitated strips and gate fingers of the on pfet cascode), the nfet cascode drains' met3
through the pfet driver's zone, and the output tracks' capacitance to the substrate. The largest
single term was avoidable: the unit vdd track ran 0.4 um above the xn track along both rows, which
gave xn 153 fF to vdd against 34 fF on xp.

Attempts
--------

Each row is the gain bench at slow_hot on the extracted core of the drawing named, with the
lowest bandwidth at input common modes of 0.9 V, 0.8 V and 1.0 V, and Magic's wiring capacitance
on xp and xn.

.. list-table::
   :header-rows: 1

   * - drawing
     - change
     - bandwidth
     - xp, xn wiring
   * - d1bcd56
     - first matching drawing
     - 393.2, 397.2, 383.5 MHz
     - 512 fF, 572 fF
   * - b291022
     - load units moved up to 2.1 um from xn, xp to 2.1 um from the pfet ramp capacitors
     - 396.8, 400.9, 386.9 MHz
     - 513 fF, 511 fF
   * - 3e8c6c8
     - units 4.6 um from xn, two drain stubs an on pfet cascode instead of four
     - 399.6, 403.8, 389.7 MHz
     - 495 fF, 484 fF
   * - 0f22c84
     - xp and xn tracks 0.6 um wide instead of 1.0 um
     - 401.3, 405.5, 391.3 MHz
     - 484 fF, 475 fF
   * - R_L change
     - R_L halves of 141 ohm (l 1.2 um) instead of 158 ohm, the drawing otherwise unchanged
     - 420.7, 424.9, 410.8 MHz
     - unchanged

Fix
---

R_L halves of 141 ohm instead of 158 ohm raise the lowest bandwidth at slow_hot to 420.7 MHz
(410.8 MHz at an input common mode of 1.0 V) and cost about 1 dB of full gain, which is
21.87 dB at slow_hot and 17.76 dB at fast_hot on the schematic. Full-gain noise rises from
1.80 to 1.87 nV/rtHz at fast_hot (build/run/gain_sh_x, build/run/noise_fh_x, extracted
core; build/run/rl140, schematic).

Before that fix the specification's bandwidth row was met at the 0.9 V input common mode with
1.3 MHz to spare, and the lowest bandwidth at 1.0 V stayed below 400 MHz. The narrower output tracks raise the drain to
sense-point resistance of the wiring budget from 35.5 ohm to 46.2 ohm, which sits in series with
the cascodes' outputs and does not move the sensed voltage. Each attempt above gained 2 MHz to
4 MHz, so the drawing alone is unlikely to give the margin. A lower R_L would, at the cost of full
gain, which keeps 10.9 dB over its row at slow_hot (22.86 dB). xp still couples 4.6 fF a segment to
hon against less than 3 fF from xn to any of its segment's nets other than un, which was not traced
to a shape.
