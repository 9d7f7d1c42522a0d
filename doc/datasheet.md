# Thovra datasheet

Thovra is a low-noise variable-gain amplifier for the SKY130 receive path of an optical link. It takes the differential output of the transimpedance stage and drives the limiting amplifier. Fifteen identical transconductor segments work in parallel on their own tail currents, and four static pins set how many are on. The gain runs from -2.4 dB with one segment to 21.0 dB with fifteen, and the input-referred noise falls from 13.5 nV/rtHz to 1.48 nV/rtHz as the gain rises (typical, 10 MHz).

Every figure below names its source. "Extracted" is the whole circuit with the core (transconductor and load) from its extracted layout, capacitance only, and the bias, CMFB amplifier and output stage from their schematics. "Model" is the Python model of doc/model.rst, fitted to block simulations at the same corner. The sign-off runs are `signoff run signoff/thovra.toml` and `signoff run signoff/core.toml` (`make check`, and CI on a clean clone).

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

An off segment steers its tail current to vdd through a second pair of cascodes, so every input pair conducts at every code, and the input capacitance and the tail bias do not move with the gain code. Each segment's own pfet load units are steered into xp and xn when it is on and to ground when it is off, so the load current follows the code and the common-mode loop only trims the spread. An off unit's current goes to ground, so the supply current rises as segments turn off and is largest in mute. A code step commutates a segment's currents over about 40 ns.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, 0.9 V common mode, from 50 ohm a side |
| outp, outn | output | differential output, 1.60 V common mode at typical, non-inverting |
| g0, g1, g2, g3 | input | static CMOS gain pins, enabling 1, 2, 4 and 8 segments |
| iref | input | reference current of 40 uA to 60 uA (50 uA nominal), sunk by the pin |
| vdd | supply | 1.71 V to 1.89 V |
| vss | ground | |

The gain code is g0 + 2 g1 + 4 g2 + 8 g3, and equals the number of segments on. Code 0 mutes the amplifier and holds the output common mode.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.71 V to 1.89 V |
| Temperature | -40 C to 85 C |
| Input common mode | 0.8 V to 1.0 V, 0.9 V nominal (the full-gain, saturation and tail-current rows are judged at both ends, the other rows at 0.9 V) |
| Source | 50 ohm a side, differential |
| Load | the limiting amplifier's input pair (a copy of the output stage's pair on a 1 mA tail, on its own supply) |
| Reference current | 40 uA to 60 uA into iref, 50 uA nominal (the saturation row is also judged at 40 uA and 60 uA, the other rows at 50 uA) |
| Gain pins | static CMOS levels, vss or vdd |

The iref range is judged by the signal_headroom_iref row (headroom bench at iref 40 uA and 60 uA, input common mode 0.8 V to 1.0 V). At 40 uA every judged device keeps its 50 mV at every corner. At 60 uA the row is missed at slow_hot and fast_hot, where the CMFB tail and a load unit, whose currents rise with iref, keep under 50 mV (main figures below).

The sign-off corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.71 V, -40 C, high passives), slow_hot (ss, 1.71 V, 85 C, high passives) and fast_hot (ff, 1.89 V, 85 C, low passives). Mismatch rows use 30 fixed-seed samples.

## Main figures

Rows marked "own" are the project's rows beside the specification's. Noise is input-referred at 10 MHz with the 50 ohm source noise excluded, unless the row says otherwise. Every figure comes from `.ci/run` on a clean clone of commit 1b9ef68 (16 minutes on 8 cores): "thovra" is its `signoff run signoff/thovra.toml` and "core" its `signoff run signoff/core.toml`. The core is extracted (capacitance only, merged-finger netlist) and the other blocks are schematics.

| Row | Limit | Typical | Worst | Corner of worst | Source | Run |
|---|---|---|---|---|---|---|
| noise at full gain | at most 3.0 nV/rtHz | 1.48 | 1.87 | fast_hot | extracted | thovra |
| noise at full gain, stretch | at most 2.0 nV/rtHz at typical | 1.48 | 1.48 | typical | extracted | thovra |
| noise drop from 1 to 15 segments, source included | at least 9 dB at typical | 16.4 | 16.4 | typical | extracted | thovra |
| full gain | at least 12 dB | 21.6 | 17.8 | fast_hot | extracted | thovra |
| full gain at input common mode 0.8 V and 1.0 V (own) | at least 12 dB | 21.5 | 17.7 | fast_hot, 0.8 V | extracted | thovra |
| gain range, 1 to 15 segments | at least 20 dB | 23.5 | 23.4 | slow_hot | extracted | thovra |
| lowest -3 dB bandwidth over codes 1 to 15 | at least 400 MHz | 456 | 421 | slow_hot | extracted | thovra |
| step error against 20 log10(N), 30 samples | at most 0.5 dB | 0.253 (worst sample) | 0.253 | typical | extracted | thovra |
| step error, stretch | at most 0.25 dB | 0.253, missed | 0.253 | typical | extracted | thovra |
| step error, 30 samples at fast_hot (own) | at most 0.5 dB | | 0.277 | fast_hot | extracted | thovra |
| step error without mismatch (own) | at most 0.2 dB | 0.057 | 0.083 | slow_hot | extracted | thovra |
| CM loop phase margin, codes 1 to 15 | at least 55 deg | 66.1 | 59.7 | fast_hot | extracted | thovra |
| CM loop phase margin in mute (own) | at least 55 deg | 61.4 | 57.2 | fast_hot | extracted | thovra |
| saturation margin of tails and steering devices | at least 0 mV at slow_cold | | 74.0 | slow_cold | extracted | thovra |
| saturation margin of every judged device, input CM 0.8 V to 1.0 V (own) | at least 50 mV | 109.2 | 71.0 | slow_hot, 0.8 V | extracted | thovra |
| saturation margin of every judged device at iref 40 uA and 60 uA (own) | at least 50 mV | 90.8 | 37.9, missed | fast_hot, 60 uA | extracted | thovra |
| tail current error, input CM 0.8 V and 1.0 V (own) | at most 5 % | 1.66 | 3.50 | slow_hot, 1.0 V | extracted | thovra |
| supply power at full gain | at most 12 mW at typical | 9.63 | 9.63 | typical | extracted | thovra |
| supply power, largest over the 16 codes (own) | at most 17 mW at typical | 16.1 | 16.1 | typical, mute | extracted | thovra |
| smallest gain step in the whole-circuit transient | at least 0.1 dB | 0.593 | 0.589 | slow_cold | extracted | thovra |
| common-mode shift over the 16 codes | at most 25 mV | 3.4 | 4.8 | slow_cold | extracted | thovra |
| model against transistors, full-gain noise | at most 1 dB | 0.007 | 0.023 | fast_hot | model and extracted | thovra |
| gate-resistance term at full gain (own) | at most 0.2 nV/rtHz | 0.106 | 0.116 | slow_hot, fast_hot | model | thovra |
| start-up, bias within 1 % after the supply ramp, a forced restart or a late input common mode (own) | at most 1.0 us | 0.73 | 0.90 | slow_cold | extracted | thovra |
| peak supply current at start-up (own) | at most 11 mA | 6.67 | 10.27 | fast_hot | extracted | thovra |
| code-step common-mode glitch (own) | at most 50 mV | 275, missed | 471, missed | slow_cold | extracted | thovra |
| code-step differential glitch (own) | at most 3 mV | 2.60 | 4.23, missed | slow_cold | extracted | thovra |
| gain excursion through single-code steps, 10 MHz signal (own) | at most 0.5 dB | 2.04, missed | 2.50, missed | slow_cold | extracted | thovra |
| noise at full gain, core configuration (core_noise) | at most 3.0 nV/rtHz | 1.48 | 1.86 | fast_hot | extracted | core |

Every row of the specification is met at every corner. The project's rows that are missed stand in signoff/pending with their best figures.

With the wiring's resistance put back (doc/rc_record.rst, on the two-row core with the first load, not rerun on this core) the lowest bandwidth at slow_hot is 379 MHz against 407 MHz capacitance only, and the systematic step error 0.133 dB against 0.102 dB at typical and 0.165 dB against 0.137 dB at slow_hot. ngspice cannot run .noise on the rc netlist, so no rc noise figure exists.

## Gain and noise by code

This table and the first four curves are from the first drawn core, with one pair of load sources. `make plots` and `make model-sweep` were not rerun on the tracking-load core. Typical corner. The gain is from `make plots` (gain bench, extracted). The noise is the amplifier's own with a noiseless 50 ohm source, from `make model-sweep` (extracted, with the model beside it).

| Code (segments on) | 1 | 2 | 4 | 8 | 15 |
|---|---|---|---|---|---|
| gain at 10 MHz, dB | -2.41 | 3.60 | 9.61 | 15.60 | 21.01 |
| -3 dB bandwidth, MHz | 502 | 502 | 501 | 498 | 491 |
| input noise, nV/rtHz | 13.48 | 7.20 | 3.99 | 2.32 | 1.48 |
| input noise, model, nV/rtHz | 13.42 | 7.17 | 3.98 | 2.32 | 1.48 |

The noise falls by more than 3 dB for each doubling of N, because the stages after the input pairs are referred back through N times the segment transconductance and fall as 1/N^2. With the 50 ohm source's own noise counted, the doublings gain 5.4 dB, 4.8 dB and 4.0 dB, and with 500 ohm a side 4.6 dB, 3.3 dB and 1.7 dB (doc/model.rst).

## Curves

Gain against frequency at every code, typical, extracted (`make plots`):

![gain against frequency](gain_frequency.png)

Input noise against N at typical, transistors (extracted) beside the model and a line falling 3 dB a doubling (`make model-sweep`, then `make plots`):

![noise against N](noise_n.png)

Step-law deviation of the 30 mismatch samples at typical, extracted (`make plots`):

![step error](step_error.png)

Common-mode loop phase margin at every code and corner, extracted (`make plots`):

![CM loop margin](cm_margin.png)

The drawn core (`make plots-layout`):

![core layout](core_layout.png)

## Integration figures

These figures have no row. The Run column names each figure's run and the core it ran on. The first drawn core's figures (one row of segments, one pair of load sources) come from benches that `make records` ran on its sign-off netlists (extracted core), with the run folder under build/records; `make records` was not rerun on the tracking-load core, which ships. The tracking-load core's figures come from the sign-off in .ci/run at commit 1b9ef68 (extracted core).

| Figure | Typical | Range over the corners | Run |
|---|---|---|---|
| input 1 dB compression, code 1 | 165 mVpp | 145 (slow_cold) to 185 (slow_hot) | compression bench, four corners, first drawn core |
| output at input compression, code 1 | 111 mVpp | 80 (fast_hot) to 154 (slow_cold) | compression bench, first drawn core |
| input 1 dB compression, code 15 | 64 mVpp | 47 (slow_cold) to 83 (fast_hot) | compression bench, first drawn core |
| output at input compression, code 15 | 643 mVpp | 541 (fast_hot) to 751 (slow_hot) | compression bench, first drawn core |
| output offset, sigma over 30 samples, mute / code 1 / code 15 | 6.1 / 6.4 / 8.0 mV | largest sample 20.1 / 20.5 / 16.0 mV | offset bench, 30 samples at typical, first drawn core |
| supply rejection at 10 MHz, differential, input-referred, code 1 / 15 | not recorded on the tracking-load core | lower than the first drawn core's, so that core's 78 / 80 dB does not apply | supply bench not rerun on the tracking-load core |
| supply to output common mode, input-referred, code 1 / 15 | -2.2 / 21.3 dB | -6.0 to 25.3 dB | supply bench, first drawn core |
| input common-mode range, full gain within 1 dB of its 0.9 V value | 0.62 V to 1.48 V | 0.69 V to 1.36 V at every corner | cmrange bench, four corners, first drawn core |
| start-up, bias within 1 % after the supply ramp | 0.73 us | 0.54 us (fast_hot) to 0.90 us (slow_cold) | startup row, tracking-load core |
| area of the drawn core | 178,970 um2 | | core.area_um2 of `signoff run signoff/core.toml`, tracking-load core |
| supply power at full gain | 9.63 mW | 16.1 mW in mute | power rows of the sign-off, tracking-load core |

- Compression is measured on the fundamental of a 10 MHz sine through the 50 ohm source, as differential peak-to-peak voltage at the pins.
- The output offset comes mostly from the output stage and the load, because mute already carries 6 mV. Referred to the input, the code-15 sigma is about 0.7 mV.
- Only vdd carries ripple in the supply bench. The output common mode follows vdd at about 0.97 V/V through the output stage's resistor loads, so the common-mode figure is small at code 1. The limiting amplifier must reject it.
- The common-mode range beyond 0.8 V to 1.0 V is judged by gain only. The saturation margins are verified from 0.8 V to 1.0 V (signal_headroom row).
- The bias, CMFB amplifier and output stage are not drawn, so the IP's area is the core's plus theirs. An off segment's tail current flows to vdd through its off cascodes and its load units' current to ground, so the supply current is largest in mute (16.1 mW at typical against 9.63 mW at full gain).

## Change from the bipolar form

The technique comes from bipolar audio preamplifiers, whose input stage is N identical transistors in parallel. Leach's report (Noise Relations for Parallel Connected Transistors) works out both forms, and Thovra departs from the bipolar one as follows.

- In a bipolar stage the base current carries shot and flicker noise, so paralleling at a fixed total current reduces only the noise of the base spreading resistance, and at a fixed current per device an optimum N exists once the source resistance counts (sections 1.2 to 1.4). A MOSFET has no gate current noise, and N MOSFETs sharing one fixed current are only one wider device (section 2.1). Thovra therefore keeps the current of every device constant (section 2.2) and switches whole segments, each with its own tail.
- The bipolar input current noise grows with N. Thovra's only input current term is the channel noise flowing into the gate capacitance, and an off segment keeps its pair biased, so that capacitance and this term stay the same at every code.
- The base spreading resistance becomes the gate resistance. The kit's MOS models carry none, so the input devices are split into 48 fingers of 2 um each, contacted at one end, and the model carries the term from the finger geometry (0.11 nV/rtHz at full gain, against the project's 0.2 nV/rtHz row).
- At a constant current per device, the stage current of the report's circuit grows with N. Here the off segments' tail current is steered to vdd instead of switched off, so the input's capacitance and bias do not move with the gain. Each segment's load units follow it, into the load when it is on and to ground when it is off, so the supply current is largest in mute, where every unit's current goes to ground.

## Not built

- The automatic gain loop of a later version, which closes a peak detector and a small controller around the gain pins, is not part of this IP. The pins are static, and there is no clocked logic.
- Four of the project's own rows are missed and stand in signoff/pending: the code-step common-mode and differential glitches, the gain excursion through single-code steps, and the saturation margin at iref 60 uA at the hot corners. The first three come from the skew between a segment's pfet and nfet crossings (doc/steering_crossings.rst).
- Only the core is drawn. The bias, CMFB amplifier and output stage are judged from their schematics, with junction areas and wire-load estimates.
- The rc record gives the bandwidth and step law with the wiring's resistance on the two-row core with the first load, and no noise figure (doc/rc_record.rst).
