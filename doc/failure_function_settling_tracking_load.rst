Function bench settling with the tracking load
==============================================

With the tracking load the function bench gives no figure at typical (``signoff sim signoff/thovra.toml function --corner typical --schematic``, build/run/function). Its post script refuses the run because the common mode still moves in the settling window of code 4.

Cause
-----

Not yet isolated. The CM loop now drives only the two 24/0.5 um trim sources, with 1 pF Miller capacitors and a 4 pF centre-tap capacitor, and it carries the spread between units and tails, which changes with the code. Its phase margin is 55.6 deg to 62.7 deg at every code (cmloop bench, schematic), so a slow tail of the step response is the likely cause rather than ringing.

Not fixed
---------

The rows function, function_typical and cm_hold stand in signoff/pending until the settling is read from the waveforms.
