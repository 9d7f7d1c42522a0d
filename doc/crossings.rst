Crossings of the specification's ranges
=======================================

The four sign-off corners put slow devices with high passives at the low supply and fast
devices with low passives at the high supply. We also ran every block's shortest bench at
six crossings that the specification's ranges allow, outside CI, with ``make crossings``
(``signoff sim signoff/crossings/thovra.toml BENCH --corner ... --samples 0``).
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

Every figure below comes from the extracted core of the tracking-load revision (the
merged-finger netlist of the drawing at commit b8c856b), with the bias, CMFB amplifier and
output stage on their schematics. ``make crossings`` ran up to the headroom bench, where a
missed row stopped it, and the startup, function and glitch benches were then run with the
same command line (folders build/crossings/BENCH). The target now runs every bench and fails
at the end.

Results
-------

=======================  =====  ======  =====  =====  ======  =====  ======  =====  =====  ======  ======  ======
Crossing                 noise  full    range  BW     step    CM PM  signal  tails  start  least   glitch  glitch
                         nV/    gain    dB     MHz    law dB  mute   margin  err %  up us  step dB  cm mV   diff mV
                         rtHz   dB                                   mV
=======================  =====  ======  =====  =====  ======  =====  ======  =====  =====  ======  ======  ======
slow_cold_high           1.11   25.58   23.47  449    0.051   66.5   80.4    1.47   0.838  0.591   457     4.22
fast_hot_low             1.87   17.64   23.43  461    0.092   57.8   51.1    2.05   0.565  0.592   298     1.78
fast_cold                1.17   21.33   23.47  483    0.051   60.4   95.6    0.82   0.658  0.593   357     3.24
slow_hot_passives_low    1.93   17.07   23.46  454    0.066   57.4   69.5    3.10   0.658  0.594   346     1.51
slow_cold_passives_low   1.20   20.64   23.46  467    0.062   60.5   74.4    2.73   0.716  0.592   487     2.51
fast_hot_passives_high   1.71   22.51   23.43  436    0.091   63.6   51.2    1.15   0.661  0.591   281     3.33
=======================  =====  ======  =====  =====  ======  =====  ======  =====  =====  ======  ======  ======

The signal margin and the tail error are the worst over input common modes of 0.8 V, 0.9 V
and 1.0 V at iref 50 uA. The full gain stays above 17 dB at both ends of the input
common-mode range in every crossing, the CM loop margin over codes 1 to 15 is at least
62.0 deg, the output common mode moves at most 4.6 mV over the sixteen codes, and the
start-up peak current is at most 10.15 mA (fast_hot_passives_high).

What failed
-----------

Every row that the sign-off corners meet is met at the crossings too. The rows that are open
at the sign-off corners (signoff/pending) are missed here as well:

- The code-step glitch, 281 mV to 487 mV of common mode, and 1.51 mV to 4.22 mV of
  differential glitch, which misses 3 mV at slow_cold_high, fast_cold and
  fast_hot_passives_high.
- The saturation margin at the ends of the iref range. At 60 uA a load unit (segment xm9 of
  xs1, at code 1) keeps 6.25 mV at fast_hot_passives_high and 16.2 mV at fast_hot_low, and
  36.98 mV at slow_hot_passives_low. Fast devices at 85 C with a 60 uA reference are the worst
  case of the units' drain voltage, because the unit current rises with iref while vgl's
  replica holds the same stack. Those crossings are kept in this record rather than as rows,
  because no ``at`` value reaches the process and passive corners.

Earlier record
--------------

The first revision's crossing run (schematic) missed one row: at slow_cold_passives_low with an
input common mode of 0.8 V the keeper reference device (bias xm15) kept 47.9 mV. The keeper
cascodes went from 6/0.15 um to 12/0.15 um, which mended it (78.95 mV).

Not run at the crossings: the step_gain bench, the power bench (set at typical by the
specification), the model bench and mismatch samples.
