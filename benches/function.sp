* Thovra whole circuit: supply ramp, real-edge input and every gain code in one transient
.include ../ip/thovra.spice
.include limiting_amp.spice

* SOLVER
* KLU halves each operating point on the extracted core. The noise deck keeps the default,
* because KLU breaks .noise.
.options klu

* TIMING
* Mute holds until 2.0 us. After the 1 us ramp the core and output common modes are
* within 1 mV of their final values by 1.39 us at slow_cold, the slowest corner. Every
* later code holds 600 ns: 390 ns to settle, then two periods measured up to 10 ns before
* the next edge. The extracted core's common mode still moved over 1 mV 190 ns after the
* step from 7 to 8.
.param ramp=1u
.param start=1.6u
.param dwell=600n
.param edge=1n
.param amp=2m                     $ per side; 0.01 dB of compression at code 15

* SUPPLIES AND REFERENCE
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vla vla 0 pwl(0 0 {ramp} {vdd})
iref vdd iref pwl(0 0 {ramp} 50u)

* INPUT
vcm cm 0 pwl(0 0 {ramp} 0.9)
vsp sp cm sin(0 {amp} 10meg)
vsn sn cm sin(0 {-amp} 10meg)
rsp sp inp 50
rsn sn inn 50

* GAIN PINS
* A binary count from mute: code k starts at start + k*dwell.
vg0 g0 0 pulse(0 {vdd} {start+dwell} {edge} {edge} {dwell-edge} {2*dwell})
vg1 g1 0 pulse(0 {vdd} {start+2*dwell} {edge} {edge} {2*dwell-edge} {4*dwell})
vg2 g2 0 pulse(0 {vdd} {start+4*dwell} {edge} {edge} {4*dwell-edge} {8*dwell})
vg3 g3 0 pulse(0 {vdd} {start+8*dwell} {edge} {edge} {8*dwell-edge} {16*dwell})

* DEVICE AND LOAD
xdut inp inn outp outn g0 g1 g2 g3 iref vdd 0 thovra
xla outp outn vla 0 limiting_amp

* A 2 ns step limit gives the same gains to 0.001 dB as 0.5 ns, at a third of the time.
.save v(vdd) v(g0) v(g1) v(g2) v(g3) v(inp) v(inn) v(outp) v(outn) v(xdut.xp) v(xdut.xn)
.tran 2n {start+16*dwell} 0 2n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata function.dat v(vdd) v(g0) v(g1) v(g2) v(g3) v(inp) v(inn) v(outp) v(outn) v(xdut.xp) v(xdut.xn)
.endc

.end
