Core floorplan and wiring budget
================================

Floorplan
---------

The core is drawn by layout/core.py in two rows of ten segment sites, with the load band between
them and the top row mirrored, so that both rows face the load with their xp and xn tracks. Each
row holds a dummy segment at either end. The fifteen segments and one inner dummy fill the sixteen
inner sites, and every gain group is point-symmetric about the centre of the core:

.. list-table::
   :header-rows: 1

   * - row
     - sites 1 to 8, left to right
   * - top
     - g3, g2, g3, dummy, g1, g3, g2, g3
   * - bottom
     - g3, g2, g3, g1, g0, g3, g2, g3

g0 cannot sit on the centre point, so it stands next to it, opposite the inner dummy. A 32 um
spine on the centre line of each row carries the risers that feed the rows from the centre:

- The vss port sits halfway up a 16 um met5 riser that joins the two rows' tail straps (met5,
  9.2 um, over the tails, with the met4 ground track beside it). Met4 and met5 bars join the
  straps again at both ends of the core.
- inp and inn rise on 3.2 um of met5 beside the vss riser and run along each row on 3.8 um
  met5 trunks over the tails. Each segment's gate straps are fed at the segment's middle by a
  drop of three via2s, four via3s and a met4 column, and met3 runs beside the met2 gate straps
  wherever no other met3 crosses them. Where a riser crosses the other input's trunk, the trunk
  passes under it on met4.
- xp and xn are 1 um met4 tracks 6 um apart, narrow because their capacitance sets the bandwidth.
  The gain resistor's outer ends, where the output stage senses them, drop to them on 3 um of
  met3, and met5 risers join the two rows' output tracks.
- The load's vdd is a 5.6 um met4 track over the degeneration resistors, labelled at the centre,
  with six vias a resistor.
- The pin lines g0 to g3 run below the driver's local tracks and vcas, about 14 um from xp.
- Met3 runs over the load sources' met2 source straps, which carry most of each side's current.

Every segment keeps a 12.8 um band between its row and the load for the next revision's load
units, degeneration resistors and steering cascodes. Its height follows the cells that Magic's
generator draws from the RESERVED table of layout/core.py, and all eight cells fit side by side
in one pitch.

Budget
------

``python3 layout/core.py`` (``make layout``) prints the budget's figures from the drawn geometry,
with the kit's sheet and via resistances from Magic's sky130A.tech (typical extraction style),
the average-current limits of the sky130_fd_sc_hd technology LEF and the temperature coefficients
of the kit's res_generic and via models, at 85 C. The currents are those of full gain at typical
(254 uA a tail, 2.03 mA a load side). The pin lines' coupling comes from the extracted netlist,
``python3 layout/budget.py build/extracted/core.spice`` after ``signoff extract signoff/core.toml
core``. The figures below are those of the drawn core at commit ae8955c, from its extracted layout
where they need capacitance and from its drawn geometry otherwise.

.. list-table::
   :header-rows: 1

   * - figure
     - budget
     - drawn core
   * - inp, inn noise resistance at full gain
     - 3 ohm
     - 1.06 ohm, 0.99 ohm
   * - inp, inn to the farthest gate
     - 10 ohm
     - 12.19 ohm, 9.58 ohm
   * - xp, xn from a cascode drain to the sense point
     - 1 ohm
     - 34.0 ohm
   * - tail IR rise over the vss port
     - 0.5 mV
     - 0.84 mV (0.37 mV between tails)
   * - load vdd drop, difference of the halves
     - 5 mV, 0.5 mV
     - 3.72 mV, 0 mV
   * - worst wire or via against the kit's limit
     - 1
     - 0.59 (met3 over the load sources' source strap)
   * - pin lines to xp against xn
     - within 10 %
     - 10.0 % (g0, 0.164 fF against 0.180 fF; 9.97 % unrounded)

The farthest inp gate is set by the ABBA pattern, which puts inp's fingers in the outer quarters
of the gate strap, 15 um beyond the feed, and by the met4 bridge that takes the inp trunk under the
inn riser. Of the 34.0 ohm from a drain to the sense point, 14.4 ohm
is the drain's own drop (one via1, one via2, one via3 and 15.5 um of met3); the tracks, risers and
sense drops add 19.6 ohm. Note that the drain drop is in series with the cascode's output and does
not move the sensed voltage. The open figures stand in signoff/pending.

Attempts
--------

Each figure is from ``python3 layout/core.py`` on the drawing named.

- Tail IR rise: 6.38 mV with the port on the bottom strap's centre and the top row fed only
  through 3 um met4 end bars; 0.84 mV with the 16 um centre riser, the port at its middle, the
  straps widened to 9.2 um beyond the row's edge and met5 added to the bars. The script's own figure
  for straps of 15.2 um (drawn but not checked) was 0.67 mV, so the centre riser, which the input
  risers hem in, has to grow before the straps do.
- Farthest gate: 18.7 ohm (inp) with one via2 and one via3 in each drop and 2.8 um trunks; 11.53 ohm
  with the via arrays, 3.8 um trunks and 3.2 um risers; 12.76 ohm once the budget counted the trunk
  bridges; 12.19 ohm with two via4s at each bridge end and 0.6 um met4 drops.
- Current density: 1.30 in the load sources' 0.28 um met2 source strap, counted with half a side's
  current; 0.59 with met3 over the strap and the whole side's current counted.
- Drain to sense point: 19.1 ohm with 6 um met4 tracks 0.7 um apart and met5 over them, which cost
  too much bandwidth (see Output tracks too heavy for the bandwidth); 25.9 ohm with 2 um tracks 5 um
  apart; 34.0 ohm with 1 um tracks 6 um apart. The drain drop was not changed, because the cascode cell leaves room for one via stack on
  its drain.
- Load vdd: 5.42 mV with a 4 um track and four vias a resistor; 3.72 mV with 5.6 um and six.
- Pin-line coupling: 448 % (g3 6.63 fF to xp against 1.21 fF to xn) with the pin lines beside
  the vss track under xp; 6.9 % with them moved below the local tracks; 9.6 % once the output
  tracks were narrowed to 2 um and the vss track under xp taken out; 9.97 % with 1 um tracks.

RC record
---------

signoff/records/rc.toml includes the sign-off configuration and extracts the core with its wire
resistance (``make records-rc``). On the layout of commit f0c62c7 (6 um output tracks), ``signoff
sim signoff/records/rc.toml noise --corner typical -j 1`` extracted a netlist of 132,167 resistors
beside the devices in about 2 minutes. ngspice reached dynamic gmin stepping in the operating point
about 7 minutes later and was still there when signoff's 30-minute limit stopped it. With
``patience = 4`` in the configuration, a second run on the layout of commit c834fd9 entered dynamic
gmin stepping within a minute of starting ngspice and was still in it after 43 minutes, when it was
stopped by hand. No rc figure exists yet, so none of the targets' rc figures is shown here. The
operating point of the rc netlist is the first thing to look at, for example with the resistance
extracted only on the core's larger nets.
