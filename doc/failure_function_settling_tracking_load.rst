Function bench settling with the tracking load
==============================================

With the first version of the tracking load the function bench gave no figure at typical (``signoff sim signoff/thovra.toml function --corner typical --schematic``, build/run/function). Its post script refused the run because the core common mode still moved in the settling window of code 4.

Cause
-----

After each code step the core common mode rose 30 mV to 50 mV about 100 ns after the pin edge and then settled with a time constant near 70 ns, so at code 4 it was still 7 mV off its final value 200 ns after the step. The common-mode loop then drove only the two trim sources, whose transconductance is a few percent of the old load sources', through 1 pF Miller capacitors, and the right-half-plane zero of those capacitors sat near 40 MHz, close enough to the loop's 7 MHz to 9 MHz crossover to slow its settling.

Fix
---

A res_high_po of about 4 kohm, near 1/gm of a trim source, now sits in series with each Miller capacitor. The phase margin rose from 55.5 deg to 69 deg in mute at typical (cmloop bench, schematic), and the function bench passed at typical (build/run/t1_function) and then at every corner (build/run/f_function: smallest step 0.588 dB to 0.593 dB, common-mode shift 2.6 mV to 5.9 mV).
