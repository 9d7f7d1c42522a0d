Start-up bump when the common-mode loop settles
===============================================

The startup bench ramps the supply (10 ns, 1 us, 100 us) or releases a forced zero-current
state, and reads the time until every bias line (vbn, vbk, vbo, vcas, vcmref) stays within
1 % of its final value. On the extracted core the row misses at slow_cold:
``signoff run signoff/thovra.toml`` gave 0.85 us at typical, 1.064 us at slow_cold,
0.91 us at slow_hot and 0.65 us at fast_hot, against 1.0 us.

Cause
-----

The bias lines are within 1 % about 0.6 us after the release at slow_cold. Between 0.7 us
and 0.9 us every line bumps up together (vbk by 6 %, vcas by 4 % to 6 %, vbn by 2.5 %) and
then settles again by about 1.05 us. The bump comes when the common-mode loop brings xp and
xn down from the supply. vgp carries the gates of the two 720/1 um load sources, which went
in for the step law, and the CMFB amplifier slews it from a 12.5 uA tail, so the loop
settles late. The falling core nodes couple into vcas through the on-cascodes and the gate
drivers' ramp capacitors, and into vbk through the keepers, and each reference loop then
takes about 0.2 us to recover. The extracted wiring adds about 70 ns to the schematic's
0.98 us.

Attempts
--------

All at slow_cold, startup bench, before the core was drawn (schematic) unless stated:

1. vcas pass device xm20 doubled to 160/0.5 um: 1.0007 us (from 0.993 us).
2. vcas pull-down xm30 doubled to 40 uA: 0.994 us, with xm20 at 160 um.
3. vcas loop Miller capacitor xc7 raised from 25 to 35 um square, with xm20 at 160 um: 1.054 us.
4. The replica's input-drain shift trimmed from about 0.22 V to 0.19 V (lower vcas): 0.98 us
   on the schematic, kept for the vcas pass device's margin, then 1.064 us on the extracted
   core.

Not fixed
---------

The row stays in signoff/pending with its best figure. The bias lines themselves settle
well inside the limit. What is left is the common-mode loop's late settling, which also
sets the code-step glitch (doc/failure_step_glitch_cm_slew.rst). A faster vgp slew (a
class-AB CMFB output) or a load whose current does not change with the code would address
both.
