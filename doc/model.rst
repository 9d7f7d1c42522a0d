Noise and gain-error model
==========================

The model in model/ predicts Thovra's input-referred noise at 10 MHz and its gain at every
code from parameters that it fits, at the corner being judged, to simulations of the
blocks alone. It is the parallel-device expression of Leach's report (Noise Relations for
Parallel Connected Transistors, section 2, equations 38 and 39) carried to this circuit,
where each segment keeps its own tail current (section 2.2 of the report) and every stage
after the input pairs is referred back through the gain. The model bench compares it with
the whole circuit, extracted core included, in the same run.

Equations
---------

With N segments on, R_S of source resistance a side and T the temperature, the
differential input-referred noise density is

.. code-block:: text

   v_n^2(N) = 2 4kT R_S                                   (source, when counted)
            + 2 4kT r_g / N                               (gate resistance)
            + |1 + j w R_S C_in|^2 [ ( N (S_th + S_f + S_r) + S_k + S_p(N) + 2 4kT / R_h ) / (N G)^2
                                     + S_o / |N G Z(N)|^2 ]

   Z(N)  = 1 / ( 1/R_h + Y_p(N) + N Y_s + Y_k + Y_o )
   A(N)  = N G Z(N) A_o / (1 + j w R_S C_in)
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

Parameters
----------

Every parameter but the gate geometry comes from a block deck that model/blocks.py writes
around the corner's model header. Each deck includes the bias block, so the blocks see the
same vbn, vcas and vbo as in the circuit, and holds xp and xn at vcmref through 1 ohm senses.

.. list-table::
   :header-rows: 1
   :widths: 22 42 36

   * - Parameter
     - Meaning
     - Block simulation
   * - G, C_in / 15, Y_s
     - segment transconductance, gate capacitance of one of its inputs, output admittance
     - one segment, on: AC at 10 MHz from the input and from the held drains
   * - S_th, S_f, S_r
     - input pair channel and flicker noise, and the cascodes, tail and driver
     - the same deck, .noise with each device's contribution (its thermal and 1/f parts)
   * - S_k, Y_k
     - keepers and their cascodes
     - the transconductor in mute
   * - S_p(N), Y_p(N), R_h
     - pfet sources with their degeneration, and one half of R_L
     - the load at each code's current: vgp is set from a sweep so that one source carries
       N I_seg + I_k, then AC with differential and common-mode drive, and .noise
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
the gate term is the model's alone. The CMFB amplifier and the bias block act on the common
mode only, so their noise cancels in the differential output and the model leaves them out.
The segment's tail sits in S_r, where it cancels likewise. The model carries no wiring
capacitance, which the agreement below shows it does not need at 10 MHz.

Agreement with the transistors
------------------------------

From ``signoff sim signoff/thovra.toml model --corner typical,slow_cold,slow_hot,fast_hot``
(run folder build/records/model_corners), and the sign-off in ``.ci/run`` on commit f591ca1
gave the same figures. The transistor figure is the whole circuit with
the extracted core, set up as the noise bench sets it up, and it equals the noise row's
figure at every corner. The step error of the transistors is the step_error_systematic row
of the last whole sign-off run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, nV/rtHz
     - Transistors, nV/rtHz
     - noise_error_db
     - Model drop, dB
     - Model step error, dB
     - Transistor step error, dB
     - Gate term, nV/rtHz
   * - typical
     - 1.481
     - 1.480
     - 0.002
     - 16.74
     - 0.094
     - 0.102
     - 0.106
   * - slow_cold
     - 1.120
     - 1.123
     - 0.025
     - 15.46
     - 0.097
     - 0.111
     - 0.093
   * - slow_hot
     - 1.754
     - 1.761
     - 0.032
     - 16.92
     - 0.124
     - 0.135
     - 0.116
   * - fast_hot
     - 1.872
     - 1.867
     - 0.021
     - 18.03
     - 0.093
     - 0.111
     - 0.116

The model's noise drop from one segment to fifteen at typical is 16.74 dB, against 16.78 dB
on the transistors (noise row). Its step error runs 0.01 dB to 0.02 dB below the
transistors'. The model holds xp and xn at vcmref at every code, where the common-mode loop
lets them move by up to 11 mV, but we have not isolated the cause of that difference.

At full gain and typical, the model splits the noise as follows (nV/rtHz, share of the
power): input pairs 1.15 (60.5 %), output stage 0.66 (19.6 %), pfet sources with their
degeneration 0.46 (9.5 %), R_L 0.40 (7.2 %), keepers 0.24 (2.6 %), gate resistance 0.11
(0.5 %), input pair flicker 0.04, cascodes, tails and drivers 0.04. At fast_hot the output
stage's share rises to 27.9 %.

Sweep over N and source resistance
----------------------------------

``make model-sweep`` runs the model and the whole circuit (extracted core) at every N from
1 to 15 and source resistances of 0, 50, 100, 200 and 500 ohm a side, the source's noise
counted, and at 50 ohm with the source noiseless (typical, run folder
build/records/model_sweep, about 7 minutes on two processes). The zero-ohm source is 1 mohm,
because ngspice takes no zero resistor. Over all 90 cases the model is within 0.09 dB of
the transistors, the largest difference at N = 1 with 500 ohm. doc/noise_n.png plots the
50 ohm, source-noiseless case.

.. list-table::
   :header-rows: 1

   * - Source a side
     - N = 1, nV/rtHz
     - N = 15, nV/rtHz
     - 1 to 2, dB
     - 2 to 4, dB
     - 4 to 8, dB
   * - 0 ohm
     - 13.47
     - 1.48
     - 5.45
     - 5.12
     - 4.72
   * - 50 ohm
     - 13.54
     - 1.96
     - 5.36
     - 4.83
     - 3.98
   * - 100 ohm
     - 13.61
     - 2.35
     - 5.26
     - 4.57
     - 3.45
   * - 200 ohm
     - 13.76
     - 2.97
     - 5.09
     - 4.14
     - 2.74
   * - 500 ohm
     - 14.26
     - 4.35
     - 4.64
     - 3.25
     - 1.73

The doubling gains are the transistors'. The model's are within 0.02 dB of each.

- The noise falls faster than 3 dB a doubling at low N. The input pairs' own term falls
  exactly 3 dB a doubling, but the later stages (keepers, load, R_L, output stage) are
  referred back through N G and fall as 1/N^2, and they dominate at N = 1 (13.5 nV/rtHz).
- As Leach's expression predicts, the source resistance takes from every doubling, most at
  high N where the amplifier's own noise is small: from 4 to 8 segments the noise falls
  4.72 dB with no source resistance and 1.73 dB with 500 ohm a side.
- The input capacitance term stays small at 10 MHz. At 500 ohm, w R_S C_in is about 0.11
  and raises every referred term by about 1 %.

Step-error distribution
-----------------------

``make model-steps`` measures the spread of the segment transconductance with 30 fixed
seeds (1 to 30) of a deck that holds fifteen segments side by side, each on its own held
drains, on the segment schematic at typical with mismatch on. It then draws each segment's
transconductance 1000 times from that spread (seed 1) and evaluates the model's step law
with the typical corner's fitted load. The figures below are from that run.

- Segment spread: 0.77 % (one sigma) over 450 segments in 30 samples.
- The model with the 30 measured samples' own segments: median 0.125 dB, largest 0.303 dB.
- 1000 draws: median 0.123 dB, 95th percentile 0.201 dB, 99th percentile 0.236 dB,
  largest 0.322 dB. 6 draws of 1000 exceed 0.25 dB and none exceeds 0.5 dB.
- The transistors' 30 samples of the steps bench (whole circuit, extracted core) give a
  median of 0.134 dB and a largest of 0.215 dB.

The model leaves out mismatch outside the segments (load sources, R_L halves, keepers,
output stage), which moves every code alike to first order and so does not enter the step
law.

Checks on the model
-------------------

- The model bench prints ``model.noise_error_db`` (locked row model_agreement, at most
  1 dB at every corner) and ``model.gate_nv``, the gate-resistance term at full gain, for
  the project's gate_resistance row (at most 0.2 nV/rtHz, the bound that the finger width
  was chosen for).
- tests/test_model.py checks the expression against hand-computed cases: with no source
  resistance each doubling gains exactly 3 dB, and with 50 ohm a side the doublings from 1
  to 2 and 2 to 4 gain 1.501 dB and 1.005 dB. It also checks the referral of the later
  stages, the step law with the worst code in either place, and that missing or garbled
  block results fail.
- Two planted faults in signoff/thovra.toml patch the segment schematic. Eight fingers of
  12 um on the input devices raise the gate term to 0.39 to 0.48 nV/rtHz, which the
  gate_resistance row refuses. A segment tail at half its width makes the model disagree
  with the extracted circuit by 3.4 dB to 3.9 dB, which model_agreement refuses. Both were
  run with ``signoff run signoff/thovra.toml --only faults``.
