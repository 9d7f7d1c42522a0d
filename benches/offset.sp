Thovra differential output offset with zero input, mute and codes 1 and 15
.include ../ip/thovra.spice
.include limiting_amp.spice

.param vcm=0.9
.param source_noise=1
.include ac_setup.spice

* SOLVER
* KLU halves each operating point on the extracted core. The noise deck keeps the default,
* because KLU breaks .noise.
.options klu

.control
set num_threads=1
let supply = @vdd[dc]
let offset = 0
save outp outn

foreach code 0 1 15
  let bit0 = supply * ($code - 2 * floor($code / 2))
  let bit1 = supply * (floor($code / 2) - 2 * floor($code / 4))
  let bit2 = supply * (floor($code / 4) - 2 * floor($code / 8))
  let bit3 = supply * floor($code / 8)
  alter vg0 dc = bit0
  alter vg1 dc = bit1
  alter vg2 dc = bit2
  alter vg3 dc = bit3
  op
  let offset = 1e3 * (v(outp) - v(outn))
  let common = 1e3 * (v(outp) + v(outn)) / 2
  echo "code $code: output common mode $&common mV"
  destroy all
  if $code = 0
    echo "mute_mv = $&offset"
  else
    echo "code{$code}_mv = $&offset"
  end
end
.endc
.end
