vcas pass device short of headroom at slow_hot
==============================================

vcas is regulated by a loop that holds the input pair's drain-source voltage at a set value, and a pfet pass device (xm20) supplies the line. Early sizings fell short in two ways. The pass device kept only 7 mV of VDS - VDSAT at slow_hot with an input common mode of 1.0 V, and a 45 uA load on vcas, the most the cascode-gate drivers may draw, moved vcas by 6 mV to 8 mV. Seen in scratch runs of the headroom bench's device judgement and of the operating point (schematic).

Cause
-----

The set voltage is the drop of a replica current across xr11. res_high_po is 14 % high at slow_hot, so the drop is largest where vdd is lowest and the input common mode highest, and vcas reached 1.58 V from a 1.71 V supply. The load regulation came from xm18, the current source of the loop's high-impedance node. Its source-drain voltage moves with the pass gate, and at L = 0.5 um its current, and with it the replica current, followed the load.

Fix
---

- The pass device is 80/0.5 um (VDSAT about 0.09 V), and the set voltage is 0.22 V at typical, which still leaves the input pair 170 mV or more of VDS - VDSAT by the headroom bench's measure.
- xm18 is 30/1 um at 10 uA.

The pass device now keeps 78 mV at slow_hot with an input common mode of 1.0 V (``signoff sim signoff/thovra.toml headroom --corner slow_hot --at vcm=1.0``, schematic), and a 45 uA load moves vcas by 1.4 mV to 2.4 mV over the corners at that common mode (scratch operating-point runs, schematic).
