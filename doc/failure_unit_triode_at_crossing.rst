Load unit in triode at the pfet crossing
========================================

The first pfet-gate ramp was an exact copy of the nfet-gate ramp on the vcr line, whose limiter pulls the rising gate up three times faster than the sink pulls the falling gate down. For the nfet pair that keeps both gates near vcas at the crossing, so both cascodes conduct and the input drains hold. For the pfet pair the same timing leaves both gates near their off level at the crossing. Both pfet cascodes are then nearly off, the unit's drain (up) rises towards vdd and the unit enters triode.

In a scratch copy of the glitch deck at typical (0.2 ns steps, currents of segment xs1 saved), the unit's current fell from 122.7 uA to 94.7 uA at the crossing of a turn-off, and the segment put about 0.75 pC a side on the common mode while the nfet side commutated cleanly. The crossings themselves agreed within a few nanoseconds, so the skew alone did not show it.

Fix
---

In the pfet copy the sink now carries twice the nfet sink's current (3/1 um) and the limiter bias a third of it (0.5/1 um), so the falling pfet gate leads and both pfet gates sit near their on level at the crossing. The unit then stays saturated through the step. A sink of three times the current made the pfet pair cross up to 17 ns early (505 mV on the glitch bench at typical, build/run/glitch4). Twice the current gave 158 mV (build/run/glitch5), against 310 mV with the exact copy (build/run/glitch2), all on the schematic.
