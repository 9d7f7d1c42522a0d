# Thovra

Thovra is a low-noise segmented variable-gain amplifier for the SKY130 receive path of an optical link. It sits between the transimpedance stage and the limiting amplifier. Fifteen identical transconductor segments work in parallel, and four static pins set how many of them are on. Each segment keeps its own tail current, so the input pairs that are on add their transconductance in amplitude and their channel noise in power. The input-referred noise therefore falls as the gain rises. The input pairs' own noise falls 3 dB for each doubling of the segment count, and the total falls faster, because the stages after the pairs are referred back through the gain (doc/model.rst).

An off segment steers its tail current to vdd through a second pair of cascodes, so the input pairs always conduct and the input capacitance and tail bias do not move with the gain code. Each segment also carries its own pair of degenerated pfet_01v8 load units, which pfet_01v8_lvt cascodes steer into xp and xn when the segment is on and to ground when it is off, so the load current follows the code and the common-mode loop only trims the spread between units and tails. A driver in each segment moves the nfet cascode gates as complementary ramps near vcas and the pfet cascode gates as an equal pair of ramps near vcr, so a code step commutates both currents together over about 40 ns. The core common mode sits at 8/15 of vdd, which leaves the pfet stack its headroom at slow_hot. The bias block senses the input common mode and builds vcas on a replica of the input device, so the input pairs keep the same drain-source voltage over the input common-mode range. Every block is hand-written SPICE on the sky130A kit, sized from gm/ID and fT tables that `make tables` builds from ngspice sweeps. The core (transconductor and load) is drawn by a gdstk script, and every row is judged on its extracted netlist.

## Block diagram

```
               g3 g2 g1 g0 (8, 4, 2, 1 segments)
                     |
 inp --+--> [ transconductor: 15 segments, each with its load units, ] --+-- xp --> [ output ] --> outp
 inn --+    [ nfet and pfet steering and gate drivers; keepers       ]   +-- xn --> [ stage  ] --> outn
   |                                                                     |
   |                 [ load: two 141 ohm halves, centre tap, trim sources, Cc, tap capacitor ]
   |                       | tap                ^ vgp
   |                       v                    |
   |                 [ CMFB amplifier ] --------+
   |                       ^ vcmref
   +--> [ bias: input CM sense, replica vcas loop, held-drain references ] --> tails, keepers, vcas, vcr, vgl
         ^ iref
```

| block | file | content |
|---|---|---|
| segment | ip/segment.spice | input pair, tail, nfet on and off cascode pairs, two degenerated pfet_01v8 load units, pfet_01v8_lvt on and off cascode pairs, gate driver |
| steer_driver | ip/steer_driver.spice | two equal current-ramped complementary gate drivers with off-level clamps, one on vcas for the nfet cascodes and one on vcr for the pfet cascodes |
| transconductor | ip/transconductor.spice | fifteen segments and the two 25 uA keepers |
| load | ip/load.spice | res_high_po halves with centre tap, pfet_01v8 trim sources, Miller capacitors, centre-tap capacitor |
| core | ip/core.spice | transconductor and load, the drawn block |
| cmfb | ip/cmfb.spice | single-pair CMFB amplifier with pfet_01v8_lvt mirror loads |
| output_stage | ip/output_stage.spice | nfet_01v8_lvt pair with res_high_po loads |
| bias | ip/bias.spice | input common-mode sense, references with held drains, cascoded pfet mirror, vcas loop with 11.6 pF, vcmref at 8/15 of vdd, vcr diode, load-unit gate line vgl on a half-unit replica |
| thovra | ip/thovra.spice | top level |
| layout | layout/core.py | gdstk script that draws the core from the kit's device cells and prints its wiring budget |
| wiring budget | layout/budget.py | resistance, IR drop, current density and pin-line coupling of the drawn wiring, from the kit's values at 85 C |

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | differential input at 0.9 V common mode, from 50 ohm per side |
| outp, outn | output | differential output, about 1.60 V common mode at typical |
| g0, g1, g2, g3 | input | static CMOS gain pins that enable 1, 2, 4 and 8 segments |
| iref | input | reference current of 40 uA to 60 uA, 50 uA nominal, sunk by the pin |
| vdd | supply | 1.71 V to 1.89 V |
| vss | ground | |

The amplifier is non-inverting. A rising inp lowers xp and raises outp, so outp - outn follows inp - inn, and the function bench fails a run where it does not.

## Results

Every figure below comes from `.ci/run` (the `make check` sign-off: `signoff run signoff/thovra.toml` and `signoff run signoff/core.toml`) on a clean clone of commit 1b9ef68. A second `.ci/run` on a clean clone of commit a27d618, after the planted tail-ratio fault was listed in signoff/pending, gave the same figures, SIGNOFF PASS core, SIGNOFF OPEN thovra and CI: passed in 15 min 16 s. The core (transconductor and load) is simulated from its extracted layout, capacitance only, through the merged-finger copy of Magic's netlist (doc/merged_netlist.rst). The bias, CMFB amplifier and output stage are simulated from their schematics, which carry junction areas and wire-load estimates. The model rows come from the model bench of the same run: model_agreement compares the model, fitted to block simulations of the schematics, with the whole circuit on the extracted core, and the gate-resistance row is the model's alone, because the kit's transistor models carry no gate resistance.

The transient benches (function, power, startup, glitch, step_gain) drive the inputs with 1 ns edges through 50 ohm per side. The small-signal benches (noise, gain, steps, cmloop) use an AC source through the same 50 ohm. Rows with an input common-mode range give the worst of 0.8 V, 0.9 V and 1.0 V, and the iref row the worst of 40 uA and 60 uA.

| row | limit | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| noise at full gain (noise.full_nv) | at most 3.0 nV/rtHz | 1.48 | 1.12 | 1.75 | 1.87 |
| noise drop, 1 to 15 segments (noise.drop_db) | at least 9 dB, typical | 16.4 | | | |
| full gain (gain.full_db) | at least 12 dB | 21.6 | 25.4 | 21.9 | 17.8 |
| full gain at input CM 0.8 V and 1.0 V (own row) | at least 12 dB | 21.5 | 25.3 | 21.8 | 17.7 |
| gain range (gain.range_db) | at least 20 dB | 23.5 | 23.5 | 23.4 | 23.5 |
| lowest bandwidth (gain.bw_min_mhz) | at least 400 MHz | 456 | 440 | 421 | 472 |
| step error, 30 mismatch samples (steps.error_db) | at most 0.5 dB | 0.253 | | | 0.277 (own row) |
| step error without mismatch (own row) | at most 0.2 dB | 0.057 | 0.073 | 0.083 | 0.069 |
| CM loop margin, codes 1 to 15 (cmloop.pm_min_deg) | at least 55 deg | 66.1 | 74.2 | 68.7 | 59.7 |
| CM loop margin in mute (cmloop.pm_mute_deg, own row) | at least 55 deg | 61.4 | 67.1 | 63.3 | 57.2 |
| saturation margin, tails and steering (headroom.margin_min_mv) | at least 0 mV, slow_cold | | 74.0 | | |
| saturation margin, every judged device (own row) | at least 50 mV | 109.2 | 73.7 | 71.0 | 77.4 |
| saturation margin at iref 40 uA and 60 uA (own row) | at least 50 mV | 90.8 | 55.5 | 39.0, missed | 37.9, missed |
| tail current error (own row) | at most 5 % | 1.66 | 3.16 | 3.50 | 0.78 |
| supply power at full gain (power.full_mw) | at most 12 mW, typical | 9.63 | | | |
| supply power, largest over the 16 codes (own row) | at most 17 mW, typical | 16.1 (mute) | | | |
| smallest gain step (function.min_step_db) | at least 0.1 dB | 0.593 | 0.589 | 0.592 | 0.594 |
| common-mode shift over codes (function.cm_shift_mv) | at most 25 mV | 3.4 | 4.8 | 4.4 | 2.2 |
| start-up, bias within 1 % (own row) | at most 1.0 us | 0.73 | 0.90 | 0.80 | 0.54 |
| peak supply current at start-up (own row) | at most 11 mA | 6.67 | 6.14 | 6.22 | 10.27 |
| code-step common-mode glitch (own row) | at most 50 mV | 275, missed | 471, missed | 281, missed | 312, missed |
| code-step differential glitch (own row) | at most 3 mV | 2.60 | 4.23, missed | 2.62 | 2.03 |
| gain excursion through single-code steps (own row) | at most 0.5 dB | 2.04, missed | 2.50, missed | 2.26, missed | 0.43 |
| noise at full gain, core configuration (core_noise) | at most 3.0 nV/rtHz | 1.48 | 1.12 | 1.76 | 1.86 |
| model against transistors (model.noise_error_db) | at most 1 dB | 0.007 | 0.007 | 0.009 | 0.023 |
| gate-resistance term at full gain, model (model.gate_nv, own row) | at most 0.2 nV/rtHz | 0.106 | 0.093 | 0.116 | 0.116 |

Every row of the specification is met at every corner. The stretch noise row is met (1.48 nV/rtHz against 2 nV/rtHz at typical), and the stretch step row is missed by its worst sample (0.253 dB against 0.25 dB). The project's rows that are missed stand in signoff/pending with their best figures: the code-step glitches and the gain excursion through single-code steps, which come from the skew between a segment's pfet and nfet crossings (doc/steering_crossings.rst), and the saturation margin at iref 60 uA at the hot corners. Of the planted faults, the layout fault is caught by LVS and the wide input fingers by the gate-resistance row (0.39 to 0.48 nV/rtHz). The half-width tail in the segment schematic is refused by signoff before any bench, because the merged netlist no longer matches the patched schematic, and it is caught by model_agreement (3.68 dB at typical) only with Magic's own netlist; it is listed in signoff/pending.

The whole `.ci/run` took 15 min 56 s on 8 cores, against 24 min 48 s for the first drawn core on Magic's netlist, although the tracking-load core holds 3,494 fingers against 2,419 and the run gained the step_gain bench, a late common-mode start-up case and the iref row. The merged netlist simulates the 30 mismatch samples of the steps bench about 12 times faster and the function transient about 3.4 times faster than Magic's (doc/merged_netlist.rst).

The core is drawn in two rows of segments about the load band and fed from its centre. The vss port sits on a met5 riser that joins both rows' tail straps on the centre line, the inputs rise beside it onto met5 trunks that feed each segment's gate straps at its middle, and xp and xn are sensed at the gain resistor's ends under their met5 risers. Each segment holds, above its input pair and the nfet gates' driver, the pfet gates' driver with its ramp capacitors, its xp and xn tracks, and its load units with their degeneration and the pfet cascodes. The band between the rows holds the centre-tap capacitor on the centre line and, on each side, the gain resistor half, the keeper, the trim source and the Miller capacitor with its resistor. The core is 742 um by 241 um, 178,970 um2 (core.area_um2), with 14,571 fF of extracted wiring capacitance, and passes both DRC decks and LVS in the same run. `make layout` prints the wiring budget of doc/wiring_budget.rst, and four of its figures miss the plan's budget (signoff/pending). The layout is shown in doc/core_layout.png, made by `make plots-layout`.

With the wiring's resistance put back (the rc record, doc/rc_record.rst, on the two-row core with the first load), the lowest bandwidth at slow_hot falls from 407 MHz to 379 MHz and the systematic step error rises from 0.102 dB to 0.133 dB at typical. ngspice cannot run .noise on the rc netlist, so there is no rc noise figure.

The crossings of the specification's ranges were rerun on the extracted core (doc/crossings.rst). Each design failure met so far has a note in doc/, and the design review record is doc/design_review.rst. The datasheet (doc/datasheet.md) collects the rows with the figures that no row holds.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine with ngspice and the sky130A kit under `$PDK_ROOT`. It runs the benches in signoff/thovra.toml at the corners of the locked limits and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Use

```
make sim      # sets up, draws the core, then runs the whole circuit at typical through signoff sim
make check    # sets up, runs the tests, draws the core, signoff run on every configuration, prints signoff/pending
```

Both targets first install the Python packages in requirements.txt (numpy, pytest, gdstk, matplotlib). Other targets:

| target | what it does |
|---|---|
| `make layout` | draws the core into build/gds/core.gds, placing device cells that Magic's generator writes from layout/cells.tcl |
| `make plots-layout` | writes doc/core_layout.png from the GDS |
| `make records-rc` | runs gain and steps at typical and slow_hot with the core's wiring resistance (signoff/records/rc.toml) into build/records/rc; noise does not run on the rc netlist (design note RC record of the drawn core) |
| `make sim-all` | runs every bench at typical on the extracted core |
| `make netlist` | extracts the drawn core and writes the merged-finger netlist that the sign-off simulates (tools/merge_fingers.py) |
| `make crossings` | runs every block's shortest bench at the crossing corners of signoff/crossings/thovra.toml, on the extracted core |
| `make tables` | writes the gm/ID tables to build/tables |
| `make device-noise` | runs the one-device noise checks of the input and output devices |
| `make records` | runs the datasheet's compression, offset, supply-rejection and input common-mode benches (signoff/records/thovra.toml) into build/records |
| `make model-sweep` | compares the model with the extracted circuit over N = 1 to 15 and source resistances of 0 to 500 ohm a side |
| `make model-steps` | measures the segment spread with 30 seeds and runs the model's step law over 1000 mismatch draws |
| `make plots` | writes the datasheet's curves into doc/ from sign-off runs (the noise plot reads the output of `make model-sweep`) |

The whole `make check` took 16 minutes on 8 cores, most of it in the transients and the 60 mismatch samples of the step law on the extracted core. CI runs `.ci/run`, which calls `make check`.
