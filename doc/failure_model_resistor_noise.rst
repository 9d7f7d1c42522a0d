Model: resistor noise read from one element
===========================================

The first model bench put the model 0.21 dB to 0.28 dB below the transistors' full-gain
noise at the four corners (1.444 nV/rtHz against 1.480 nV/rtHz at typical), with the load
sources' term at 0.32 nV/rtHz.

Cause
-----

The kit's res_high_po is a subcircuit with two noisy elements, rbody and rhead, and
ngspice reports each of them. The reader of the block decks kept only the last element of
each resistor, so the degeneration resistors under the pfet sources lost their body's
noise. A whole-circuit .noise of the schematic, with each device's contribution, showed the
load's share at 0.61 nV/rtHz against the model's 0.51 nV/rtHz.

Fix
---

model/blocks.py sums the elements inside each of the kit's devices. The load sources' term
became 0.46 nV/rtHz and the model came within 0.03 dB of the transistors at every corner
(doc/model.rst). tests/test_model.py holds a resistor with two elements.
