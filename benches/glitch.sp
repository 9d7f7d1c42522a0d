* Thovra code-step glitch: every code step with zero input, from a supply ramp
.include ../ip/thovra.spice
.include limiting_amp.spice

* SOLVER
* KLU halves each operating point on the extracted core. The noise deck keeps the default,
* because KLU breaks .noise.
.options klu

* TIMING
* Mute holds until the bias and both common modes have settled after the ramp. The pins
* then count 0 to 15 in binary and step 15 to 0 and 0 to 15, one step a dwell. A dwell
* of 400 ns leaves the common modes settled before the next step even after 15 to 0.
.param ramp=1u
.param start=2u
.param dwell=400n
.param edge=1n

* SUPPLIES AND REFERENCE
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vla vla 0 pwl(0 0 {ramp} {vdd})
iref vdd iref pwl(0 0 {ramp} 50u)

* INPUT
* zero signal, 50 ohm a side at 0.9 V
vcm cm 0 pwl(0 0 {ramp} 0.9)
rsp cm inp 50
rsn cm inn 50

* GAIN PINS
* codes 0, 1, ..., 15, 0, 15; step k (from 0) is at start + k*dwell
vg0 g0 0 pwl(0 0 {start} 0 {start+edge} {vdd} {start+1*dwell} {vdd} {start+1*dwell+edge} 0
+ {start+2*dwell} 0 {start+2*dwell+edge} {vdd} {start+3*dwell} {vdd} {start+3*dwell+edge} 0
+ {start+4*dwell} 0 {start+4*dwell+edge} {vdd} {start+5*dwell} {vdd} {start+5*dwell+edge} 0
+ {start+6*dwell} 0 {start+6*dwell+edge} {vdd} {start+7*dwell} {vdd} {start+7*dwell+edge} 0
+ {start+8*dwell} 0 {start+8*dwell+edge} {vdd} {start+9*dwell} {vdd} {start+9*dwell+edge} 0
+ {start+10*dwell} 0 {start+10*dwell+edge} {vdd} {start+11*dwell} {vdd} {start+11*dwell+edge} 0
+ {start+12*dwell} 0 {start+12*dwell+edge} {vdd} {start+13*dwell} {vdd} {start+13*dwell+edge} 0
+ {start+14*dwell} 0 {start+14*dwell+edge} {vdd} {start+15*dwell} {vdd} {start+15*dwell+edge} 0
+ {start+16*dwell} 0 {start+16*dwell+edge} {vdd})
vg1 g1 0 pwl(0 0 {start+1*dwell} 0 {start+1*dwell+edge} {vdd} {start+3*dwell} {vdd} {start+3*dwell+edge} 0
+ {start+5*dwell} 0 {start+5*dwell+edge} {vdd} {start+7*dwell} {vdd} {start+7*dwell+edge} 0
+ {start+9*dwell} 0 {start+9*dwell+edge} {vdd} {start+11*dwell} {vdd} {start+11*dwell+edge} 0
+ {start+13*dwell} 0 {start+13*dwell+edge} {vdd} {start+15*dwell} {vdd} {start+15*dwell+edge} 0
+ {start+16*dwell} 0 {start+16*dwell+edge} {vdd})
vg2 g2 0 pwl(0 0 {start+3*dwell} 0 {start+3*dwell+edge} {vdd} {start+7*dwell} {vdd} {start+7*dwell+edge} 0
+ {start+11*dwell} 0 {start+11*dwell+edge} {vdd} {start+15*dwell} {vdd} {start+15*dwell+edge} 0
+ {start+16*dwell} 0 {start+16*dwell+edge} {vdd})
vg3 g3 0 pwl(0 0 {start+7*dwell} 0 {start+7*dwell+edge} {vdd} {start+15*dwell} {vdd} {start+15*dwell+edge} 0
+ {start+16*dwell} 0 {start+16*dwell+edge} {vdd})

* DEVICE AND LOAD
xdut inp inn outp outn g0 g1 g2 g3 iref vdd 0 thovra
xla outp outn vla 0 limiting_amp

* A 1 ns step limit reads the same excursions as 0.5 ns within 0.5 mV.
.save v(vdd) v(g0) v(g1) v(g2) v(g3) v(outp) v(outn) v(xdut.xp) v(xdut.xn)
.tran 1n {start+17*dwell} 0 1n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata glitch.dat v(vdd) v(g0) v(g1) v(g2) v(g3) v(outp) v(outn) v(xdut.xp) v(xdut.xn)
.endc

.end
