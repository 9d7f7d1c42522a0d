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

The table below is that of the first drawn core, with one pair of load sources. The tracking load of the second revision has so far been run on its schematic only, bench by bench, and its figures and open rows are in signoff/pending and in the design notes on steering crossings and on the code-step glitch.

Every figure below comes from `signoff run signoff/thovra.toml` (the sign-off of `make check`) in `.ci/run` on a clean clone of commit f591ca1, on the present netlists, and a second `.ci/run` on commit e717920 gave the same figures. The run before it, without the model, gave the same figures for every other row. The core (transconductor and load) is simulated from its extracted layout, capacitance only, and the bias, CMFB amplifier and output stage from their schematics, which carry junction areas and an estimate of the vbn wire. The core-alone noise row comes from `signoff run signoff/core.toml` on the same layout. The two model rows come from the model bench in the same run: model_agreement compares the model, fitted to block simulations of the schematics, with the whole circuit on the extracted core, and the gate-resistance row is the model's alone, because the kit's transistor models carry no gate resistance.

The table was made on the one-row core. The core has since been redrawn in two rows about the load (below), and the whole sign-off has not been run on it yet.

The transient benches (function, power, startup, glitch) drive the inputs with 1 ns edges through 50 ohm per side. The small-signal benches (noise, gain, steps, cmloop) use an AC source through the same 50 ohm, where edges do not apply. Rows with an input common-mode range give the worse of 0.8 V and 1.0 V (and 0.9 V where marked).

| row | limit | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| noise at full gain (noise.full_nv) | at most 3.0 nV/rtHz | 1.48 | 1.12 | 1.76 | 1.87 |
| noise drop, 1 to 15 segments (noise.drop_db) | at least 9 dB, typical | 16.8 | | | |
| full gain (gain.full_db) | at least 12 dB | 21.0 | 24.9 | 21.3 | 17.3 |
| full gain at input CM 0.8 V and 1.0 V (own row) | at least 12 dB | 21.0 | 24.8 | 21.2 | 17.2 |
| gain range (gain.range_db) | at least 20 dB | 23.4 | 23.4 | 23.4 | 23.4 |
| lowest bandwidth (gain.bw_min_mhz) | at least 400 MHz | 491 | 459 | 445 | 521 |
| step error, 30 mismatch samples (steps.error_db) | at most 0.5 dB | 0.215 | | | 0.214 (own row) |
| step error without mismatch (own row) | at most 0.2 dB | 0.102 | 0.111 | 0.135 | 0.111 |
| CM loop margin, codes 1 to 15 (cmloop.pm_min_deg) | at least 55 deg | 73.8 | 76.0 | 75.9 | 71.7 |
| CM loop margin in mute (cmloop.pm_mute_deg, own row) | at least 55 deg | 67.5 | 70.6 | 70.3 | 64.7 |
| saturation margin, tails and steering (headroom.margin_min_mv) | at least 0 mV, slow_cold | | 116.7 | | |
| saturation margin, every judged device, input CM 0.8 V to 1.0 V (own row) | at least 50 mV | 123.9 | 77.8 | 76.3 | 112.0 |
| tail current error, input CM 0.8 V and 1.0 V (own row) | at most 5 % | 1.40 | 2.10 | 2.76 | 1.10 |
| supply power at full gain (power.full_mw) | at most 12 mW, typical | 9.76 | | | |
| smallest gain step (function.min_step_db) | at least 0.1 dB | 0.591 | 0.587 | 0.587 | 0.591 |
| common-mode shift over codes (function.cm_shift_mv) | at most 25 mV | 9.3 | 10.0 | 11.2 | 9.4 |
| start-up, bias within 1 % (own row) | at most 1.0 us | 0.85 | 1.06 | 0.91 | 0.65 |
| code-step common-mode glitch (own row) | at most 50 mV | 816 | 841 | 725 | 793 |
| code-step differential glitch (own row) | at most 3 mV | 11.2 | 14.7 | 12.5 | 8.6 |
| noise at full gain, core configuration (core_noise) | at most 3.0 nV/rtHz | 1.12 to 1.87 over the four corners | | | |
| model against transistors (model.noise_error_db) | at most 1 dB | 0.002 | 0.025 | 0.032 | 0.021 |
| gate-resistance term at full gain, model (model.gate_nv, own row) | at most 0.2 nV/rtHz | 0.106 | 0.093 | 0.116 | 0.116 |

The stretch rows are printed and gate nothing. Both are met: full-gain noise at typical is 1.48 nV/rtHz against 2 nV/rtHz, and the worst of the 30 step-error samples is 0.215 dB against 0.25 dB.

The datasheet (doc/datasheet.md) collects these rows with the figures that no row holds (compression, offset, supply rejection, input common-mode range) and the curves. The model (doc/model.rst) predicts the full-gain noise within 0.03 dB of the transistors at every corner from block simulations at the same corner, and its gate-resistance term stands for what the kit's models leave out.

Four project rows are missed and stand in signoff/pending with their best figures: start-up at slow_cold, both code-step glitch rows, and the saturation margin at 60 uA of iref at slow_cold, where the CMFB amplifier's output sink has 29 mV. The start-up, peak-current and iref figures of the bias block's revision are in the note "Bias start-up with a late input common mode, and the iref range", from single-bench runs. The common-mode loop slews vgp too slowly for a code step of up to 1.9 mA a side, and the same late settling sets the start-up figure. Their design notes in doc/ record the attempts so far.

The core is drawn in two rows of segments about the load band and fed from its centre. The vss port sits on a met5 riser that joins both rows' tail straps on the centre line, the inputs rise beside it onto met5 trunks that feed each segment's gate straps at its middle, and xp and xn are sensed at the gain resistor's ends under their met5 risers. Each segment holds, above its input pair and the nfet gates' driver, the pfet gates' driver with its ramp capacitors, its xp and xn tracks, and its load units with their degeneration and the pfet cascodes. The band between the rows holds the centre-tap capacitor on the centre line and, on each side, the gain resistor half, the keeper, the trim source and the Miller capacitor with its resistor. The design note Core floorplan and wiring budget gives the arrangement and the budget's figures, which `make layout` prints. The layout is shown in doc/core_layout.png, made by `make plots-layout`.

`signoff run -j 2 signoff/core.toml` on commit 0f22c84 gave SIGNOFF PASS. The core is 742 um by 241 um, 178,970 um2 (core.area_um2, from its LVS), and carries 14,571 fF of extracted wiring capacitance. It passes both DRC decks with no violation, matches LVS (658 devices, 17 ports) and gives core_noise of 1.44 nV/rtHz at typical and 1.10 to 1.80 nV/rtHz over the four corners, and its planted layout fault (the g0 segment's on-cascode drains crossed) is caught by LVS. On the same drawing the gain bench at slow_hot (`signoff sim signoff/thovra.toml gain --corner slow_hot`, extracted core, the other blocks on their schematics) gave a full gain of 22.86 dB and a lowest bandwidth of 401.3 MHz at the 0.9 V input common mode (405.5 MHz at 0.8 V, 391.3 MHz at 1.0 V), against 532 MHz on the schematic, so the bandwidth row is met with almost no margin (note Bandwidth of the extracted tracking-load core). The noise bench at typical on the same extracted core gave 1.44 nV/rtHz at full gain and a noise drop of 15.8 dB. In the run of the table, the two planted circuit faults of signoff/thovra.toml were caught: input devices of 8 fingers of 12 um by the gate_resistance row (0.39 to 0.48 nV/rtHz), and a segment schematic with its tail at half width by model_agreement (3.4 dB to 3.9 dB).

Before the corners were closed, every block's shortest bench was run at six crossings of the supply, temperature, process and passive corners (doc/crossings.rst, schematic). Each design failure met so far has a note in doc/, and the design review record is doc/design_review.rst.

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
| `make crossings` | runs every block's shortest bench at the crossing corners of signoff/crossings/thovra.toml, on the schematic |
| `make tables` | writes the gm/ID tables to build/tables |
| `make device-noise` | runs the one-device noise checks of the input and output devices |
| `make records` | runs the datasheet's compression, offset, supply-rejection and input common-mode benches (signoff/records/thovra.toml) into build/records |
| `make model-sweep` | compares the model with the extracted circuit over N = 1 to 15 and source resistances of 0 to 500 ohm a side |
| `make model-steps` | measures the segment spread with 30 seeds and runs the model's step law over 1000 mismatch draws |
| `make plots` | writes the datasheet's curves into doc/ from sign-off runs (the noise plot reads the output of `make model-sweep`) |

The whole `make check` took 26 to 27 minutes on 8 cores, most of it in the 60 mismatch samples of the step law and the transients on the extracted core. CI runs `.ci/run`, which calls `make check`.
