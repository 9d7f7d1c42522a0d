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
  straps again at both ends of the core. The met4 vss tracks of the pfet driver and of the load
  units take via4s to the riser where they cross the spine.
- inp and inn rise on 3.2 um of met5 beside the vss riser and run along each row on 3.8 um
  met5 trunks over the tails. Each segment's gate straps are fed at the segment's middle by a
  drop of three via2s, four via3s and a met4 column, and met3 runs beside the met2 gate straps
  wherever no other met3 crosses them. Where a riser crosses the other input's trunk, the trunk
  passes under it on met4.
- xp and xn are 0.6 um met4 tracks 7 um apart, narrow because their capacitance sets the bandwidth
  (note Bandwidth of the extracted tracking-load core).
  Met5 risers 28.25 um either side of the centre join the two rows' tracks and pass over the gain
  resistor's outer ends, the sense points, where a 1.4 um met4 bus takes them down.
- The pin lines g0 to g3 run below the nfet driver's local tracks and vcas, 34 um from xp.

A segment is 89.1 um high. Above the nfet gates' driver and its tracks (up to vcas at 35.2 um)
it holds, from the row's edge towards the load:

.. list-table::
   :header-rows: 1

   * - zone
     - height
     - contents
   * - pfet gates' driver
     - 36.4 um to 60.3 um
     - xm14 to xm24 on a vss track at 36.4 um, their tracks from 37.4 um to 45.4 um (hoff, hon, sh,
       qf, qn, pc, copies of g, gb and vbn, then vcr and a vdd copy), the ramp capacitors xc3 and
       xc4 above the tracks at the segment's ends
   * - outputs
     - 62.0 um, 69.0 um
     - xp and xn tracks
   * - load units
     - 74.1 um to 88.5 um
     - unit vdd track (1.6 um) on the ring line, unit vss track (1.2 um), and outwards from the
       centre on each side the on cascode, the off cascode, the load unit and its degeneration;
       vgl runs on the units' gate strap at 87.74 um

The driver's copies of g, gb and vbn join the row's lines once each, on met3 columns that a search
of the segment's met3 places. The on cascodes' gate lines meet at the segment's centre and drop
there to the driver. The middle two drains of each on cascode drop on met3 stubs to the output
track (xn is 8.0 um below the cascode's drain strap, xp 15.0 um). The unit vdd track keeps 4.8 um
from xn, because at 0.4 um it gave xn 153 fF to vdd.

The load band between the rows is 53.5 um high. The centre-tap capacitor (45 um) stands on the
centre line under the vss and input risers. Outwards from it on each side come the gain resistor
half, the keeper (its sink above its cascode), the trim source, the Miller capacitor and its
resistor. The band's vdd, vcas, vgp, vbk and vss tracks run above the capacitors. vdd and vcas
reach the row-end risers, vss reaches the end bars, and two 3.4 um met5 risers 20 um either side
of the centre take vdd from the band's track to both rows' unit vdd tracks.

Budget
------

``python3 layout/core.py`` (``make layout``) prints the budget's figures from the drawn geometry,
with the kit's sheet and via resistances from Magic's sky130A.tech (typical extraction style),
the average-current limits of the sky130_fd_sc_hd technology LEF and the temperature coefficients
of the kit's res_generic and via models, at 85 C. The currents are those of full gain at typical
(254 uA a tail, 125 uA a load unit). The vdd figure is the load units' drop along the bottom row's
unit vdd track, taken as fed at the centre. The drawn track is also fed at the row ends through the
vdd riser, which the figure leaves out. The pin lines' coupling comes from the extracted netlist,
``python3 layout/budget.py build/extracted/core.spice`` after ``make netlist``. The figures below
are those of the tracking-load core at commit 0f22c84, from its extracted layout where they need
capacitance and from its drawn geometry otherwise.

.. list-table::
   :header-rows: 1

   * - figure
     - budget
     - drawn core
   * - inp, inn noise resistance at full gain
     - 3 ohm
     - 1.27 ohm, 1.19 ohm
   * - inp, inn to the farthest gate
     - 10 ohm
     - 12.75 ohm, 10.14 ohm
   * - xp, xn from an nfet cascode drain to the sense point
     - 1 ohm
     - 46.2 ohm
   * - tail IR rise over the vss port
     - 0.5 mV
     - 1.00 mV (0.38 mV between tails)
   * - load units' vdd drop, difference of the halves
     - 5 mV, 0.5 mV
     - 8.5 mV, 0 mV
   * - worst wire or via against the kit's limit
     - 1
     - 0.26 (the single via3 of a unit's degeneration)
   * - pin lines to xp against xn
     - within 10 %
     - 7.0 % (g0, 0.228 fF against 0.244 fF)

The input, output and tail figures grew from those of the first load's drawing (12.19 ohm,
34.0 ohm, 0.84 mV) because the core is 78 um taller: the input and vss risers are longer, and each
nfet cascode's drain now crosses the pfet driver's zone to reach its track. The output figure was
35.5 ohm with 1 um output tracks and became 46.2 ohm with 0.6 um tracks. The density list also
holds the pfet cascodes' drain stubs (62.5 uA a stub, two a cascode) and the unit vdd and vss
tracks (1 mA on the busiest half row).

Attempts
--------

These attempts were made on the first load's drawing. Each figure is from ``python3 layout/core.py``
on the drawing named.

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
resistance (``make records-rc``). The first noise runs never finished their operating point;
the design note RC record of the drawn core records why (the Sparse solver that .noise needs
cannot factor the rc netlist in time, and KLU, which can, does not run .noise) and gives the gain
and step-law figures with the resistance put back, on the two-row core with the first load.
