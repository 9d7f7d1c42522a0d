Load drops on the segments' columns in the two-row core
=======================================================

The first two-row drawing failed LVS in ``signoff extract signoff/core.toml core`` twice: first
with vcas shorted to vdd and xp shorted to xn, and after the first fix with xp still shorted to xn.

Cause
-----

The load's met3 drops reach down into the bottom row. With the spine at the centre the segment
edges moved, so the vdd drop and the keepers' vcas column landed on the same segment edge at the
same side, 2.5 um inside it. One source drain drop of the xp half then fell on the x of a
segment's xn drain stub, and the two via3s put xp and xn on one column.

Fix
---

The vdd drop takes the far side of its segment edge. The load's drain, Miller and keeper drops are
moved clear of every output stub of the row below, which layout/core.py collects from the
segment cells. LVS then matched with 344 devices and 15 ports.
