Steering crossings of the tracking load
=======================================

Each segment now steers its own pair of load units as well as its tail. The nfet cascode gates (gon, goff) ramp between vcas and one clamp drop below it, as before. The pfet cascode gates (hon, hoff) are driven by a second copy of the same ramp circuit in the driver, hung from the vcr line instead of vcas. Both copies switch from the same inverter edge, with equal sink currents, equal limiters and equal clamps, so the two pairs commutate together when the ramps match.

Swapped nfet gates
------------------

We first checked whether the pfet cascodes could take the nfet gates directly (hon on goff, hoff on gon), which would make the crossings coincide by construction. The pfet cascode source then sits at goff's low level plus the cascode's VSG. goff's low level follows vcas, which follows the input common mode, so that source moves 0.18 V over an input common mode of 0.8 V to 1.0 V. From operating points of the present bias (schematic, scratch decks) and one-device runs of a 64/0.35 um pfet_01v8_lvt at 125 uA:

- at fast_hot and 0.8 V the cascode source sits near 1.05 V against the 1.27 V that xp (1.008 V) and a 0.21 V VDSAT with 50 mV of margin need
- at slow_hot and 1.0 V it sits near 1.34 V, which leaves the unit less than its 0.28 V VDSAT

The levels do not fit, so the pfet gates get their own line.

The vcr line
------------

vcr is a pfet_01v8_lvt diode (64/0.35 um) under vdd, with a 10 uA bleed. Its drop tracks the cascodes' VSG over the corners, so the unit drain (up) lands inside its window at every corner and input common mode. The drivers' clamps draw a steady 17.5 uA from vcr in every code.

========================  =========  =========  ========  ========
off unit drain, up (V)    typical    slow_cold  slow_hot  fast_hot
========================  =========  =========  ========  ========
window low end            1.18       1.09       1.16      1.27
window high end           1.42       1.35       1.29      1.49
operating point           1.28       1.14       1.21      1.44
========================  =========  =========  ========  ========

The window is xp plus the cascode's VDSAT plus 50 mV, up to vdd less the degeneration, the unit's VDSAT and 50 mV (scratch operating points, schematic, input common mode 0.8 V and 1.0 V give the same up within 2 mV).

Ramp timing of the pfet copy
----------------------------

An exact copy lets the rising gate lead, which suits the nfet pair but leaves both pfet cascodes nearly off at their crossing, so the unit enters triode (doc/failure_unit_triode_at_crossing.rst). In the pfet copy the sink therefore carries twice the nfet sink's current and the limiters a third of theirs, so the falling pfet gate leads. The ramp capacitors of the copy are 10.5 um square against 12 um on the nfet side, because the pfet cascode gates add about 0.3 pF to each pfet gate line.

Crossings
---------

The crossings were read from scratch copies of the glitch deck at typical with 0.2 ns steps, saving the currents of the on and off cascodes of segments xs1 (g0) and xs8 (g3) (scratch scripts, not part of the project). A crossing is the moment a pair carries half its current on each side, timed from the pin edge. The charge is the largest running integral of the pfet current into xp less the nfet current out of it, over one segment's turn-off.

=================================  ==============  ==============  ==============  ==============
pfet ramp                          exact copy,     exact copy,     exact copy,     falling gate
                                   12 um caps      9 um caps       10.5 um caps    leads, 10.5 um
=================================  ==============  ==============  ==============  ==============
nfet turn-on crossings (ns)        49.3 to 51.2    48.6 to 49.4    49.2 to 50.0    49.2 to 49.5
nfet turn-off crossings (ns)       45.9 to 46.5    45.0 to 46.2    45.8 to 46.1    45.9 to 46.2
pfet less nfet crossing (ns)       3.7 to 11.9     -10.8 to -4.2   -3.1 to 1.7     -3.6 to 2.5
charge at turn-off, one side (pC)                                  0.75            0.43
glitch cm_mv, typical              448             390             310             158
=================================  ==============  ==============  ==============  ==============

Neither row meets its aim. Turn-off leads turn-on by 3.2 ns at typical, so the driver breaks before it makes, but not within the 1 ns wanted, and a segment's pfet and nfet crossings differ by up to 3.6 ns against 0.3 ns. The charge that a turn-off leaves is what the glitch bench sees.

The same scratch copy was run at the other corners on the committed design (decks made from build/run/g_glitch, 0.2 ns steps):

==================================  ==============  ==============  ==============
corner                              slow_cold       slow_hot        fast_hot
==================================  ==============  ==============  ==============
nfet turn-on crossings (ns)         72.7 to 73.7    55.6 to 56.5    34.1 to 34.8
nfet turn-off crossings (ns)        69.9 to 70.3    52.0 to 52.4    30.4 to 30.7
turn-on less turn-off (ns)          3.0             3.5             3.7
pfet less nfet crossing (ns)        -16.9 to -1.2   -2.0 to 5.7     -0.6 to 4.0
glitch cm_mv                        396             216             202
==================================  ==============  ==============  ==============

At slow_cold the pfet pair crosses up to 17 ns early, because its sink at twice the nfet sink's current outruns the nfet limiters there, and that corner has the largest glitch.

Not fixed
---------

The last column is the design as committed. The turn-on and turn-off crossings differ in the same direction for both pairs. A likely cause is that each off cascode works into a far larger drain voltage than its on partner (vdd or ground against xp), which shifts the current crossing away from the gate crossing, but this was not run.
