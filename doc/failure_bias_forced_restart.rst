Slow restart of the bias from a forced zero-current state
=========================================================

The start-up bench (benches/startup.sp) also releases the bias from a state that bench switches force: every nfet bias line and vcas at ground, vbp and the vcas pass gate at vdd, iref shorted to ground. With the first draft of the revised bias, the lines took 0.92 us after the release to settle within 1 %, against the 1 us row, at slow_cold. Seen in scratch runs of the start-up deck on that draft (schematic).

Cause
-----

Three delays followed one another after the release.

- The pfet cascode gate line vbc came from 5 uA and followed the supply slowly. Meanwhile the diode-side cascode was off, so xm2 pulled vbp to ground. Every pfet main device turned fully on, and xm18 held the pass device's gate at vdd until vbc arrived, 0.3 us after the release.
- iref could reach vbr only through the 96 kohm level shift and its 1 pF bypass capacitor. The pin rose to 2.7 V, and its return with a time constant of about 0.2 us kept vbn 1.5 % off.
- vcas then slewed at about 8 V/us through the 2 pF Miller capacitor, overshot by 0.1 V, and had only the 16 uA of its replica branch to pull it back.

Fix
---

- vbc is set from 20 uA (xm13, xr12, xm21), so vbp no longer collapses.
- The clamp xm11 carries iref into vbr while the tail gates charge, and the reference has no bypass capacitor. Without it the loop keeps 95 deg of phase margin or more, with unity gain between 68 MHz and 100 MHz (scratch loop-gain runs, schematic).
- A 20 uA sink (xm30) holds the pass device's gm up and pulls vcas back after an overshoot. The Miller capacitor is 1.25 pF with 8.3 kohm in series, which keeps 66 deg or more over the corners.

The start-up bench through signoff (``signoff sim signoff/thovra.toml startup --corner CORNER``, schematic) now gives settle_us of 0.58 at typical, 0.70 at slow_cold, 0.66 at slow_hot and 0.48 at fast_hot. The forced case is the slowest at every corner, and vcas the last line to settle.
