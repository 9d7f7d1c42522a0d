Bias start-up stuck at zero
===========================

Seen in the power bench at typical (``signoff sim signoff/thovra.toml power --corner typical``, schematic): after the supply ramp the amplifier drew 0.13 mA instead of 4.9 mA. vcas sat at 0.14 V and vbp at vdd.

Cause
-----

The distribution mirror feeds the pfet diode (vbp) through the cascode xm3, whose gate is vcas, and vcas is fed from the same pfet diode. With vcas at zero the loop has a second stable state with no current. The first cut relied on a trickle pfet (0.42/20) into vcas, which gives well under 1 uA against 10 pF of decoupling and the cascode-gate inverters, so vcas never rose in a 4 us transient. In a longer transient vcas crept up at about 0.05 V/us and the bias came up only after about 10 us at typical and 19 us at slow_cold. Meanwhile the common-mode loop ran a relaxation oscillation, with the xp and xn common mode swinging between 0.43 V and 1.57 V. The operating-point runs had hidden all of this, because gmin stepping found the biased state.

Fix
---

A start-up branch in the bias block: a weak always-on pfet (xm11) pulls node st high while vcas is low, and xm12 then pulls vbp down so that the pfet mirror charges vcas. Once vcas passes about 0.6 V, xm13 pulls st to ground and xm12 turns off. The static cost is the trickle of xm11, well under 1 uA. The amplifier now reaches its operating point within the 1 us supply ramp at typical, slow_cold and fast_hot (scratch transients, schematic), and the function bench starts every corner from a supply ramp.

The revised bias block no longer has this loop or this branch. Its reference is fed by iref alone, and a clamp from iref to the reference gate carries the reference current while the tail gates charge (doc/failure_bias_forced_restart.rst).
