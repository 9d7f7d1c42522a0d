Driver ramp slope moving over the corners
=========================================

The slope of the cascode-gate ramps is the driver's sink current over its ramp capacitance. With 1/0.5 um nfet_01v8_lvt sinks on vbn, the falling gate moved at 2.0 mV/ns at slow_cold and 4.3 mV/ns at fast_hot (scratch glitch deck, schematic), so a ramp slow enough at fast_hot did not finish in time at slow_cold.

Cause
-----

vbn is the gate voltage of the bias diode, whose 12 um fingers run near weak inversion. A 1 um finger at the same gate voltage carries a different current, because its threshold differs from that of a wide finger and weak-inversion current follows the threshold exponentially. One-device operating points at each corner's vbn of the first-cut bias block gave:

=================  =========  =========  ========  ========
sink (W/L, um)     slow_cold  typical    slow_hot  fast_hot
=================  =========  =========  ========  ========
1/0.5              0.56 uA    0.76 uA    0.73 uA   0.90 uA
2/0.5              1.57 uA    1.71 uA    1.64 uA   1.76 uA
1.5/1              1.17 uA    1.19 uA    1.16 uA   1.17 uA
=================  =========  =========  ========  ========

Fix
---

Both the sink and the limiter's bias sink are 1.5/1 um. They hold 1.16 uA to 1.19 uA at every corner. The falling gate still moves at 3.4 mV/ns (slow_hot) to 4.7 mV/ns (fast_hot) with the revised bias block, a spread that was not traced further.
