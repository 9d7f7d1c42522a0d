Bias start-up with a late input common mode, and the iref range
===============================================================

The bias block builds every tail, keeper and cascode line from iref and from the sensed input common mode. Two conditions outside the nominal one are now judged: an input common mode that arrives after the supply, and iref anywhere from 40 uA to 60 uA.

Changes to the bias block
-------------------------

- The start-up clamp xm11 returns into xm1's drain (nr) rather than into vbr, so a missing input common mode no longer drives vbn up (note "Bias runaway with the input common mode missing").
- The pfet cascode bias takes most of its shift from the overdrive of a narrower diode (xm13, 3/0.5 um) and under 0.1 V from xr12 (4 um), in place of 0.3 V across 15 um.
- xr13, which lifts k above vbk for the keeper-cascode slice, is 135 um long (180 um before).
- The vcas pass device xm20 is 160/0.5 um (80/0.5 um before).

The last three come from the iref range (note "Bias devices out of saturation at the ends of the iref range"). The port list is unchanged.

Testbenches
-----------

The start-up bench has a fifth case. Both inputs sit at 0 V behind their 50 ohm sources until 1 us after a 10 ns supply ramp, and then the common mode arrives with a 1 ns edge. Its settling is counted from the moment the common mode reaches its final value, and its bias lines must end at the same values as after the 100 us ramp. The bench also records the current of the vdd source in every case and prints the largest as peak_ma. The limiting-amplifier copy has its own supply and is not counted. The iref source hangs from vdd, so its 50 uA is counted.

The headroom bench takes iref from the row's parameter (``at = {iref = [...]}``), and the tail current targets scale with it, so tail_error_pct stays the error against the mirror ratio.

The new rows are startup_peak_current (at most 11 mA) and signal_headroom_iref (at least 50 mV at 40 uA and 60 uA, input common mode 0.8 V to 1.0 V). The startup row also covers the late case.

Start-up
--------

Start-up bench on the extracted core, schematic bias, CMFB amplifier and output stage: ``signoff sim signoff/thovra.toml startup --corner slow_cold,fast_hot -j 2 --out build/run/startup_a`` and the same with ``--corner typical,slow_hot --out build/run/startup_b``.

=========  =========  ==================  ==============  ========  ==================
corner     settle_us  slowest case        late case (us)  peak_ma   highest case
=========  =========  ==================  ==============  ========  ==================
typical    0.852      forced              0.647           6.76      late common mode
slow_cold  1.070      forced              0.792           6.61      late common mode
slow_hot   0.913      forced              0.700           6.46      late common mode
fast_hot   0.663      10 ns ramp          0.490           9.82      late common mode
=========  =========  ==================  ==============  ========  ==================

vcas is the last line to settle in every case. The late case settles well inside the limit, and the startup row stays missed at slow_cold only, by the forced case (1.064 us before these changes). That delay is the common-mode loop's late settling (note "Start-up bump when the common-mode loop settles"), which a load whose current follows the code is meant to remove. With the common mode missing, the amplifier draws 0.21 mA at fast_hot.

Saturation at the ends of the iref range
----------------------------------------

Headroom bench on the extracted core, all sixteen codes: ``signoff sim signoff/thovra.toml headroom --corner typical,slow_cold,slow_hot,fast_hot --at iref=40e-6,60e-6 --at vcm=0.8,0.9,1.0 -j 2 --out build/run/hr_iref``. The table gives signal_margin_min_mv, the worst over the three input common modes.

=========  ================  =====================  ================  =====================
corner     40 uA (mV)        set by                 60 uA (mV)        set by
=========  ================  =====================  ================  =====================
typical    90.8              bias xm14, 1.0 V       112.3             a segment tail, 0.8 V
slow_cold  84.0              bias xm14, 1.0 V       29.4, missed      cmfb xm9, 1.0 V
slow_hot   101.0             bias xm14, 1.0 V       63.9              bias xm20, 1.0 V
fast_hot   56.5              bias xm27, 1.0 V       127.8             bias xm14, 1.0 V
=========  ================  =====================  ================  =====================

Every bias device keeps at least 56.5 mV. The row is missed at slow_cold and 60 uA by the CMFB amplifier's output sink (cmfb xm9), which sits at vgp. vgp falls there because the load sources must carry 20 % more current, and no bias line sets it. The row stands in signoff/pending. Every tail is a mirror of iref, so the output tail runs 20 % high at 60 uA by design. Against the targets scaled with iref, the furthest tail is 3.9 % off (cmfb xm3, slow_hot, 60 uA, 1.0 V).

At 50 uA
--------

Headroom bench at 50 uA on the extracted core: ``signoff sim signoff/thovra.toml headroom --corner fast_hot,slow_hot,slow_cold,typical --at vcm=0.8,0.9,1.0 -j 2 --out build/run/hr_nominal``. The run was stopped once the 50 uA points were done, because the iref row added its own points to it. The earlier figures are those of the README's sign-off (commit f591ca1).

=========================================  =========  =========  =========  =========
figure at 50 uA                            typical    slow_cold  slow_hot   fast_hot
=========================================  =========  =========  =========  =========
signal_headroom, worst of 0.8 V to 1.0 V   109.2      78.1       99.3       98.5
the same, before                           123.9      77.8       76.3       112.0
margin_min_mv (locked at slow_cold)                   116.7
tail_error_pct, worst of 0.8 V and 1.0 V   1.40       2.07       2.72       1.10
=========================================  =========  =========  =========  =========

The worst corner of signal_headroom rises from 76.3 mV to 78.1 mV, and slow_hot gains 23 mV. Typical and fast_hot lose 15 mV and 14 mV, because the pfet cascode bias now leaves xm14 less source-drain voltage there, and k sits lower above xm27. Both stay above the slow corners.

Other rows the change can move
------------------------------

Each bench at the corner where its figure is thinnest, on the extracted core, against the README's sign-off:

========================================  ==========  ==========  ========  ==========================================================
figure                                    corner      now         before    run
========================================  ==========  ==========  ========  ==========================================================
power.full_mw                             typical     9.758       9.76      ``signoff sim ... power --out build/run/power_typ``
function.min_step_db                      slow_hot    0.587       0.587     ``signoff sim ... function --out build/run/function_sh``
function.cm_shift_mv                      slow_hot    11.24       11.2      the same run
gain.full_db                              fast_hot    17.27       17.3      ``signoff sim ... gain --out build/run/gain_fh``
gain.full_db at 0.8 V and 1.0 V           fast_hot    17.22       17.2      the same run
gain.bw_min_mhz                           fast_hot    521.7       521       the same run
noise.full_nv                             fast_hot    1.867       1.87      ``signoff sim ... noise --out build/run/noise_fh``
========================================  ==========  ==========  ========  ==========================================================

Each run used ``--corner`` with the corner named and ``-j 1``. The bandwidth is thinnest at slow_hot (445 MHz), which was not rerun, and neither were the steps, cmloop, glitch and model benches.
