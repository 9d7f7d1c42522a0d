Thovra supply rejection at 10 MHz, codes 1 and 15
.include ../ip/thovra.spice
.include limiting_amp.spice

.param vcm=0.9
.param source_noise=1
.include ac_setup.spice

* SOLVER
* KLU halves each operating point on the extracted core. The noise deck keeps the default,
* because KLU breaks .noise.
.options klu

* The ripple is on vdd alone. The stand-in's own supply, the reference current and the
* gain pins stay quiet, so the figures are the amplifier's.
.control
set num_threads=1
let supply = @vdd[dc]
let gain = 0
let to_diff = 0
let to_common = 0
save outp outn

foreach code 1 15
  let bit0 = supply * ($code - 2 * floor($code / 2))
  let bit1 = supply * (floor($code / 2) - 2 * floor($code / 4))
  let bit2 = supply * (floor($code / 4) - 2 * floor($code / 8))
  let bit3 = supply * floor($code / 8)
  alter vg0 dc = bit0
  alter vg1 dc = bit1
  alter vg2 dc = bit2
  alter vg3 dc = bit3

  * SIGNAL GAIN
  alter @vin[acmag] = 1
  alter @vdd[acmag] = 0
  ac lin 1 10meg 10meg
  let gain = abs(v(outp) - v(outn))
  destroy all

  * SUPPLY TO OUTPUT
  alter @vin[acmag] = 0
  alter @vdd[acmag] = 1
  ac lin 1 10meg 10meg
  let to_diff = abs(v(outp) - v(outn))
  let to_common = abs(v(outp) + v(outn)) / 2
  destroy all

  if gain = 0
    echo "supply: code $code has no differential gain"
    quit 1
  end

  * A balanced netlist can give exactly zero differential output, so the supply gains are
  * floored 300 dB below the signal gain to keep the figures finite.
  if to_diff < gain * 1e-15
    let to_diff = gain * 1e-15
  end
  if to_common < gain * 1e-15
    let to_common = gain * 1e-15
  end
  let diff_db = 20 * log10(gain / to_diff)
  let common_db = 20 * log10(gain / to_common)
  let gain_db = 20 * log10(gain)
  echo "code $code: gain $&gain_db dB, supply to outp - outn $&to_diff, to the output common mode $&to_common"
  echo "diff_code{$code}_db = $&diff_db"
  echo "cm_code{$code}_db = $&common_db"
end
.endc
.end
