* Thovra small-signal set-up shared by the gain, noise and steps decks
* The deck defines vcm and source_noise before it includes this file.

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vla vla 0 {vdd}
iref vdd iref 50u

* DIFFERENTIAL SOURCE, 50 OHM A SIDE
vcm cm 0 {vcm}
vin vin 0 dc 0 ac 1
ep sp cm vin 0 0.5
en sn cm vin 0 -0.5
rsp sp inp 50 noisy={source_noise}
rsn sn inn 50 noisy={source_noise}

* GAIN PINS
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0

xdut inp inn outp outn g0 g1 g2 g3 iref vdd 0 thovra
xla outp outn vla 0 limiting_amp
