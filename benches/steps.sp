Thovra gain law against 20 log10(N)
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
let gains = vector(16)
let code = 1
while code <= 15
  let bit0 = supply * (code - 2 * floor(code / 2))
  let bit1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let bit2 = supply * (floor(code / 4) - 2 * floor(code / 8))
  let bit3 = supply * floor(code / 8)
  alter vg0 dc = bit0
  alter vg1 dc = bit1
  alter vg2 dc = bit2
  alter vg3 dc = bit3
  ac lin 1 10meg 10meg
  let gains[code] = db(v(outp) - v(outn))
  destroy
  let code = code + 1
end

* LAW ANCHORED AT FIFTEEN SEGMENTS
let error_db = 0
let code = 1
while code <= 15
  let gain_now = gains[code]
  let deviation = abs(gain_now - gains[15] - 20 * log10(code / 15))
  echo "code $&code: gain $&gain_now dB, deviation $&deviation dB"
  if deviation > error_db
    let error_db = deviation
  end
  let code = code + 1
end
echo "error_db = $&error_db"
.endc
.end
