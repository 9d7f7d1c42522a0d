Output tracks too heavy for the bandwidth
=========================================

With xp and xn drawn as 6 um met4 tracks 0.7 um apart, doubled by met5 away from the centre, the
gain bench on the extracted core (``signoff sim signoff/thovra.toml gain --corner slow_hot``, the
rest of the circuit on its schematic) gave a lowest bandwidth of 340.9 MHz to 345.0 MHz over the
input common modes, against the specification's 400 MHz. The one-row core had given 445 MHz there.

Cause
-----

The extraction put 222 fF between xp and xn, which counts twice for a differential signal, and
302 fF from xp to vss. The tracks had been widened for the wiring budget's 1 ohm from a drain to
the sense point, but a segment's drain is a current source, so the track's resistance does not
move the sensed voltage while its capacitance loads it.

Fix
---

The output tracks were narrowed in steps, each checked with the same bench:

.. list-table::
   :header-rows: 1

   * - output tracks
     - xp to xn
     - xp to vss
     - lowest bandwidth, slow_hot
   * - 6 um, 0.7 um apart, met5 over them
     - 222 fF
     - 302 fF
     - 340.9 MHz
   * - 2 um, 5 um apart
     - 34 fF
     - 168 fF
     - 400.2 MHz
   * - 2 um, without the vss track between the pin lines and xp
     - 34 fF
     - 119 fF
     - 402.4 MHz
   * - 1 um, 6 um apart
     - 27 fF
     - 110 fF
     - 405.9 MHz

The drawn core keeps the last. Its margin over 400 MHz is thin. The one-row core's extraction gave
68 fF from xp to vss, 92 fF from xn to vss and 22 fF between them, so the two-row core still adds
about 43 fF to vss on each output. That part was not traced to its wires here.
