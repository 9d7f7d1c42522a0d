Thovra input common-mode range at full gain
.include ../ip/thovra.spice
.include limiting_amp.spice

.param vcm=0.9
.param source_noise=1
.include ac_setup.spice

* SOLVER
* KLU halves each operating point on the extracted core. The noise deck keeps the default,
* because KLU breaks .noise.
.options klu

* An input common mode is inside the range where the 10 MHz gain at code 15 is at least
* 12 dB and within 1 dB of its value at 0.9 V. Each side is stepped out from 0.9 V until a
* point falls outside, then the bracket is halved, and the edge is where the smaller of the
* two margins crosses zero between the bracket's ends.
.control
set num_threads=1
let supply = @vdd[dc]
alter vg0 dc = supply
alter vg1 dc = supply
alter vg2 dc = supply
alter vg3 dc = supply

* SEARCH SETTINGS
let centre = 0.9
let coarse = 0.05                 $ V
let refinements = 4
let max_steps = 16                $ coarse steps a side, out to 0.1 V and 1.7 V
let floor_db = 12
let window_db = 1

* RESULTS KEPT ACROSS RUNS
let level = 0
let gain_db = 0
let centre_db = 0
let margin = 0
let inside = 0
let inside_margin = 0
let outside = 0
let outside_margin = 0
let steps = 0
let halvings = 0
let edge = 0
let edge_low = 0
let edge_high = 0
save outp outn

* GAIN AT 0.9 V
alter vcm dc = centre
ac lin 1 10meg 10meg
let centre_db = db(v(outp) - v(outn))
destroy all
echo "full gain $&centre_db dB at $&centre V"
if centre_db < floor_db
  echo "cmrange: the full gain at $&centre V is below $&floor_db dB"
  quit 1
end

foreach side -1 1
  let inside = centre
  let inside_margin = centre_db - floor_db
  if window_db < inside_margin
    let inside_margin = window_db
  end
  let outside = 0
  let steps = 0
  let halvings = 0
  let level = centre + $side * coarse

  * BRACKET, THEN HALVE
  while halvings <= refinements
    alter vcm dc = level
    ac lin 1 10meg 10meg
    let gain_db = db(v(outp) - v(outn))
    destroy all
    let margin = gain_db - floor_db
    if window_db - abs(gain_db - centre_db) < margin
      let margin = window_db - abs(gain_db - centre_db)
    end
    echo "input common mode $&level V: full gain $&gain_db dB, margin $&margin dB"

    if margin >= 0
      let inside = level
      let inside_margin = margin
    else
      let outside = level
      let outside_margin = margin
    end
    if outside = 0
      let steps = steps + 1
      if steps >= max_steps
        echo "cmrange: no edge within $&max_steps steps of $&coarse V"
        quit 1
      end
      let level = centre + $side * (steps + 1) * coarse
    else
      let level = (inside + outside) / 2
      let halvings = halvings + 1
    end
  end

  let edge = inside + (outside - inside) * inside_margin / (inside_margin - outside_margin)
  if $side < 0
    let edge_low = edge
  else
    let edge_high = edge
  end
end

echo "low_v = $&edge_low"
echo "high_v = $&edge_high"
.endc
.end
