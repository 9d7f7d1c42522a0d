Thovra input-referred noise at 10 MHz
.include ../ip/thovra.spice
.include limiting_amp.spice

.param vcm=0.9
.param source_noise=0
.include ac_setup.spice

.control
set num_threads=1
let supply = @vdd[dc]
let full_nv = 0
let with_source_full = 0
let with_source_one = 0

* FULL GAIN, SOURCE NOISELESS
alter vg0 dc = supply
alter vg1 dc = supply
alter vg2 dc = supply
alter vg3 dc = supply
noise v(outp, outn) vin lin 1 10meg 10meg
let full_nv = inoise_spectrum * 1e9
echo "full_nv = $&full_nv"

* DROP FROM ONE SEGMENT TO FIFTEEN, SOURCE INCLUDED
* The reset that makes the source resistors noisy also restores the pins, so they are set again.
alterparam source_noise=1
reset
alter vg0 dc = supply
alter vg1 dc = supply
alter vg2 dc = supply
alter vg3 dc = supply
noise v(outp, outn) vin lin 1 10meg 10meg
let with_source_full = inoise_spectrum
alter vg1 dc = 0
alter vg2 dc = 0
alter vg3 dc = 0
noise v(outp, outn) vin lin 1 10meg 10meg
let with_source_one = inoise_spectrum
let drop_db = 20 * log10(with_source_one / with_source_full)
echo "one segment, source included: $&with_source_one V/rtHz"
echo "fifteen segments, source included: $&with_source_full V/rtHz"
echo "drop_db = $&drop_db"
.endc
.end
