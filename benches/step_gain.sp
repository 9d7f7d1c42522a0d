* Thovra gain through single-code steps with signal
.include ../ip/thovra.spice
.include limiting_amp.spice

* SOLVER
* KLU halves each operating point on the extracted core. The noise deck keeps the default,
* because KLU breaks .noise.
.options klu

* TIMING
* Mute holds until the bias and common modes have settled after the ramp. The pins then
* step one code at a time from 0 up to 15 and back to 0, code k of that sequence from
* start + k*dwell, each step with real edges.
.param ramp=1u
.param start=1.6u
.param dwell=600n
.param edge=1n
.param amp=2m                     $ per side, as in the function bench

* SUPPLIES AND REFERENCE
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vla vla 0 pwl(0 0 {ramp} {vdd})
iref vdd iref pwl(0 0 {ramp} 50u)

* INPUT
* 10 MHz, 50 ohm a side
vcm cm 0 pwl(0 0 {ramp} 0.9)
vsp sp cm sin(0 {amp} 10meg)
vsn sn cm sin(0 {-amp} 10meg)
rsp sp inp 50
rsn sn inn 50

* GAIN PINS
vg0 g0 0 pwl(0 0 {start+1*dwell} 0 {start+1*dwell+edge} {vdd}
+ {start+2*dwell} {vdd} {start+2*dwell+edge} 0 {start+3*dwell} 0 {start+3*dwell+edge} {vdd}
+ {start+4*dwell} {vdd} {start+4*dwell+edge} 0 {start+5*dwell} 0 {start+5*dwell+edge} {vdd}
+ {start+6*dwell} {vdd} {start+6*dwell+edge} 0 {start+7*dwell} 0 {start+7*dwell+edge} {vdd}
+ {start+8*dwell} {vdd} {start+8*dwell+edge} 0 {start+9*dwell} 0 {start+9*dwell+edge} {vdd}
+ {start+10*dwell} {vdd} {start+10*dwell+edge} 0 {start+11*dwell} 0 {start+11*dwell+edge} {vdd}
+ {start+12*dwell} {vdd} {start+12*dwell+edge} 0 {start+13*dwell} 0 {start+13*dwell+edge} {vdd}
+ {start+14*dwell} {vdd} {start+14*dwell+edge} 0 {start+15*dwell} 0 {start+15*dwell+edge} {vdd}
+ {start+16*dwell} {vdd} {start+16*dwell+edge} 0 {start+17*dwell} 0 {start+17*dwell+edge} {vdd}
+ {start+18*dwell} {vdd} {start+18*dwell+edge} 0 {start+19*dwell} 0 {start+19*dwell+edge} {vdd}
+ {start+20*dwell} {vdd} {start+20*dwell+edge} 0 {start+21*dwell} 0 {start+21*dwell+edge} {vdd}
+ {start+22*dwell} {vdd} {start+22*dwell+edge} 0 {start+23*dwell} 0 {start+23*dwell+edge} {vdd}
+ {start+24*dwell} {vdd} {start+24*dwell+edge} 0 {start+25*dwell} 0 {start+25*dwell+edge} {vdd}
+ {start+26*dwell} {vdd} {start+26*dwell+edge} 0 {start+27*dwell} 0 {start+27*dwell+edge} {vdd}
+ {start+28*dwell} {vdd} {start+28*dwell+edge} 0 {start+29*dwell} 0 {start+29*dwell+edge} {vdd}
+ {start+30*dwell} {vdd} {start+30*dwell+edge} 0)
vg1 g1 0 pwl(0 0 {start+2*dwell} 0 {start+2*dwell+edge} {vdd}
+ {start+4*dwell} {vdd} {start+4*dwell+edge} 0 {start+6*dwell} 0 {start+6*dwell+edge} {vdd}
+ {start+8*dwell} {vdd} {start+8*dwell+edge} 0 {start+10*dwell} 0 {start+10*dwell+edge} {vdd}
+ {start+12*dwell} {vdd} {start+12*dwell+edge} 0 {start+14*dwell} 0 {start+14*dwell+edge} {vdd}
+ {start+17*dwell} {vdd} {start+17*dwell+edge} 0 {start+19*dwell} 0 {start+19*dwell+edge} {vdd}
+ {start+21*dwell} {vdd} {start+21*dwell+edge} 0 {start+23*dwell} 0 {start+23*dwell+edge} {vdd}
+ {start+25*dwell} {vdd} {start+25*dwell+edge} 0 {start+27*dwell} 0 {start+27*dwell+edge} {vdd}
+ {start+29*dwell} {vdd} {start+29*dwell+edge} 0)
vg2 g2 0 pwl(0 0 {start+4*dwell} 0 {start+4*dwell+edge} {vdd}
+ {start+8*dwell} {vdd} {start+8*dwell+edge} 0 {start+12*dwell} 0 {start+12*dwell+edge} {vdd}
+ {start+19*dwell} {vdd} {start+19*dwell+edge} 0 {start+23*dwell} 0 {start+23*dwell+edge} {vdd}
+ {start+27*dwell} {vdd} {start+27*dwell+edge} 0)
vg3 g3 0 pwl(0 0 {start+8*dwell} 0 {start+8*dwell+edge} {vdd}
+ {start+23*dwell} {vdd} {start+23*dwell+edge} 0)

* DEVICE AND LOAD
xdut inp inn outp outn g0 g1 g2 g3 iref vdd 0 thovra
xla outp outn vla 0 limiting_amp

.save v(vdd) v(g0) v(g1) v(g2) v(g3) v(inp) v(inn) v(outp) v(outn)
.tran 1n {start+31*dwell} 0 1n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata step_gain.dat v(vdd) v(g0) v(g1) v(g2) v(g3) v(inp) v(inn) v(outp) v(outn)
.endc

.end
