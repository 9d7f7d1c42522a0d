Bias runaway with the input common mode missing
===============================================

With both inputs at 0 V behind their 50 ohm sources, the bias block ran away, and the supply current surged when the common mode arrived. The design review of the drawn core (finding D6) gave, in scratch runs at fast_hot on the extracted core, 1.29 mA drawn by the dead amplifier and a 28.5 mA peak when the common mode arrived, with vcas at 1.87 V on a 1.89 V supply.

Cause
-----

The start-up clamp (bias xm11) returned iref into vbr. With the input common mode missing, the reference's held-drain device xm5 is off, so the whole of iref went into vbr, where only xm6 (2/0.5 um, sized for the 2 uA of the level shift) could sink it. vbn rose about 0.31 V, and every device on vbn ran far above its density.

Fix
---

The clamp now returns into xm1's drain (nr). While xm5 is off, xm1 still carries iref with its gate on vbr, so vbn stays near its operating value and nothing downstream runs away. In operation xm11 stays off as before.

The start-up bench has a case for this (inputs at 0 V until 1 us after a 10 ns supply ramp, then a 1 ns common-mode edge), and prints the largest supply current of all its cases as peak_ma. On the extracted core (``signoff sim signoff/thovra.toml startup --corner slow_cold,fast_hot -j 2 --out build/run/startup_a``) the dead amplifier draws 0.21 mA at fast_hot, and the peak when the common mode arrives is 9.82 mA at fast_hot and 6.61 mA at slow_cold, against the 11 mA of the startup_peak_current row. The figures at every corner are in the note "Bias start-up with a late input common mode, and the iref range".
