Common-mode loop margin when the trim sources starve
====================================================

The trim sources carry the keepers' 25 uA a side plus the difference between the tails and the load units. The units were first set to half a tail each. At fast_hot the units then ran about 1 % over half a tail, so at full gain the trim sources carried only a few microamperes, their transconductance fell, and the loop's phase margin fell with the code to 54.8 deg at code 15 against 55 deg (cmloop bench, schematic, build/run/c2_cmloop).

Fix
---

The replica branch that sets vgl now carries 60 uA instead of 62.5 uA (bias xm68 and xm69 at 58 um instead of 60 um), so each unit carries about 3 % less than half a tail and the trim sources conduct at every corner and code. The lowest margin over codes 1 to 15 became 67.6 deg at fast_hot and the mute margin 65.3 deg (build/run/c3_cmloop). At slow_cold the trim sources then carry about 200 uA a side at full gain and vgp falls to 0.29 V, which leaves the tap 13 mV under vcmref.
