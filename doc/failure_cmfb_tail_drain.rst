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

Not made yet. The error belongs to the CMFB amplifier, and it cannot be removed on the shared vbn line without moving the fifteen segment tails by as much. A CMFB tail whose drain is held at the segment tail node's voltage would remove it.
