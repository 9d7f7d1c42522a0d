Bias lines off target from their reference devices' drains
===========================================================

The revised bias derives every tail gate from a reference device of the tail's own current density. A first draft of it met the segment tails but missed the output tail and the keepers by up to 12 %. Seen in scratch operating-point runs of the whole amplifier at code 15 (schematic):

.. list-table::
   :header-rows: 1

   * - Tail
     - slow_cold, input CM 0.8 V
     - fast_hot, input CM 1.0 V
   * - output tail (target 1 mA)
     - -11.6 %
     - +8.2 %
   * - keepers (target 150 uA)
     - -7.0 %
     - +9.8 %
   * - segment tails (target 250 uA)
     - -4.3 %
     - +0.6 %

Cause
-----

Three errors added up.

- The vbo and vbk references were diodes, so their drains sat at their own VGS (0.58 V to 0.79 V). The output tail's drain sits at 0.22 V to 0.40 V and the keepers' at 0.39 V to 0.74 V. At L = 0.5 um and 4.2 uA/um the vbo device moves about 2.4 % for 0.1 V of drain voltage.
- The distribution mirror was an uncascoded pfet_01v8_lvt mirror. Its outputs sit 0.3 V to 1.1 V from the diode's source-drain voltage, and at L = 1 um it moves about 10 % per volt.
- The common-gate replica that holds the reference device's drain drew its current from a pfet mirror output into the reference node. That output lost 17 % at slow_cold, which took 3 % off every segment tail.

A cascoded version of the pfet_01v8_lvt mirror did not mend the second point. At fast_hot the diode's VSG is only 0.48 V against a VDSAT of about 0.3 V for both main and cascode devices, so the diode-side cascode fell into triode and the outputs still ran 3 % to 6 % high.

Fix
---

- Each reference device now has its drain held at the voltage of the devices it feeds. iref flows through an input-device slice (xm5, gate at the sensed input common mode) into xm1, so xm1's drain sits at the segment tail node, and no mirrored current enters the reference. vbo comes from one output-pair finger gated by vcmref over the vbo device (xm24, xm10), and vbk from a keeper-cascode slice gated by vcas over one keeper finger (xm27, xm15). A resistor of 96 kohm to 188 kohm lifts each common-gate drain about 0.2 V to 0.3 V above the gate line it drives, so the slice stays saturated.
- The distribution mirror is a cascoded pfet_01v8 mirror. Its VSG of 0.97 V to 1.21 V leaves room for main and cascode devices, and vbp still sits 0.12 V above what xm3 needs at slow_cold.

The headroom bench (``signoff sim signoff/thovra.toml headroom --corner CORNER --at vcm=0.8,1.0`` at the four corners, schematic) and scratch runs at an input common mode of 0.9 V now give these largest errors:

.. list-table::
   :header-rows: 1

   * - Tail
     - Largest error
   * - segment tails
     - +1.1 %
   * - keepers
     - +1.5 %
   * - output tail
     - +2.0 %
   * - CMFB tail
     - +10.6 % (fast_hot, input CM 0.8 V), see failure_cmfb_tail_drain.rst
