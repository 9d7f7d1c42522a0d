Code-step glitch with the tracking load
=======================================

The load units now follow the code, so vgp no longer slews by hundreds of millivolts at a step. The glitch bench (``signoff sim signoff/thovra.toml glitch --corner CORNER --schematic``) still misses step_glitch_cm.

=============================================  =========  =========  ========  ==========
glitch bench, schematic                        typical    slow_cold  slow_hot  fast_hot
=============================================  =========  =========  ========  ==========
single pair of load sources (before)           840
tracking load, pfet ramp capacitors 12 um      448
tracking load, pfet ramp capacitors 10.5 um    310        578        337       no figure
=============================================  =========  =========  ========  ==========

The first two rows are from build/run/glitch0 and build/run/glitch1, the last from build/run/glitch2 (cm_mv in mV, every step of the bench). At fast_hot the post script refused the run because the core common mode still moved 1.16 mV in the 40 ns before the step from 8 to 9. The differential figure is 0 mV wherever the run was read, because the schematic is symmetric.

Cause
-----

The pfet and nfet pairs of a segment do not commutate together. At typical the pfet crossing sits 3.1 ns before to 1.7 ns after the nfet one, depending on the step (doc/steering_crossings.rst), so up to a nanosecond of a segment's 125 uA a side lands on the common mode at every step, several segments at once at the larger steps. The trim sources also carry the spread between the units and the tails, 22 uA to 103 uA a side at code 9 over the corners, so vgp still moves by a few tens of millivolts between mute and full gain.

Not fixed
---------

Balancing the gate loads of the two ramp copies is the next attempt, then a larger centre-tap capacitor, which the CM loop's margin at fast_hot (53.6 deg in mute) does not yet allow.
