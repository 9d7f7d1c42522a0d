RC record of the drawn core
===========================

The sign-off simulates the drawn core with its wiring capacitance only. The rc record puts the
wiring's resistance back: signoff/records/rc.toml includes the sign-off configuration and
extracts the core with ``parasitics = "rc"``, and ``make records-rc`` runs its benches into
build/records/rc. The figures below are from the two-row core of commit b9ea0dd, with the bias,
CMFB amplifier and output stage on their schematics in every run.

Every rc run must give ``-D core_netlist=`` (empty). Without it, signoff/thovra.toml's
``extracted`` key makes signoff simulate the merged capacitance-only netlist, and the rc setting
has no effect. With it, the run folder's netlists/core.spice holds 129,123 resistors, 8,659
capacitors and 2,817 device instances, against no resistor in build/extracted/core_merged.spice.

Netlist
-------

Magic's rc extraction of the core takes about 2 minutes and writes 125,172 resistors on 81,577
nodes. The netlist that signoff simulates has 129,123 resistors on 15,057 nodes. Its resistor
values run from 0.027 ohm to 9.9e14 ohm. 10,197 of them are over 1 Gohm and 677 under 1 ohm,
and the busiest node (a piece of vss) has 152 resistors. We did not change this netlist, because
signoff writes it inside the run and the record must show the extraction as it is.

Operating point
---------------

The operating point needs gmin stepping even on the capacitance-only netlist. The direct Newton
iteration fails after its 100 iterations, and dynamic gmin stepping then converges, 638
iterations in all at full gain at typical. The rc netlist takes the same path, so whether a run
finishes depends on how long the solver takes for each factorization of the larger matrix.

The attempts, each an ``op`` at full gain at typical on the rc netlist of the noise bench's run
folder (build/rc_scratch, one ngspice thread, started with signoff's own start-up file):

.. list-table::
   :header-rows: 1

   * - solver and settings
     - what was seen
   * - Sparse 1.3, default options (the noise deck as signoff runs it)
     - dynamic gmin stepping, no operating point after 13 minutes, stopped (a run on the layout of
       commit c834fd9 stayed in it for 43 minutes)
   * - Sparse 1.3, default options, ``op`` alone
     - dynamic gmin stepping, no operating point after 14 minutes, stopped
   * - Sparse 1.3, ``.nodeset`` of all 15,117 nodes from the KLU solution below
     - no operating point after 29 minutes, stopped
   * - KLU (``.options klu``)
     - converged: 992 iterations, 92 s of analysis (53 s factoring, 34 s loading)

KLU reached the node voltages of the capacitance-only netlist within 8 mV
(vgp 367 mV against 375 mV, xp and xn 1.072 V and 1.069 V against 1.071 V). Sparse 1.3 did not
finish even when started from that solution, so most of its time must go into ordering and
factoring this matrix rather than into the iteration count, and an option that only shortens
the stepping cannot save it. On the capacitance-only netlist, where each try takes a second, ``noopiter`` cut the iterations from
638 to 537 and ``gminfactor=3`` to 505, while source stepping alone (``gminsteps=0``) took 982.
These were not carried over to the rc runs.

The gain and steps decks already set ``.options klu``, so their rc runs converge at every pin
code with no change. The noise deck cannot: ngspice-45 stops ``.noise`` under KLU with "Noise
simulation is not (yet) supported with 'option KLU'", and under Sparse 1.3 the operating point
does not finish. No rc noise figure exists for this core, and signoff/pending says so.

Settings for the next rc runs
-----------------------------

- Give ``-D core_netlist=`` and check that netlists/core.spice in the run folder holds the
  resistors.
- Solve with KLU. The gain and steps decks carry ``.options klu``, which is what made their
  operating points converge, and rc.toml needs no ``[spice]`` options for them.
- Keep ``patience = 4``, because one run of fifteen codes takes 22 to 24 minutes.
- Give ``--samples 0`` to the steps bench, or the 30 mismatch samples of the
  step_error_fast_hot row run too.
- Expect no rc noise figure from ngspice-45 on a netlist of this size.

Figures
-------

Each rc figure is from ``signoff sim signoff/records/rc.toml BENCH --corner C -D core_netlist=
--samples 0 --out build/records/rc/BENCH_C``, and each capacitance-only figure from ``signoff sim
signoff/thovra.toml BENCH --corner C`` into the folder named, both on the extracted core.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - limit
     - rc
     - capacitance only
   * - full-gain noise (noise.full_nv)
     - typical
     - at most 3.0 nV/rtHz
     - none (see above)
     - 1.48 (build/run/c_noise)
   * - full-gain noise (noise.full_nv)
     - slow_hot
     - at most 3.0 nV/rtHz
     - none
     - 1.76 (build/run/c_noise)
   * - full-gain noise (noise.full_nv)
     - fast_hot
     - at most 3.0 nV/rtHz
     - none
     - 1.88 (build/run/c_noise_fh)
   * - full gain (gain.full_db)
     - slow_hot
     - at least 12 dB
     - 21.65 (build/records/rc/gain_slow_hot)
     - 21.31 (build/run/c_gain_sh)
   * - gain range (gain.range_db)
     - slow_hot
     - at least 20 dB
     - 23.36
     - 23.38
   * - lowest bandwidth (gain.bw_min_mhz)
     - slow_hot
     - at least 400 MHz
     - 379.4, missed
     - 407.3
   * - step error without mismatch (steps.error_db)
     - typical
     - at most 0.2 dB
     - 0.133 (build/records/rc/steps_typical)
     - 0.102 (build/run/c_steps)
   * - step error without mismatch (steps.error_db)
     - slow_hot
     - at most 0.2 dB
     - 0.165 (build/records/rc/steps_slow_hot)
     - 0.137 (build/run/c_steps_sh)

The rc gain run was given ``--at vcm=0.9`` to fit one run of fifteen codes into the time there
was, so it has no figure at 0.8 V or 1.0 V. The capacitance-only run at slow_hot gave a lowest
bandwidth of 409.4 MHz at 0.8 V and 403.5 MHz at 1.0 V beside the 407.3 MHz at 0.9 V.

The wiring resistance costs 28 MHz (7 %) of the lowest bandwidth at slow_hot, which takes it
from 407 MHz to 379 MHz, below the specification's 400 MHz and far from the 450 MHz target.
Both netlists give their lowest bandwidth at code 15, and the rc run loses 26 MHz to 28 MHz at
every code. The full gain rises by 0.34 dB. The step error grows from 0.102 dB to 0.133 dB at
typical, which still meets the 0.15 dB target, and from 0.137 dB to 0.165 dB at slow_hot, which
does not. The operating point moves by a few millivolts, and the
rc netlist gives an output offset of 5.5 mV at typical (outp 1.5957 V, outn 1.6012 V), where the
capacitance-only netlist gives none. The open bandwidth row stands in signoff/pending under
thovra_rc.

Run times
---------

Each time is from the run folder's files, with three ngspice processes of ours and other
work on the machine:

.. list-table::
   :header-rows: 1

   * - run
     - extraction
     - simulation
   * - rc steps at typical (fifteen operating points and AC points)
     - 1.7 minutes
     - 21.7 minutes
   * - rc steps at slow_hot
     - 1.8 minutes
     - 19.2 minutes
   * - rc gain at slow_hot, 0.9 V (fifteen operating points and AC sweeps)
     - 1.5 minutes
     - 23.6 minutes
   * - KLU operating point at full gain at typical, scratch deck
     - (netlist reused)
     - 1.7 minutes, of which 92 s analysis
   * - capacitance-only noise, gain or steps, one corner
     - seconds
     - under 1 minute

A whole rc gain run at one corner, with its three input common modes, takes about 25 minutes
with ``-j 3``, and about 75 minutes one after another. ``make records-rc`` now runs gain and
steps at typical and slow_hot with ``-D core_netlist=`` and ``--samples 0`` into
build/records/rc/BENCH_CORNER, and leaves the noise bench out.
