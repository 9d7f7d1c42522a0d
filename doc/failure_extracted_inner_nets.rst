Inner nets unnamed in the extracted core
========================================

Once the core was drawn, the headroom bench failed at every corner with ``net
xdut.xcore.xgm.xs2.dp not found in the operating point``
(``signoff sim signoff/thovra.toml headroom --corner typical``, extracted core).

Cause
-----

The extracted netlist takes its inner net names from the LVS match. The fifteen segments
are identical, so the match cannot tell them apart, and only the first segment's inner
nets (xgm_xs1_tail, xgm_xs1_dp and so on) came out named. The others were named by their
position (net_984_135_15_575), and the bench reads every device's terminals by schematic
net name.

Fix
---

layout/core.py puts a text label (no pin shape) on each segment's tail, dp, dn, gon,
goff and the driver's sn and pb nets, named after the segment's schematic instance
(xgm/xs9/dp). The instances are numbered by gain pin and then from left to right along the
row. ``signoff extract signoff/core.toml core`` then named the inner nets of all fifteen
segments, LVS still matched, and the headroom bench ran on the extracted core at every
corner. The planted layout fault's LVS report now names the segment it crosses.
