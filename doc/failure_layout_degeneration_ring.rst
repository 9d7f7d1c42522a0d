Degeneration via array on the resistor's guard ring
===================================================

With six or seven vias a degeneration resistor, ``signoff extract signoff/core.toml core`` reported
that vss also held the load sources' source terminals and one resistor end (xload/sp and xload/sn
unmatched).

Cause
-----

The outer met3 drops from the source strap to each resistor's lower terminal crossed the guard
ring's line, where the ring's via stack 1 um inside the cell's edge put its met3 pad on the drop.

Fix
---

The ring's stacks moved to 0.5 um inside the edge, and the drops span 4 um (six vias at 0.8 um)
instead of 4.8 um, which leaves 0.58 um between them. LVS then matched.
