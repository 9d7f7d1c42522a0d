Wide met4 spacing at the load's vdd track
=========================================

``signoff run signoff/core.toml`` failed DRC in both decks (KLayout m4.5ab, Magic met4.5b) at three
places along the load's vdd track when it was first widened to 5.8 um.

Cause
-----

Met4 wider than 3 um needs 0.4 um to other met4. The track sat 0.35 um from the degeneration
ring's track below it and from the vgp track above it.

Fix
---

The track is 5.6 um, 0.45 um from both. ``signoff run signoff/core.toml --only drc,lvs`` then
passed.
