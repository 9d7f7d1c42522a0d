Thovra 1 dB compression at 10 MHz, codes 1 and 15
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

* SWEEP SETTINGS
* Amplitudes are of vin, the differential source voltage. Every run starts from the
* operating point, settles four periods and is measured over the next two. The printed
* figures are twice the fundamental's amplitude at the pins (inp - inn, outp - outn).
let frequency = 10e6
let period = 1 / frequency
let step = period / 50
let settle = 4 * period
let stop = settle + 2 * period
let ratio = 10^(3 / 20)           $ bracketing step, 3 dB
let refinements = 3               $ halvings of the bracket in dB
let max_runs = 16                 $ per code
let drift_limit = 0.02            $ dB between the two measured periods

* RESULTS KEPT ACROSS RUNS
let amp = 0
let phase = 0
let runs = 0
let halvings = 0
let gain = 0
let gain_ref = 0
let compression = 0
let in_amp = 0
let out_amp = 0
let in_first = 0
let out_first = 0
let in_second = 0
let out_second = 0
let low_amp = 0
let low_comp = 0
let low_in = 0
let low_out = 0
let high_amp = 0
let high_comp = 0
let high_in = 0
let high_out = 0
let drift = 0
save inp inn outp outn

foreach code 1 15
  let bit0 = supply * ($code - 2 * floor($code / 2))
  let bit1 = supply * (floor($code / 2) - 2 * floor($code / 4))
  let bit2 = supply * (floor($code / 4) - 2 * floor($code / 8))
  let bit3 = supply * floor($code / 8)
  alter vg0 dc = bit0
  alter vg1 dc = bit1
  alter vg2 dc = bit2
  alter vg3 dc = bit3

  * The reference amplitude is a sixteenth of the expected compression point, where
  * the gain is within 0.01 dB of its small-signal value.
  if $code = 1
    let amp = 6m
  else
    let amp = 1.5m
  end
  let phase = 0
  let runs = 0
  let halvings = 0
  let low_amp = 0
  let high_amp = 0

  * PHASES: 0 REFERENCE, 1 BRACKET, 2 REFINE, 3 DONE
  while phase < 3
    if runs >= max_runs
      echo "compression: code $code not bracketed in $&max_runs runs, last amplitude $&amp V"
      quit 1
    end
    let runs = runs + 1

    * ONE RUN
    alter @vin[sin] = [ 0 $&amp $&frequency ]
    tran $&step $&stop 0 $&step
    linearize v(inp) v(inn) v(outp) v(outn)
    let vi = v(inp) - v(inn)
    let vo = v(outp) - v(outn)
    let c = cos(2 * pi * frequency * time)
    let s = sin(2 * pi * frequency * time)
    let first = (time gt settle - step / 2) * (time lt settle + period - step / 2)
    let second = (time gt settle + period - step / 2) * (time lt stop - step / 2)
    let both = first + second

    * fundamental over each period and over both
    let in_first = 2 * sqrt(mean(first * vi * c)^2 + mean(first * vi * s)^2) / mean(first)
    let out_first = 2 * sqrt(mean(first * vo * c)^2 + mean(first * vo * s)^2) / mean(first)
    let in_second = 2 * sqrt(mean(second * vi * c)^2 + mean(second * vi * s)^2) / mean(second)
    let out_second = 2 * sqrt(mean(second * vo * c)^2 + mean(second * vo * s)^2) / mean(second)
    let in_amp = 2 * sqrt(mean(both * vi * c)^2 + mean(both * vi * s)^2) / mean(both)
    let out_amp = 2 * sqrt(mean(both * vo * c)^2 + mean(both * vo * s)^2) / mean(both)
    destroy all

    if in_amp < amp / 4
      echo "compression: code $code, the input pins carry $&in_amp V for a source amplitude of $&amp V"
      quit 1
    end
    if out_first = 0
      echo "compression: code $code, no output at $&amp V"
      quit 1
    end
    let drift = abs(20 * log10((out_second / in_second) / (out_first / in_first)))
    if drift > drift_limit
      echo "compression: code $code, the gain moves $&drift dB between the measured periods at $&amp V"
      quit 1
    end
    let gain = out_amp / in_amp
    let in_pp = 2e3 * in_amp
    let out_pp = 2e3 * out_amp

    * NEXT AMPLITUDE
    if phase = 0
      let gain_ref = gain
      let gain_db = 20 * log10(gain)
      echo "code $code: small-signal gain $&gain_db dB at $&in_pp mVpp in"
      let amp = 4 * amp
      let phase = 1
    else
      let compression = 20 * log10(gain_ref / gain)
      echo "code $code: $&in_pp mVpp in, $&out_pp mVpp out, compression $&compression dB"
      if compression < 1
        let low_amp = amp
        let low_comp = compression
        let low_in = in_amp
        let low_out = out_amp
      else
        let high_amp = amp
        let high_comp = compression
        let high_in = in_amp
        let high_out = out_amp
      end
      if phase = 1
        if high_amp = 0
          let amp = amp * ratio
        else
          if low_amp = 0
            echo "compression: code $code is compressed by 1 dB at the first amplitude above the reference, $&amp V"
            quit 1
          end
          let phase = 2
        end
      end
      if phase = 2
        if halvings >= refinements
          let phase = 3
        else
          let amp = sqrt(low_amp * high_amp)
          let halvings = halvings + 1
        end
      end
    end
  end

  * 1 DB POINT
  * linear in dB between the bracket's ends
  let share = (1 - low_comp) / (high_comp - low_comp)
  let in_db = 20 * log10(low_in) + share * (20 * log10(high_in) - 20 * log10(low_in))
  let out_db = 20 * log10(low_out) + share * (20 * log10(high_out) - 20 * log10(low_out))
  let in_point = 2e3 * 10^(in_db / 20)
  let out_point = 2e3 * 10^(out_db / 20)
  echo "code $code: 1 dB compression after $&runs runs"
  echo "in_code{$code}_mvpp = $&in_point"
  echo "out_code{$code}_mvpp = $&out_point"
end
.endc
.end
