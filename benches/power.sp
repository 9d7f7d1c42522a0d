Thovra supply power at full gain
.include ../ip/thovra.spice
.include limiting_amp.spice

* SOLVER
* KLU halves each operating point on the extracted core. The noise deck keeps the default,
* because KLU breaks .noise.
.options klu

* SUPPLIES AND BIAS
* The stand-in has its own supply, so that its current is not counted as the amplifier's.
vdd vdd 0 pwl(0 0 1u {vdd})
vla vla 0 pwl(0 0 1u {vdd})
iref vdd iref 50u

* DIFFERENTIAL SOURCE, 50 OHM A SIDE
* 10 MHz trapezoid of 10 mV a side with 1 ns edges
vinp sp 0 pulse(0.895 0.905 0 1n 1n 49n 100n)
vinn sn 0 pulse(0.905 0.895 0 1n 1n 49n 100n)
rsp sp inp 50
rsn sn inn 50

* GAIN PINS, ALL SEGMENTS ON
vg0 g0 0 pwl(0 0 1u {vdd})
vg1 g1 0 pwl(0 0 1u {vdd})
vg2 g2 0 pwl(0 0 1u {vdd})
vg3 g3 0 pwl(0 0 1u {vdd})

xdut inp inn outp outn g0 g1 g2 g3 iref vdd 0 thovra
xla outp outn vla 0 limiting_amp

.control
set num_threads=1
save vdd#branch vdd
tran 0.5n 4u
* two whole input periods after 3.8 us of settling
meas tran supply_current avg i(vdd) from=3.8u to=4u
meas tran supply_volts avg v(vdd) from=3.8u to=4u
let full_mw = -supply_current * supply_volts * 1e3
echo "full_mw = $&full_mw"
.endc
.end
