Merged-finger netlist
=====================

Magic's netlist of the drawn core holds every finger as its own instance, 2,419 transistors
in all. ``tools/merge_fingers.py`` writes a copy in which the fingers that share all four
terminals, model, length and finger width are one instance with ``nf`` set to their count,
``w`` to their summed width and ``ad``, ``as``, ``pd`` and ``ps`` to their sums. A finger
drawn with drain and source the other way round joins its group with its areas swapped.
Capacitors, resistors and MIM capacitors pass through unchanged. The copy holds 309
transistors and the same 2,139 wiring capacitors (7,078 fF). ``make netlist`` extracts the
core with ``signoff extract`` and writes ``build/extracted/core_merged.spice``, and
signoff/thovra.toml simulates the core from it (``extracted``). ``-D core_netlist=`` on
the command line gives Magic's own netlist back.

Comparison at typical
---------------------

Each bench was run with ``signoff sim signoff/thovra.toml BENCH --corner typical`` on the
extracted core of commit 28b24b1, once on each netlist (folders ``build/cmp/*_merged`` and
``build/cmp/*_magic``). Bias, CMFB amplifier and output stage are schematic in both.

.. list-table::
   :header-rows: 1

   * - Figure
     - Magic's netlist
     - Merged
     - Difference
   * - full-gain noise (noise.full_nv)
     - 1.4803 nV/rtHz
     - 1.4814 nV/rtHz
     - 0.0065 dB
   * - noise drop (noise.drop_db)
     - 16.780 dB
     - 16.779 dB
     - 0.001 dB
   * - full gain (gain.full_db), input CM 0.8, 0.9 and 1.0 V
     - 20.953, 21.006, 21.041 dB
     - 20.953, 21.006, 21.041 dB
     - under 0.001 dB
   * - gain range (gain.range_db)
     - 23.419 dB
     - 23.419 dB
     - under 0.001 dB
   * - lowest bandwidth (gain.bw_min_mhz), input CM 0.9 V
     - 490.62 MHz
     - 488.09 MHz
     - -0.52 %
   * - step error without mismatch (steps.error_db)
     - 0.102391 dB
     - 0.102394 dB
     - under 0.001 dB
   * - step error, 30 mismatch samples: mean, sigma, largest
     - 0.138, 0.035, 0.215 dB
     - 0.135, 0.040, 0.275 dB
     - same spread, other draws

Noise, gain and the step law without mismatch agree within 0.01 dB. The bandwidth does not:
the merged netlist gives 0.52 % less. Magic gives a diffusion shared by two fingers wholly to
one of them, and the other gets ``as = 0`` and ``ps = 0`` (239 of the 2,419 fingers). With the
kit's ``permod = 1`` the model takes the gate-edge width from each finger's perimeter and
clamps a negative remainder to zero, so those fingers lose their gate-edge junction
sidewall. The merged instance subtracts the summed width from the summed perimeter and keeps
it. The merged figure is the lower, so it is the one the sign-off judges.

The mismatch samples cannot agree one for one. The kit draws one threshold offset an
instance, scaled by one over the square root of its area, so Magic's netlist draws once a
finger and the merged one once a device. The spread of the device's offset is the same
either way, and so is the spread of the step error over 30 samples (mean and sigma above),
but each sample is another draw. The largest of 30 merged samples, 0.275 dB, misses the
0.25 dB stretch goal, which gates nothing; the locked limit is 0.5 dB.

Time
----

On the same machine with two cores each, the 30 mismatch samples of the steps bench took
101 s on the merged netlist against 1,194 s on Magic's. The whole-circuit transient of the
function bench at typical took 53 s against 180 s (same figures, 0.5906 dB and 9.268 mV), and
one noise run at typical 32 s against 54 s, the extraction included.

Planted fault
-------------

The segment_tail_ratio fault enters the segment schematic's tail at half width while the
drawn core keeps the full tail. On Magic's netlist the model bench catches it through
model_agreement (3.68 dB at typical, ``signoff sim signoff/thovra.toml model --corner typical
-D core_netlist=`` on the patched copy). On the merged netlist signoff refuses the run before
any bench, because the netlist no longer matches the patched schematic (W = 120 um against
240 um), and counts that as not caught. The fault stays in signoff/pending with that reason.
