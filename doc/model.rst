Noise and gain-error model
==========================

The model in model/ predicts Thovra's input-referred noise at 10 MHz and its gain at every
code from parameters that it fits, at the corner being judged, to simulations of the
blocks alone. It is the parallel-device expression of Leach's report (Noise Relations for
Parallel Connected Transistors, section 2, equations 38 and 39) carried to this circuit,
where each segment keeps its own tail current (section 2.2 of the report) and its own load
units, and every stage after the input pairs is referred back through the gain. The model
bench compares it with the whole circuit at the same corner, on the extracted core in
sign-off.

Equations
---------

With N segments on, R_S of source resistance a side and T the temperature, the
differential input-referred noise density is

.. code-block:: text

   v_n^2(N) = 2 4kT R_S                                   (source, when counted)
            + 2 4kT r_g / N                               (gate resistance)
            + |1 + j w R_S C_in|^2 [ ( N (S_th + S_f + S_r + S_u) + S_k + S_p(N) + 2 4kT / R_h ) / (N G)^2
                                     + S_o / |N G Z(N)|^2 ]

   Z(N)  = 1 / ( 1/R_h + Y_p(N) + N (Y_s - Y_x) + Y_k + Y_o )
   A(N)  = N G Z(N) A_o / (1 + j w R_S C_in)
   I_p(N) = I_k + N I_s
   r_g   = ( R_sq W_f / (3 L) + R_c ) / n_f

The noise terms S are densities of the differential output current (i_xp - i_xn) of a block
with xp and xn held at AC ground, so they add directly at the core output and are referred
to the input through the transconductance N G of the pairs that are on. The output stage's
own input-referred noise S_o is referred back through the core's gain N G Z(N). C_in is
the gate capacitance of all fifteen pairs, because an off segment's pair still conducts.
The term in w R_S C_in therefore does not grow with N, where a bipolar stage's input
current noise would. The step law follows from the same parameters: the deviation of code
N is |20 log10(A(N)/A(15)) - 20 log10(N/15)|, and the model's systematic step error is its
largest value.

Each segment carries its own pair of load units with their degeneration and pfet
cascodes, so their noise S_u and their share of the output admittance scale with N like
the input pairs. The units' term falls 3 dB a doubling, as the pairs' does. The load
keeps R_L and the two trim sources. A trim source carries I_p(N), the keeper current I_k
plus, for every segment that is on, the part I_s of the tail's half that its load unit
leaves. The keepers' admittance Y_k is read in mute, so it holds all fifteen segments off,
and a segment that turns on replaces its off admittance Y_x by its on admittance Y_s.

Parameters
----------

Every parameter but the gate geometry comes from a block deck that model/blocks.py writes
around the corner's model header. Each deck includes the bias block, so the blocks see the
same vbn, vcas, vcr, vgl and vbo as in the circuit, and holds xp and xn at vcmref through
1 ohm senses.

.. list-table::
   :header-rows: 1
   :widths: 22 42 36

   * - Parameter
     - Meaning
     - Block simulation
   * - G, C_in / 15, Y_s, I_s
     - segment transconductance, gate capacitance of one of its inputs, output admittance,
       current that one side sinks beyond its load unit
     - one segment, on: operating point, then AC at 10 MHz from the input and from the held
       drains
   * - Y_x
     - output admittance of an off segment
     - the same deck with the segment's pin low
   * - S_th, S_f
     - input pair channel and flicker noise
     - the on segment, .noise with each device's contribution (its thermal and 1/f parts)
   * - S_u
     - load units xm8 and xm9, their degeneration xr1 and xr2, pfet cascodes xm10 to xm13
     - the same .noise
   * - S_r
     - nfet cascodes, tail and gate driver
     - the same .noise
   * - S_k, Y_k, I_k
     - keepers and their cascodes, and the admittance of the transconductor in mute
     - the transconductor in mute
   * - S_p(N), Y_p(N), R_h
     - trim sources xm1 and xm2 with the Miller resistors xr3 and xr4, and one half of R_L
     - the load at each code's trim current: vgp is set from a sweep so that one trim
       source carries I_p(N), then AC with differential and common-mode drive, and .noise
   * - A_o, S_o, Y_o
     - output stage gain, input-referred noise and input admittance
     - the output stage into the limiting-amplifier stand-in
   * - R_sq, R_c
     - poly sheet resistance (48.2 ohm/sq) and poly contact resistance (152 ohm)
     - the kit's Magic extraction rules
   * - W_f, L, n_f
     - finger width 2 um, length 0.35 um, 48 fingers, contacted at the top end
     - the segment schematic, and the layout's device table for the contacted end

The kit's MOS models carry no gate resistance and the extraction is capacitance only, so
the gate term is the model's alone. The CMFB amplifier, the bias block and the centre-tap
capacitor act on the common mode only, so their noise cancels in the differential output
and the model leaves them out. vgp is a common-mode node too, so the load deck holds it
with a source and the Miller branches load xp and xn as they do in the circuit. The
segment's tail sits in S_r, where it cancels likewise. The model carries no wiring
capacitance, which the agreement below shows it does not need at 10 MHz.

If the load units outrun the tails and keepers at some code (I_p(N) at or below zero), no
trim current can hold the common mode at vcmref. The model bench then names those codes,
fits the load with the trim sources off (vgp at vdd) and still prints its figures, so that
model_agreement judges the result.

Agreement with the transistors
------------------------------

The figures below are from the model bench on the schematic of the tracking load, one
corner a run: ``signoff sim signoff/thovra.toml model --corner CORNER --schematic`` into
build/run/model (typical), build/run/model_slow_cold, build/run/model_slow_hot and
build/run/model_fast_hot. The transistor figure is the whole circuit on the core's
schematic, set up as the noise bench sets it up. The drawn core still holds the first
load, so no figure here comes from an extracted layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, nV/rtHz
     - Transistors, nV/rtHz
     - noise_error_db
     - Model drop, dB
     - Model step error, dB
     - Gate term, nV/rtHz
   * - typical
     - 1.438
     - 1.438
     - 0.001
     - 15.76
     - 0.063
     - 0.106
   * - slow_cold
     - 1.097
     - 1.096
     - 0.012
     - 14.28
     - 0.065
     - 0.093
   * - slow_hot
     - 1.702
     - 1.703
     - 0.005
     - 15.93
     - 0.097
     - 0.116
   * - fast_hot
     - 1.796
     - 1.800
     - 0.017
     - 17.20
     - 0.098
     - 0.116

The noise and steps benches were not run on the tracking load for this note, so the
transistors' noise drop and step error are not compared here.

At full gain and typical, the model splits the noise as follows (nV/rtHz, share of the
power): input pairs 1.15 (64.1 %), output stage 0.58 (16.5 %), load units with their
degeneration and cascodes 0.44 (9.4 %), R_L 0.40 (7.7 %), trim sources with the Miller
resistors 0.15 (1.1 %), gate resistance 0.11 (0.5 %), keepers 0.10 (0.5 %), input pair
flicker 0.04, nfet cascodes, tails and drivers 0.04. At fast_hot the output stage's share
rises to 24.3 %.

Each segment sinks 6.5 uA a side beyond its load unit at typical (3.1 uA at fast_hot,
11.9 uA at slow_cold), so a trim source carries 31.6 uA at one segment and 123 uA at
fifteen at typical. An off segment leaves about 22 fF a side on xp and xn.

Sweep over N and source resistance
----------------------------------

``make model-sweep`` runs the model and the whole circuit at every N from 1 to 15 and
source resistances of 0, 50, 100, 200 and 500 ohm a side, the source's noise counted, and
at 50 ohm with the source noiseless. The zero-ohm source is 1 mohm, because ngspice takes
no zero resistor. For the tracking load we ran it on the core's schematic at typical
(``signoff sim signoff/records/thovra.toml model_sweep --corner typical --schematic``, run
folder build/run/model_sweep, about 4 minutes on two processes). Over all 90 cases the
model is within 0.072 dB of the transistors, the largest difference at N = 1 with 500 ohm.
doc/noise_n.png still plots the first load's sweep on its extracted core.

.. list-table::
   :header-rows: 1

   * - Source a side
     - N = 1, nV/rtHz
     - N = 15, nV/rtHz
     - 1 to 2, dB
     - 2 to 4, dB
     - 4 to 8, dB
   * - 0 ohm
     - 11.82
     - 1.44
     - 5.35
     - 4.93
     - 4.43
   * - 50 ohm
     - 11.90
     - 1.93
     - 5.23
     - 4.59
     - 3.64
   * - 100 ohm
     - 11.98
     - 2.32
     - 5.11
     - 4.29
     - 3.10
   * - 200 ohm
     - 12.13
     - 2.95
     - 4.90
     - 3.81
     - 2.40
   * - 500 ohm
     - 12.63
     - 4.33
     - 4.37
     - 2.88
     - 1.46

The doubling gains are the transistors'. The model's are within 0.02 dB of each.

- The noise falls faster than 3 dB a doubling at low N. The input pairs' and load units'
  terms fall exactly 3 dB a doubling, but the later stages (keepers, trim sources, R_L,
  output stage) are referred back through N G and fall as 1/N^2, and they dominate at
  N = 1 (11.8 nV/rtHz).
- As Leach's expression predicts, the source resistance takes from every doubling, most at
  high N where the amplifier's own noise is small: from 4 to 8 segments the noise falls
  4.43 dB with no source resistance and 1.46 dB with 500 ohm a side.
- The input capacitance term stays small at 10 MHz. At 500 ohm, w R_S C_in is about 0.11
  and raises every referred term by about 1 %.

Step-error distribution
-----------------------

``make model-steps`` measures the spread of the segment transconductance with 30 fixed
seeds (1 to 30) of a deck that holds fifteen segments side by side, each on its own held
drains, on the segment schematic at typical with mismatch on. It then draws each segment's
transconductance 1000 times from that spread (seed 1) and evaluates the model's step law
with the typical corner's fitted load. For the tracking load we ran its two mismatch.py
steps by hand, with the model.json of the typical model run above (schematic) and the
samples in build/run/segment_spread.

- Segment spread: 0.78 % (one sigma) over 450 segments in 30 samples.
- The model with the 30 measured samples' own segments: median 0.093 dB, largest 0.166 dB.
- 1000 draws: median 0.095 dB, 95th percentile 0.172 dB, 99th percentile 0.207 dB,
  largest 0.294 dB. 3 draws of 1000 exceed 0.25 dB and none exceeds 0.5 dB.
- The systematic step error is 0.063 dB, against 0.094 dB with the first load.

The steps bench, which gives the transistors' samples, was not run for this note. With
the first load on its extracted core it gave a median of 0.134 dB and a largest of
0.215 dB over 30 samples.

The model leaves out mismatch outside the segments' transconductance (load units, trim
sources, R_L halves, keepers, output stage). A load unit's mismatch moves the trim current
and the common mode, not the signal current, and the others move every code alike to first
order, so none of them enters the step law.

Checks on the model
-------------------

- The model bench prints ``model.noise_error_db`` (locked row model_agreement, at most
  1 dB at every corner) and ``model.gate_nv``, the gate-resistance term at full gain, for
  the project's gate_resistance row (at most 0.2 nV/rtHz, the bound that the finger width
  was chosen for).
- tests/test_model.py checks the expression against hand-computed cases: with no source
  resistance each doubling gains exactly 3 dB, input pairs and load units alike, and with
  50 ohm a side the doublings from 1 to 2 and 2 to 4 gain 1.765 dB and 1.253 dB. It also
  checks the referral of the later stages, the off segments that stay on the output, the
  trim current at each code, the step law with the worst code in either place, and that
  missing or garbled block results fail.
- Two planted faults in signoff/thovra.toml patch the segment schematic. Both still apply
  to the segment of the tracking load, and each was run with the model bench at typical on
  a patched copy of the tree (build/faults), on the schematic (``signoff sim
  signoff/thovra.toml model --corner typical --schematic``).

  * Eight fingers of 12 um on the input devices raise the gate term to 0.441 nV/rtHz, which
    the gate_resistance row refuses. model_agreement reads 0.378 dB there, all of it the
    gate term that only the model carries.
  * A segment tail at half its width leaves the load units 58 uA a side above the tail at
    every code. The whole circuit then loses its common mode, and the model, which holds it,
    disagrees with it by 3.26 dB (2.17 nV/rtHz against 3.16 nV/rtHz), which model_agreement
    refuses. The same patch at fast_hot gives 3.42 dB (2.80 nV/rtHz against 4.15 nV/rtHz).

  The first load's faults gave 0.39 to 0.48 nV/rtHz and 3.4 dB to 3.9 dB with
  ``signoff run signoff/thovra.toml --only faults`` on the extracted core. That run has not
  been repeated for the tracking load.
