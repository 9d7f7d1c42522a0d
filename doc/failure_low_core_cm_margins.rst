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

Not fixed
---------

signal_headroom is still missed by the output-stage bias replica (bias xm10), which keeps 39.5 mV at slow_cold and 20.7 mV at slow_hot. Its cascode xm24 takes vcmref at its gate and is a single 4 um finger of the output pair's old density, so it sits one VGS under 8/15 of vdd. A wider xm24, to the 48/0.3 um pair's density, would raise that drain by about 50 mV. It belongs to the output-stage bias section of the bias block, which this revision did not change.
