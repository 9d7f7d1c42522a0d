Headroom bench crosscheck
=========================

The headroom bench (``benches/headroom.py``) solves the whole circuit at each of the
sixteen pin codes, reads the node voltages by schematic net name, and evaluates VDSAT and
drain current of every judged device in a one-device deck of the same size at the same
VGS, VDS and VBS. It prints three saturation figures and one current figure:

- ``margin_min_mv``, the locked figure: segment, CMFB and output-stage tails, keepers and
  the conducting steering cascodes;
- ``cmfb_margin_mv``: the CMFB output sink that sets the floor of vgp;
- ``signal_margin_min_mv``: every transistor except those listed as exempt in the bench,
  with the reason for each (start-up clamp, pin inverter and switches of the cascode-gate
  driver, the driver's limiters and off-level clamps);
- ``tail_error_pct``: the largest deviation of a segment tail, keeper, CMFB tail or output
  tail from its target current.

Because it never probes ``@m`` parameters in the whole circuit, it works on an extracted
netlist too.

What was run
------------

The bench through signoff at slow_cold, then the same header and netlist with the
bench's ``--probe`` option, which also saves ``@m[vdsat]`` in the whole-circuit runs and
compares every device and code with the one-device value. The start-up file was the one
that signoff writes (``ng_nomodcheck``, ``ngbehavior=hsa``), passed through
``SPICE_USERINIT_DIR``:

.. code-block:: sh

   signoff sim signoff/thovra.toml headroom --corner slow_cold --at vcm=0.9
   SPICE_USERINIT_DIR=INIT SIGNOFF_HEADER=header.spice SIGNOFF_NETLIST=cells.spice \
       SIGNOFF_DIR=. SIGNOFF_VCM=0.9 python3 benches/headroom.py --probe

Only the schematic was run this way. Device parameters cannot be probed in the extracted
core, which is the reason for the one-device method.

Results
-------

Both methods give 116.63 mV for the locked figure and 88.84 mV for the CMFB sink and the
signal-path figure. The largest difference between the one-device VDSAT and the in-circuit
VDSAT over every judged device and code was below 0.001 mV.

Notes
-----

* The figures depend on the start-up file. Without ``ng_nomodcheck`` the kit's models stop
  with ``Pclm is not positive`` for some bins at ss, and without ``ngbehavior=hsa`` the
  first cut's segment tails read 173.79 mV instead of 165.39 mV, so any deck run by hand
  must use the start-up file that signoff writes. The project's scripts write it through
  tools/spice.py.
