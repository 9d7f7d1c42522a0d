Design review record
====================

The plan was reviewed before design work by reviewers who saw only the requirements and
the plan. A second reading of the plan added one case on signal polarity. The first cut was
then reviewed as netlists and waveforms, at the four corners and at crossings of the
specification's ranges, and the revision that answers that review was reviewed again
before any device was drawn. The tables keep each finding, how the circuit answers it, and
the run or test that covers it. Figures are in the README's results table, which names the
run behind each one and says whether it comes from the schematic or the extracted core.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A five-transistor CMFB cannot pull vgp to the 0.3 V that the pfet sources need at
       slow_cold with fifteen segments on, so they starve and the stack leaves saturation.
     - serious
     - Single nfet_01v8_lvt pair with mirror loads (ip/cmfb.spice). The output sink xm9 is
       an nfet_01v8 of VDSAT about 90 mV.
     - Headroom bench, ``cmfb_margin_mv`` and the signal_headroom row at every corner.
   * - R2
     - With a fast loop and small keepers the CM loop is unstable in mute and under 55 deg
       at code 1.
     - serious
     - Keepers of 150 uA a side, Cc of 0.39 pF a side, CMFB tail of 12.5 uA.
     - cmloop bench at every corner, codes 0 to 15 (rows cm_phase_margin and
       cm_phase_margin_mute).
   * - R3
     - The noise budget assumed a channel-noise factor of 1.2, where the kit gives about 1.7.
     - serious
     - The noise rows are judged on the transistors' own .noise, so no factor is assumed in
       any figure.
     - ``make device-noise``; noise bench at every corner.
   * - R4
     - A short nfet_01v8 output pair adds about 2 nV/rtHz of flicker noise at the input.
     - serious
     - Output pair is nfet_01v8_lvt, W/L 32/0.3.
     - ``make device-noise``; noise bench at slow_hot and fast_hot.
   * - R5
     - The core node had no room for Cc, and slow_hot fell to 401 MHz.
     - serious
     - Slow CM loop with Cc of 0.39 pF.
     - Gain bench (bw_min_mhz) at every corner on the extracted core.
   * - R6
     - The tail node was budgeted with the typical VGS, and a 0.15 um input device leaves
       the tails in triode at slow_cold.
     - serious
     - Input length 0.35 um, tails at about 1 uA/um.
     - Headroom bench at slow_cold (locked headroom row) and at every corner
       (signal_headroom).
   * - R7
     - ``@m[vdsat]`` cannot be probed on an extracted netlist.
     - serious
     - Command bench that reads node voltages by schematic net name (flattened names
       accepted) and evaluates VDSAT and drain current in one-device decks.
     - tests/test_headroom.py; the headroom crosscheck note.
   * - R8
     - The output stage hides CM errors at xp and xn from an output-only common-mode row.
     - serious
     - cm_shift_mv takes the larger shift of the core output and the IP output.
     - Function bench at every corner; tests/test_function_post.py.

The plan's minor findings (vcas decoupling, the loop probe, the model's terms, the
stand-in's supply, 34 R_L of output resistance, the output common mode over corners, the
worst noise corner, short gate fingers, probing under a layout fault, the CMFB input
polarity) are answered as before: the vcas line carries at least 10 pF, the cmloop deck
breaks the loop at the CMFB output, the stand-in has its own supply in every bench, the
cmloop post script fails a loop with negative DC gain, and the layout fault aims at LVS.
The model carries every term of the noise budget and is judged against the extracted
circuit at every corner (doc/model.rst).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failing case
     - Fix
     - Covered by
   * - Signal polarity between blocks was undefined, and every gain row is a magnitude,
       so an amplifier with inverted output would pass every row.
     - The polarity is stated in the README's ports table: a rising inp lowers xp and
       raises outp.
     - Function bench post script fails when outp - outn does not follow inp - inn, with a
       test of an inverted record.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - vcas came from a ground-referenced diode stack, so the input pair kept 40 mV of
       VDS - VDSAT at ff, 85 C, 1.71 V and was in triode at an input common mode of 1.0 V at
       fast_hot (full gain 11.0 dB).
     - serious
     - The bias senses (inp + inn)/2 through two 100 kohm res_high_po resistors and sets
       vcas with a replica loop, an input-device slice and an on-cascode slice, so that the
       input drains sit a fixed 0.23 V above the tail node. vcmref rose to 3/5 of vdd to give
       the cascodes room.
     - Rows signal_headroom (every judged device, 16 codes, every corner) and
       full_gain_input_cm (input common mode 0.8 V and 1.0 V, every corner).
   * - C2
     - The distribution mirror's cascode was in triode, the segment tails gave 229 uA and
       moved 7 % over the input common-mode range, and the output tail gave 0.80 mA to 0.90 mA.
     - serious
     - Every reference device's drain is held at the voltage of the drains it copies to (the
       tail node, the keepers' drain, the output tail), the mirror cascode has a gate of its
       own and the pfet mirror is cascoded. The CMFB tail moved to the keepers' 2 um line
       (doc/failure_cmfb_tail_drain.rst).
     - Row tail_currents (input common mode 0.8 V and 1.0 V, every corner), from the
       headroom bench's one-device drain currents.
   * - C3
     - The step law missed 0.5 dB at ff, 85 C with 30 mismatch samples, because the pfet
       sources gave only about 33 R_L of output resistance at code 15.
     - serious
     - Load sources of 720/1 um with 50 ohm of res_high_po degeneration each, and steering
       cascodes of 8/0.25 um. The input drain voltage of C1 raised the cascoded segments'
       output resistance by about 50 times.
     - Rows step_error_systematic (no mismatch, every corner) and step_error_fast_hot
       (30 samples at fast_hot), beside the locked step rows at typical.
   * - C4
     - At the step from code 7 to 8 the core common mode fell 363 mV and the differential
       output jumped 9.6 mV with zero input, because the load current stepped by 1 mA a side
       in a 1 ns pin edge.
     - serious
     - A cascode-gate driver of its own (ip/steer_driver.spice) moves each segment's on and
       off gates as one complementary low-swing ramp near vcas, so the segment current
       commutates over tens of nanoseconds.
     - Glitch bench, rows step_glitch_cm and step_glitch_diff at every corner. Both are
       still missed and stand in signoff/pending: the driver cut the binary-count glitch
       about five times, but the common-mode loop slews vgp too slowly for the larger steps
       (doc/failure_step_glitch_cm_slew.rst).
   * - C5
     - The vbn filter saw 12.8 pF of tail gates through 20 kohm, so the bias settled with a
       0.3 us time constant and the function bench held mute for 4.4 us.
     - serious
     - 3 kohm filter. The function bench's mute window now ends 1 us after the ramp.
     - Startup bench, row startup at every corner (ramps of 10 ns, 1 us and 100 us and a
       forced zero-current state); function bench. The row is missed at slow_cold on the
       extracted core by a late bump from the common-mode loop and stands in
       signoff/pending (doc/failure_startup_late_bump.rst).

Minor findings of the first cut:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failing case
     - Fix or reason for none
     - Covered by
   * - The start-up branch released at vcas of 0.78 V at slow_cold.
     - The old branch is gone. A clamp from iref to the reference gate carries the reference
       current while the tail gates charge (doc/failure_bias_forced_restart.rst).
     - Startup bench, forced zero-current case at every corner.
   * - Only 55 % of the full-gain noise came from the input pairs.
     - Input devices of 96/0.35 um in 48 fingers (gm/ID near 20), keepers of 24/2 um in
       strong inversion, degenerated load sources.
     - Noise bench at every corner.
   * - The datasheet must state compression at codes 1 and 15, supply rejection and
       output offset.
     - Not built yet; they belong to the datasheet.
     - signoff/pending (datasheet).
   * - bias xm4, xm5 and xm9 carried junction values copied from another width.
     - Every bias device's junctions recomputed from its finger width.
     - Reading of ip/bias.spice.
   * - The cmloop deck wired the transconductor and load itself, so it would keep the
       schematic once the core is drawn.
     - It instantiates the core as the top level does.
     - benches/cmloop.sp.
   * - Scratch decks without the start-up file's ``ngbehavior=hsa`` disagree with signoff.
     - Every script of the project runs ngspice through tools/spice.py, which writes the same
       settings.
     - tests/test_tables.py, tests/test_benches.py.
   * - The headroom reader kept ``$`` comments.
     - ``$`` and ``;`` end-of-line comments are dropped.
     - tests/test_headroom.py.
   * - Three ngspice runners and two wrdata readers did the same job, and the small-signal
       decks shared 25 lines by copy.
     - One runner and one reader in tools/spice.py, one include (benches/ac_setup.spice).
     - tests/test_function_post.py, tests/test_cmloop_post.py, tests/test_benches.py.
   * - Some tests asserted only a return code, and generated records were committed.
     - The tests assert each failure's message and build their records in the test.
     - tests/.

Review of the revision
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Rebuilding the distribution mirror would not mend the segment tails, whose error
       came from their own drain voltage.
     - serious
     - The reference device's drain is held at the replica tail-node voltage by an
       input-device slice gated by the sensed common mode (doc/failure_bias_reference_drains.rst).
     - Row tail_currents.
   * - V2
     - Slewing rail-to-rail gates does not slew the current, and the two-inverter chain
       leaves the turning-on segments behind the turning-off ones.
     - serious
     - Complementary low-swing gate ramps from one driver per segment, landing on vcas
       (doc/failure_gate_ramp_settling.rst).
     - Glitch bench.
   * - V3
     - Degeneration for 0.15 dB does not fit under vgp at slow_cold.
     - serious
     - 50 ohm a side, with longer sources for the rest.
     - Headroom bench (CMFB sink margin), step_error_systematic.
   * - V4
     - The noise revision's bandwidth fails at slow_hot.
     - serious
     - No gain moved into the core. R_L fell from 180 ohm to 158 ohm once the extracted
       core showed 418 MHz at slow_hot with the longer load sources.
     - Gain bench at slow_hot on the extracted core.
   * - V5
     - A higher vcmref puts the CMFB input pair in triode at slow_cold.
     - moderate
     - pfet_01v8_lvt mirror loads in the CMFB.
     - signal_headroom (CMFB devices are judged).

Model and planted circuit faults
--------------------------------

The model and the two circuit faults came after the core was drawn. The cases below were
worked through while choosing what each check must catch.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failing case
     - Fix
     - Covered by
   * - The kit's MOS models carry no gate resistance, so input fingers made too wide would
       pass every transistor row (8 fingers of 12 um give 0.39 to 0.48 nV/rtHz of gate
       noise at full gain, against 0.11 with 48 of 2 um).
     - The model's gate term from the finger geometry and the kit's poly and contact
       resistances, with the project's gate_resistance row at 0.2 nV/rtHz.
     - Fault input_wide_fingers, caught by gate_resistance.
   * - A block schematic that no longer describes the drawn core (a segment tail at half
       width) leaves every row on the extracted core unchanged.
     - The model is built from the block schematics and compared with the extracted
       circuit at every corner.
     - Fault segment_tail_ratio, caught by model_agreement (3.4 dB to 3.9 dB) on Magic's
       netlist. On the merged netlist signoff refuses the patched run before any bench, so
       it stands in signoff/pending (doc/merged_netlist.rst).
   * - The full-gain noise row does not see gross slips in the output stage: load
       resistors from the 0.35 um cell (3.3 kohm) give 2.04 to 2.66 nV/rtHz (extracted
       core, four corners), and an nfet_01v8 output pair at 0.15 um gives 2.98 nV/rtHz at
       fast_hot (schematic).
     - None. The design is not changed so that the noise row catches them.
     - Not run as faults, and not run against the other rows.
   * - A tail-current fault on the headroom bench took 11 minutes at one core, too long
       for CI.
     - Both circuit faults aim at the model bench, which takes about 45 s a corner.
     - CI time in the README.

Review of the drawn core and of the second revision
---------------------------------------------------

The drawn core passed every locked row on its capacitance-only extraction. Its review put the
wiring's resistance back from the drawn geometry and traced the code-step glitch, and a
second review worked the proposed revision through at the worst corners. Figures below are
from the runs named in the design notes and in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With the wiring's resistance of the one-row core put back, full-gain noise reached
       3.11 nV/rtHz at fast_hot and the lowest bandwidth 179 MHz; the tails starved along a
       ground fed from one end and the step error reached 0.90 dB.
     - serious
     - Two rows of segments about the load, fed from the centre: m5 input trunks to each
       segment's gate straps at their middle, a centre vss riser, via arrays at every
       segment, xp and xn taken to the gain resistor's ends (doc/wiring_budget.rst).
     - The layout script's wiring budget (layout/budget.py, tests/test_wiring_budget.py);
       the rc record (doc/rc_record.rst); core.toml.
   * - D2
     - One pair of load sources followed a current that changes with the code, so a code
       step moved the core common mode by up to 816 mV.
     - serious
     - Load units in every segment, steered by pfet_01v8_lvt cascodes with the segment; the
       CMFB amplifier drives only trim sources (doc/failure_step_glitch_tracking_load.rst).
     - Rows step_glitch_cm and step_glitch_diff (still missed, signoff/pending), and
       power_every_code.
   * - D3
     - The gate driver made before it broke, so about fifteen segments conducted for 10 ns
       at mixed steps.
     - serious
     - The turn-off crossing now leads the turn-on crossing by about 3 ns at every corner
       (break before make), not yet within 1 ns, and a segment's pfet and nfet crossings
       differ by up to several ns (doc/steering_crossings.rst).
     - step_gain bench and row step_gain_excursion (missed at slow_cold and fast_hot,
       signoff/pending).
   * - D4
     - The g3 line ran beside xp (21.1 fF against 1.36 fF to xn), which set the
       differential code-step glitch.
     - serious
     - Pin lines run away from xp and xn, with coupling to both equal within 10 %
       (doc/failure_pin_line_coupling.rst).
     - The wiring budget's coupling figure; step_glitch_diff on the extracted core.
   * - D5
     - At power-up xp and xn sat at ground for half a microsecond while the CMFB amplifier
       slewed vgp.
     - serious
     - The load units follow the bias from power-up, and a weak start-up device from vdd,
       gated by vgl, pulls vgp up until the CMFB amplifier takes over (cmfb xm10).
     - Row startup at every corner.
   * - D6
     - With the input common mode missing, the start-up clamp sent iref into vbr and the
       bias ran away; the supply peaked at 28.5 mA when the common mode returned.
     - serious
     - The clamp returns into the reference device's drain (doc/failure_bias_missing_cm.rst).
     - Startup case with the input common mode arriving 1 us late; row
       startup_peak_current.
   * - D8
     - At iref 60 uA the keeper-bias pfet cascode lost saturation and no row judged iref
       off its nominal.
     - moderate
     - iref specified from 40 uA to 60 uA; keeper and pfet cascode bias resized
       (doc/failure_bias_iref_range.rst).
     - Row signal_headroom_iref (missed at 60 uA by the CMFB tail and a load unit,
       signoff/pending).
   * - E1
     - The pfet stack did not fit under 3/5 of vdd at slow_hot.
     - serious
     - Core common mode at 8/15 of vdd, 64/0.35 um pfet cascodes, 80 mV of degeneration;
       the output pair, output tail and CMFB pair resized for the lower common mode
       (doc/failure_low_core_cm_margins.rst).
     - signal_headroom at every corner, with every unit and pfet cascode judged.
   * - E2
     - Returning the off unit into the off segment's input drains injects charge at every
       step.
     - serious
     - The off unit goes to ground through its own cascode.
     - power_every_code states the cost (mute draws the most).
   * - E3
     - The charge that the two commutations leave unbalanced lands on a high-impedance
       common mode.
     - serious
     - A 4 pF centre-tap capacitor, counted in the CM loop; a larger one was tried and does
       not lower the glitch.
     - cmloop rows at every corner, mute included; glitch bench.
   * - E6
     - A whole-loop transient would cost about 16 minutes a corner on Magic's netlist of
       every finger.
     - moderate
     - The sign-off simulates a merged-finger copy of Magic's netlist
       (doc/merged_netlist.rst).
     - The recorded comparison at typical; CI time in the README.
   * - D9
     - The datasheet's supply-rejection figures were the first drawn core's, under a lead
       sentence that named the extracted core.
     - moderate
     - Withdrawn; each integration figure names the core it ran on.
     - Datasheet, integration figures.

Open after the second revision
------------------------------

- The code-step common-mode glitch (275 mV to 471 mV on the extracted core, 162 mV to 396 mV on
  the schematic) and the gain excursion through single-code steps (2.04 dB to 2.35 dB at
  typical, slow_hot and slow_cold) are still missed, and so is the differential glitch at
  slow_cold (4.2 mV). They come from the skew between a segment's pfet and nfet crossings.
  Aligning the two ramp copies' gate loads is the next attempt.
- At iref 60 uA a load unit and the CMFB tail keep under 50 mV at the hot corners, and a load
  unit only 6 mV at the crossing fast_hot_passives_high (doc/crossings.rst).
- Four figures of the wiring budget miss (signoff/pending): the inp line to its farthest gate,
  the output resistance from a cascode drain to the sense point, the tail rise over the vss
  port and the load units' vdd drop.
- The rc record gives no noise figure (ngspice cannot run .noise on the rc netlist), and its
  bandwidth, 379 MHz at slow_hot on the two-row core with the first load, misses 400 MHz. It
  was not rerun on the tracking-load core.
