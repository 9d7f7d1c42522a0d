Degeneration resistors under the minimum poly length
====================================================

With the load sources' degeneration drawn as res_high_po units of 5.73 um by 0.5 um,
Magic's full rules reported "P+ poly.1a" on each unit in ``signoff run
signoff/core.toml``, while the KLayout deck passed.

Cause
-----

Magic's sky130A rules measure the high-po body as the drawn length less 0.08 um at each
contact end, so a 0.5 um unit has a 0.34 um body against the 0.35 um minimum. The kit's
own generated cell at that length fails the same way.

Fix
---

The units are 0.51 um long in the schematic and the layout, about 0.5 % more resistance.
Both DRC decks then passed with no violation.
