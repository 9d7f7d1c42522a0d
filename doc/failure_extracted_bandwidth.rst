Bandwidth after extraction
==========================

The first extraction of the drawn core gave a lowest bandwidth of 418 MHz at slow_hot
(gain bench on the extracted core, with R_L of 180 ohm a half), against 508 MHz on the
schematic and the 400 MHz of the specification's row.

Cause
-----

The revision took much of the bandwidth margin before anything was drawn: the 720/1 um
load sources and the 8/0.25 um cascodes add drain capacitance at xp and xn. The drawn
row then adds about 270 fF of wiring on each of xp and xn and about 400 fF on each input,
which cost about 9 % and 7 % of the bandwidth. The row is 1.19 mm long, set by the input
pairs (63 um each).

Fix
---

R_L went from 180 ohm to 158 ohm a half (res_high_po 5.73 um wide, 1.5 um long), which
trades about 1.1 dB of full gain for bandwidth. The full gain keeps more than 5 dB over
its 12 dB row at fast_hot. The full-gain noise at fast_hot is 1.87 nV/rtHz on the
extracted core with 158 ohm, against 1.80 nV/rtHz on the schematic with 180 ohm. The lowest bandwidth on the extracted core became 445 MHz
at slow_hot (``signoff run signoff/thovra.toml``).
