Bias devices out of saturation at the ends of the iref range
============================================================

The datasheet now gives iref as 40 uA to 60 uA, and the signal_headroom_iref row judges the saturation figure of signal_headroom at both ends. On commit 28b24b1 the headroom bench at slow_hot and 60 uA (``signoff sim signoff/thovra.toml headroom --corner slow_hot --at iref=60e-6 -j 2 --out build/run/hr_base_sh60``, extracted core) gave -96.9 mV at an input common mode of 0.8 V, -68.8 mV at 0.9 V and -48.1 mV at 1.0 V, each set by the keeper-bias pfet cascode (bias xm22).

Cause
-----

Two level shifts in the bias block are IR drops on res_high_po, and both grow with iref and with the resistor corner.

- xr12 put vbc about 0.3 V below a pfet diode at the cascodes' density. At slow_hot and 60 uA the drop was 0.44 V, so vbc fell to 0.27 V and the pfet mirror's cascodes were left only the upper part of the stack.
- xr13 lifted k about 0.3 V above vbk for the keeper-cascode slice xm27. At slow_hot and 60 uA it was 0.42 V, which put k at 1.26 V, above what xm22 could reach from its source at p14.

At fast_hot and 40 uA both drops are at their smallest, so a shorter xr13 alone leaves xm27 short there. With k placed by an IR drop above vbk, the saturation margins of xm22 and xm27 trade against each other across the corners, and only the pfet side of the stack could be made to track better.

The vcas pass device (bias xm20) was the next to go, because vcas rises with iref and sits within 0.2 V of vdd at slow_hot, 60 uA and 1.0 V.

Attempts
--------

Scratch operating points of the whole circuit with the headroom bench's own functions on the extracted core netlist of the sign-off, at three of the sixteen codes (0, 8 or 9, 15) unless stated. The figures are VDS - VDSAT. sh60 is slow_hot at 60 uA, fh40 is fast_hot at 40 uA, and the voltage is the input common mode.

1. xr13 from 180 um to 90 um: xm22 122 mV (sh60, 0.8 V), but xm20 16.3 mV (sh60, 1.0 V).
2. Also xm20 from 80 um to 160 um: xm20 60.4 mV (sh60, 1.0 V). The grid of all four corners, three iref values and three input common modes at seven codes gave xm27 4.8 mV at fh40, 1.0 V, and 31.4 mV at fast_hot, 50 uA, 1.0 V.
3. xr13 at 130 um: xm22 24.3 mV (sh60, 0.8 V), xm27 51.5 mV (fh40, 1.0 V).
4. xm13 from 20 um to 5 um and xr12 from 15 um to 9 um, so that more of the vbc shift is overdrive, with xr13 at 140 um: xm22 11.0 mV (sh60, 0.8 V), xm14 104 mV and xm27 61.8 mV (fh40, 1.0 V).
5. xr12 at 8 um and xr13 at 135 um: xm22 43.2 mV, xm14 91.7 mV, xm27 56.6 mV.
6. xm13 at 3 um and xr12 at 6 um: xm22 22.8 mV, xm14 117 mV, xm27 55.3 mV.
7. xr12 at 4 um (kept): xm22 64.2 mV (sh60, 0.8 V), xm20 63.9 mV (sh60, 1.0 V), xm14 92.6 mV and xm27 56.5 mV (fh40, 1.0 V).

The sign-off runs of the kept design are in the note "Bias start-up with a late input common mode, and the iref range".

Not fixed
---------

The CMFB amplifier's output sink (cmfb xm9) drives vgp, which falls as the load sources carry 20 % more current at 60 uA. In the grid of attempt 2 it had 29.3 mV to 36.4 mV at slow_cold and 60 uA, and no bias device moves it. It sets the signal_headroom_iref figure, which stands in signoff/pending.
