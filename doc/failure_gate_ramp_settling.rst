Cascode gate ramps that settled too slowly
==========================================

The cascode-gate driver turns each segment on or off by moving its on and off gates (gon, goff) between vcas and a level about 0.5 V below it, slowly enough for the common-mode loop to follow. The first forms of the driver moved the gates as RC ramps. They cut the glitch, but the gain had not settled when the function bench reads it, 190 ns after the pin edge.

Seen in scratch copies of the function and glitch decks with the driver under test (build/helper_driver/scratch, not kept), schematic, typical unless a corner is named:

- A pair of small nfets on a tail from vbn, with 250 kohm res_high_po loads to vcas and a MIM capacitor on each gate (time constant 150 ns), left the gain at code 1 0.12 dB low 210 ns to 310 ns after the step. The function post script failed the run because the gain still moved at code 1.
- A resistor in series with each capacitor made the start of the ramp a jump, but did not shorten its end.
- Kick capacitors from the pin edges onto the gates skipped the start of the ramp, but stepped the on gates of the segments turning off faster than their input drains could follow. The core common mode spiked by 19 mV (typical) and 49 mV (fast_hot) within 1 ns of each edge.

Cause
-----

The gain depends on the on level as well as on the split between the cascodes. The on level sets the input drains, and an on gate 10 mV below vcas lowers the gain by 0.012 dB (an offset source in the on-gate path of the old driver, scratch function deck, typical). An RC ramp approaches vcas exponentially, so its last 10 mV take longer than the part of the ramp that moves the current.

Symmetric ramps also dip the input drains while both gates sit half-way, by 330 mV at slow_cold. The tails' drains follow, and with the first-cut 20 kohm vbn filter the charge coupled onto vbn left a gain error of 0.02 dB at typical that decayed with the filter's time constant of about 0.26 us.

Fix
---

The gates are now driven by currents, not resistors:

- The falling gate is discharged by a 1.17 uA sink from vbn until a diode-connected clamp from vcas takes the current, 0.50 V (fast_hot) to 0.72 V (slow_cold) below vcas.
- The rising gate is charged from vcas through a switch and a pfet limiter biased from its own diode. The limiter enters triode within about 0.1 V of vcas, which lands the gate on vcas within a few nanoseconds.
- The limiter carries three times the bias current, so the rising gate leads the falling one. Both gates stay near vcas while the current commutates, which keeps the input drains up.
- The ramp capacitors are returned to vcas. The driver then draws 2.45 uA (slow_cold) to 2.56 uA (fast_hot) from vcas, and at most 0.3 uA more during a ramp.

With these, the gains that the function bench reads (``signoff sim signoff/thovra.toml function``, schematic, all four corners) are within 0.005 dB of those with the old driver, run from the same deck in a scratch copy. A 400 ns dwell gives the same gains as a 1 us dwell within 0.001 dB (scratch function deck, schematic, all four corners).
