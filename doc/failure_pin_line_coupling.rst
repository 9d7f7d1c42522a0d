Pin lines coupled to xp in the two-row core
===========================================

The first two-row drawing kept g0 to g3 on the met4 tracks just under xp, with a vss track between.
The extracted netlist (``signoff extract signoff/core.toml core``, then ``python3 layout/budget.py
build/extracted/core.spice``) gave g3 6.63 fF to xp against 1.21 fF to xn, 448 % apart, against
the wiring budget's 10 %. A code step would still have pushed a differential charge into the
outputs.

Cause
-----

The nearest pin line saw xp's track across the vss track by its fringe, and xn lay 6 um further
off. The cascode drain stubs, which cross every pin line once for xp and once for xn, are
symmetric.

Fix
---

The pin lines run at 25.2 um to 27.6 um in each segment, under the driver's local tracks and vcas,
12 um from xp. The extraction then gave 0.24 fF to 1.09 fF a pin line, with xp and xn within
6.9 % of each other.

With the narrower output tracks drawn since (commit ae8955c, from ``signoff run signoff/core.toml``'s
extracted netlist) the pin lines carry 0.16 fF to 1.06 fF to each output, and xp and xn are within
9.97 % of each other, close to the budget's 10 %. The glitch bench has not been run on this layout.
