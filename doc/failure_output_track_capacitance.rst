Output tracks too heavy for the bandwidth
=========================================

With xp and xn drawn as 6 um met4 tracks 0.7 um apart, doubled by met5 away from the centre, the
gain bench on the extracted core (``signoff sim signoff/thovra.toml gain --corner slow_hot``, the
rest of the circuit on its schematic) gave a lowest bandwidth of 340.9 MHz to 345.0 MHz over the
input common modes, against the specification's 400 MHz. The one-row core had given 445 MHz there.

Cause
-----

The extraction put 222 fF between xp and xn, which counts twice for a differential signal, and
302 fF from xp to vss. The tracks had been widened for the wiring budget's 1 ohm from a drain to
the sense point, but a segment's drain is a current source, so the track's resistance does not
move the sensed voltage while its capacitance loads it.

Fix
---

The output tracks are 2 um wide and 5 um apart, with no met5 over them. The extraction then gave
34 fF between xp and xn and 168 fF from xp to vss, and the same bench gave 400.2 MHz to 406.0 MHz.
Taking out the vss track between the pin lines and xp, which the pin lines no longer need, brought
xp to vss down to 119 fF (xn to vss 145 fF).
