Thovra gain, gain range and bandwidth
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
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
let bw_min = 1e15
let g_one = 0
let g_full = 0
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
  ac dec 40 1meg 5g
  let gain = db(v(outp) - v(outn))
* curve for the datasheet plot
  wrdata gain_code{$&code}.dat gain
* A failed meas keeps the value it had, so start from ones that fail the rows.
  let g10 = -1000
  let f3 = -1
  meas ac g10 find gain at=10meg
  let edge = g10 - 3
  meas ac f3 when gain=edge fall=1
  echo "code $&code: gain $&g10 dB, bandwidth $&f3 Hz"
  if code = 1
    let g_one = g10
  end
  if code = 15
    let g_full = g10
  end
  if f3 < bw_min
    let bw_min = f3
  end
  destroy
  let code = code + 1
end
let range = g_full - g_one
let bw_mhz = bw_min / 1e6
echo "full_db = $&g_full"
echo "range_db = $&range"
echo "bw_min_mhz = $&bw_mhz"
.endc
.end
