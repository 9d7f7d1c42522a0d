Code-step glitch with the tracking load
=======================================

The load units now follow the code, so vgp no longer slews by hundreds of millivolts at a step. The glitch bench (``signoff sim signoff/thovra.toml glitch --corner CORNER --schematic``) still misses step_glitch_cm.

=================================================  =========  =========  ========  ==========
glitch bench cm_mv (mV), schematic                 typical    slow_cold  slow_hot  fast_hot
=================================================  =========  =========  ========  ==========
single pair of load sources (before)               840
tracking load, exact pfet ramp copy, 12 um caps    448
exact copy, 10.5 um caps                           310        578        337       no figure
10 pF more on vgl                                  305
falling pfet gate leads, pfet sink at 3x           505
falling pfet gate leads, pfet sink at 2x           158
with the trim, Miller, bias and CMFB changes       162        396        217       202
centre-tap capacitor 8.2 pF instead of 4 pF        158        386
=================================================  =========  =========  ========  ==========

The runs are build/run/glitch0 to glitch5, build/run/g_glitch and build/run/gl_ty64, in that order. At fast_hot the second run was refused by the post script because the core common mode still moved 1.16 mV in the 40 ns before the step from 8 to 9. The differential figure is 0 mV wherever the run was read, because the schematic is symmetric and the input is zero. Every row is the largest excursion over the bench's steps, and the steps between mute and full gain set it.

Cause
-----

The pfet and nfet pairs of a segment do not commutate together. At typical the pfet crossing sits 3.6 ns before to 2.5 ns after the nfet one, depending on the step, and a turn-off leaves about 0.43 pC a side on the common mode for a while (doc/steering_crossings.rst). At the step from full gain to mute fifteen segments do so at once, against the 4 pF centre-tap capacitor. The trim sources also carry the spread between the units and the tails, which grows with the code, so vgp still moves between mute and full gain.

Not fixed
---------

Aligning the crossings is the next attempt (doc/steering_crossings.rst). A larger centre-tap capacitor does not help: 8.2 pF (64 um square) gave 158 mV at typical against 162 mV and 386 mV at slow_cold against 396 mV, so the excursion is not the tap's charge, and it took the CM loop to 51.7 deg (49.3 deg in mute) at fast_hot (build/run/cm_fh64). The 4 pF capacitor stays.
