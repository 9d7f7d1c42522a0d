DRC of the pfet gate zone and the load band
===========================================

Once LVS matched, ``signoff run signoff/core.toml --only drc`` failed both decks: KLayout with
capm.2b_a (18), m3.6 (45), m4.2 (6) and m4.4a (2), Magic with capm.11 (122), met3.6 (180), met4.2
(32) and met4.4a (6).

Cause
-----

- Each segment joins its pfet driver's vbn copy to the tail's gate strap with one m3 stub. The
  search for a free column placed it 1.0 um from the nfet driver's right ramp capacitor, which it
  passes between 13.8 um and 15.7 um, where both decks want 1.2 um from the bottom plate's met3
  (1.34 um from capm in Magic's rules).
- A limiter's gate strap in the pfet zone lies within 0.1 um of the pc track, so its stub was a
  0.4 um square of m3, under the 0.24 um2 minimum area.
- On the output bus of the load band, the via4s' 1.18 um pads stood out of a 1.0 um bus, the xp
  label's pad sat in the notch between them, and two via3 pads of the resistor's sense end lay
  beyond the bus's end.
- In the band, the trim source's vgp column was 0.4 um from the Miller capacitor and the tap
  strap's stack 0.4 um from the centre-tap capacitor, both under 1.2 um.

Fix
---

The vbn copy is placed first, only beyond 1.9 um from the segment's right edge. A stub between two
nearly level lines keeps at least 0.7 um of m3. The bus is 1.4 um wide and reaches over every
stack of the sense end, with the label inside it. The Miller capacitor moved out by 1.07 um and the
tap stack sits over the resistor, 1.32 um from the capacitor's m3. Both decks then passed with no
violation.
