Crossings of the specification's ranges
=======================================

The four sign-off corners put slow devices with high passives at the low supply and fast
devices with low passives at the high supply. We also ran every block's shortest bench at
six crossings that the specification's ranges allow, outside CI, with ``make crossings``
(``signoff sim signoff/crossings/thovra.toml BENCH --corner ... --schematic --samples 0``).
The crossing corners are defined in signoff/crossings/thovra.toml, which includes the
sign-off configuration, so every project row and its ``at`` values apply there too.

=======================  =======  ======  =====  ===========
Crossing                 Process  Supply  Temp   Passives
=======================  =======  ======  =====  ===========
slow_cold_high           ss       1.89 V  -40 C  high
fast_hot_low             ff       1.71 V  85 C   low
fast_cold                ff       1.89 V  -40 C  low
slow_hot_passives_low    ss       1.71 V  85 C   low
slow_cold_passives_low   ss       1.71 V  -40 C  low
fast_hot_passives_high   ff       1.89 V  85 C   high
=======================  =======  ======  =====  ===========

Every figure below comes from the schematic (the core with its devices, no extracted
wiring), from the final run of ``make crossings``. The blocks are the ones in the README's
results table.

Results
-------

=======================  ==========  ========  =======  ========  =========  ======  ========  ========  ========  =======
Crossing                 noise       full      range    lowest    step law   CM PM   signal    tails     start-up  least
                         nV/rtHz     gain dB   dB       BW MHz    error dB   mute    margin    error %   us        step dB
=======================  ==========  ========  =======  ========  =========  ======  ========  ========  ========  =======
slow_cold_high           1.12        25.08     23.43    553       0.093      71.0    80.2      2.35      0.904     0.589
fast_hot_low             1.88        17.12     23.39    623       0.130      66.0    96.5      1.60      0.659     0.589
fast_cold                1.17        20.84     23.43    633       0.089      65.6    121.7     0.69      0.757     0.590
slow_hot_passives_low    1.93        16.48     23.41    610       0.114      66.4    79.2      2.35      0.793     0.589
slow_cold_passives_low   1.21        20.14     23.43    616       0.096      66.8    79.0      1.80      0.883     0.589
fast_hot_passives_high   1.72        22.01     23.39    549       0.129      70.3    156.7     0.98      0.654     0.588
=======================  ==========  ========  =======  ========  =========  ======  ========  ========  ========  =======

The signal margin and the tail error are the worst over input common modes of 0.8 V, 0.9 V
and 1.0 V. The full gain stays above 16 dB at both ends of the input common-mode range in
every crossing. The CM loop margin over codes 1 to 15 is at least 72.1 deg, and the output
common mode moves at most 10.3 mV over the sixteen codes.

What failed, and the fix
------------------------

The first crossing run (schematic, before the keeper cascodes were widened) missed one
row. At slow_cold_passives_low with an input common mode of 0.8 V, the keeper reference
device (bias xm15) kept only 47.9 mV of VDS - VDSAT, against the 50 mV of the
signal_headroom row. Its drain sits a keeper-cascode VGS below vcas, and the keepers' own
VDSAT of about 210 mV in strong inversion leaves little room at low input common mode. The
keeper cascodes went from 6/0.15 um to 12/0.15 um (and the reference's cascode slice from
1.5 to 3 um), which lowers their VGS, and the same case then gave 78.95 mV.

This case needs low passives with slow devices, which no ``at`` value can reach, so it is
kept here rather than as a row. The sign-off corners' own slow_cold figure (80.1 mV at
0.8 V) did not move with the change, because its worst device is elsewhere.

Not run at the crossings: the glitch bench (its rows are open at the sign-off corners, see
signoff/pending), the power bench (set at typical by the specification) and mismatch
samples.
