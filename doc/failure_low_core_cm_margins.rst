Saturation margins under the lower core common mode
===================================================

Moving the core common mode from 3/5 to 8/15 of vdd gives the pfet stack its headroom, but it lowers every node that hangs from xp, xn and the centre tap. The headroom bench (``signoff sim signoff/thovra.toml headroom --corner slow_cold,slow_hot,fast_hot --schematic``, build/run/headroom2 and build/run/f_headroom) found two devices short of the 50 mV that signal_headroom asks.

- The output tail (output_stage xm3) kept 6 mV at slow_hot and 22 mV at slow_cold, because the output pair's gates sit 0.11 V lower than before.
- The CMFB tail (cmfb xm3) kept 7 mV at slow_hot and 34 mV at slow_cold, and ran 6.4 % under its 12.5 uA at slow_hot, so tail_currents failed too. Its drain sits one CMFB-pair VGS under the tap.

Fix
---

- The output pair is 48/0.3 um instead of 32/0.3 um, which lowers its VGS by about 50 mV at slow_hot (one-device run at 0.5 mA). The output tail and its bias replica are unchanged.
- The CMFB input pair is 16/0.5 um instead of 4/0.5 um, near weak inversion, which raises the tail's drain by a similar amount.

After both changes (build/run/g_headroom, schematic) the output tail keeps 47.8 mV at slow_cold and 36.5 mV at slow_hot, and the CMFB tail more. The locked headroom row gives 47.8 mV at slow_cold, and tail_currents 1.7 % to 4.9 %, the largest being the output tail at slow_hot.

Output tail and its replica
---------------------------

The output-stage bias replica (bias xm10) then kept 39.5 mV at slow_cold and 20.7 mV at
slow_hot, and 5 mV at iref 60 uA, slow_hot. Two changes mend it:

- The output tail is 480/0.5 um (40 fingers) and xm10 23/0.5 um, the same ratio at half the
  current density, so their VDSAT falls from 150 mV to 123 mV at slow_hot.
- The replica cascode xm24 is two 4 um fingers, near the density of the 48/0.3 um output
  pair's fingers, so xm10's drain no longer sits below the output tail's node.

After both (``signoff sim signoff/thovra.toml headroom --corner C --schematic``, build/run/hr_*4),
signal_headroom gives 109 mV typical, 73.7 mV slow_cold, 71.0 mV slow_hot and 77.4 mV
fast_hot, and tail_currents 0.8 % to 3.5 %. At iref 60 uA the worst devices are then the CMFB
tail (cmfb xm3, 39.0 mV at slow_hot) and a load unit (segment xm8 at code 1, 37.9 mV at
fast_hot), whose currents rise with iref; that miss stays in signoff/pending under
signal_headroom_iref.
