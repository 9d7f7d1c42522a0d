Keeper source and pfet driver well in the tracking-load core
============================================================

The first drawing of the tracking-load core failed LVS in ``signoff extract signoff/core.toml
core`` with 320 nets against 321. xp and xn each carried two extra nfet terminals, xgm/kp and
xgm/kn were missing, and a well net held the bodies of 30 pfet_01v8 and 45 pfet_01v8_lvt that
the schematic puts on vdd.

Cause
-----

- The keeper cascode (2/0.15, one finger) has its two diffusion strips 0.6 um apart. The stack
  that takes its drain to the output bus and the m3 link that takes its source up to the sink
  sat on the two strips, and their m3 pads touched, so kp was shorted to xp.
- The pfet gates' driver ties its n-well to its own vdd track (vddz), a copy of vdd that runs the
  length of the row. The copy rose at the row ends on a riser of its own, which met no other vdd
  metal. The 30 and 45 bodies are the driver's switches and its limiters with their bias diode.

Fix
---

The keeper's kp strap runs 0.8 um past its source strip, and the link rises there. The vdd copies
of the rows (vddz and the units' vddu) end on the vdd riser at both row ends with a via3 instead
of rising on their own. LVS then matched.
