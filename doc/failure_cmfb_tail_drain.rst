CMFB tail off target at low input common mode
=============================================

The CMFB tail (cmfb xm3, 12/0.5 um from vbn) runs 7 % to 11 % above its 12.5 uA when the input common mode is 0.8 V. Seen in ``signoff sim signoff/thovra.toml headroom --corner CORNER --at vcm=0.8,1.0`` at the four corners (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Input CM 0.8 V
     - Input CM 1.0 V
   * - typical
     - +10.1 %
     - +3.1 %
   * - slow_cold
     - +10.1 %
     - +1.2 %
   * - slow_hot
     - +7.4 %
     - +1.1 %
   * - fast_hot
     - +10.6 %
     - +4.6 %

Every other tail stays within 2.0 % in the same runs, so this alone fails the tail_currents row.

Cause
-----

vbn is set so that a tail-density device carries its share of iref with its drain at the segment tail node, which follows the input common mode (0.14 V to 0.43 V over the corners and the range). The CMFB tail's drain sits at vcmref less the CMFB pair's VGS, 0.33 V to 0.54 V, whatever the input does. At an input common mode of 0.8 V the two drains differ by about 0.2 V to 0.29 V, and a 0.5 um device near weak inversion moves about 35 % per volt.

Fix
---

The CMFB tail moved to the keepers' gate line vbk, whose devices are 2 um long, so the
drain voltage moves its current by only a few tenths of a percent per 100 mV. A first try
used one 2.08/2 um device against the 6/2 um reference finger. It read within 1 % at
fast_hot but 11.5 % low at slow_cold, because the kit bins its models by finger width
and the two widths fall in different bins. The reference (bias xm15), the keepers and
the CMFB tail now all use 2 um fingers, and the CMFB tail is exactly one of them.

``signoff sim signoff/thovra.toml headroom --corner fast_hot`` and ``--corner slow_cold``
(schematic, input common modes 0.8 V, 0.9 V and 1.0 V) then gave a largest tail error of
1.13 % at fast_hot and 1.89 % at slow_cold.
