Code-step glitch set by the common-mode loop's slew
===================================================

The glitch bench steps the pins through every code with zero input and reads the largest common-mode excursion at xp/xn or outp/outn (``signoff sim signoff/thovra.toml glitch --corner CORNER``, schematic, all four corners). With the ramped cascode-gate driver the row step_glitch_cm is still missed, and the steps between mute and full gain miss it by more than ten times.

===============================  =========  =========  ========  ========
largest excursion (mV)           typical    slow_cold  slow_hot  fast_hot
===============================  =========  =========  ========  ========
binary count, old driver         580        593        488       574
binary count, ramped driver      119        89         118       142
15 to 0 and 0 to 15, old driver  1021       963        967       1080
15 to 0 and 0 to 15, ramped      821        837        723       797
===============================  =========  =========  ========  ========

The rows for the old driver come from the same deck with the two-inverter driver put back in a scratch copy. The differential excursion (step_glitch_diff) is 0 mV at every corner, because the schematic is symmetric and the input is zero. With one mismatch sample (seed 1, typical, scratch copy) it reads 7.2 mV at the step from 7 to 8, of which 3.7 mV is the change of output offset between the two codes and 3.5 mV lies beyond both settled values.

Cause
-----

Every code step changes the current that the pfet sources must supply, and vgp must move before the core common mode can return. The sources are two 720/1 um devices, so vgp carries several picofarads of gate besides the Miller capacitors, and the CMFB amplifier drives it from a 12.5 uA tail. In these runs vgp moved at about 2 mV/ns at most, and each mV/ns of vgp movement cost about 60 mV of common-mode error at typical. A step of one segment moves vgp by 49 mV and the step from mute to full gain by 365 mV.

The driver can only spread the current step over time. By that ratio, 50 mV at one segment needs the current spread over about 100 ns, and the gain then does not settle in the 190 ns that the function bench allows. Larger ramp capacitors (0.8 pF a gate) gave 48 mV to 58 mV on the binary count and about 620 mV to 690 mV between mute and full gain, and the function bench failed its settling checks at typical and slow_cold (scratch decks, schematic).

Not fixed
---------

The driver was left at the ramp that keeps the function bench's gains within 0.005 dB of the old driver at every corner. Closing the row needs a common-mode loop that slews faster without a higher unity-gain frequency. Scaling every CMFB device by four (50 uA tail) brought the binary count to 30 mV at typical but left 513 mV between mute and full gain. Scaling by eight brought slow_cold to 10 mV and 83 mV, but the loop then oscillated in mute at typical, at 100 MHz and 72 mV peak to peak (scratch glitch decks, schematic). A class-AB CMFB output or a smaller vgp capacitance are the candidates; neither was tried.
