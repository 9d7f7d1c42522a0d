* Thovra cascode gate driver
.subckt steer_driver g gon goff hon hoff vbn vcas vcr vdd vss

* INPUT INVERTER
xm1 gb g vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 gb g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NFET GATES: PULL-DOWN PAIR AND SINK
* 1.5/1 holds 1.17 uA within 2 % over the corners. A 1/0.5 sink drifts by 25 % and takes
* the ramp slope with it.
xm3 goff g sn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 gon gb sn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm5 sn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* NFET GATES: PULL-UP SWITCHES AND LIMITERS
* The limiters carry three times the bias current, so the rising gate leads the falling one
* and both gates stay near vcas while the current commutates. Close to vcas the limiter
* enters triode, which lands the on level on vcas within a few nanoseconds.
* 2/0.15 switches, because a narrower one drops enough at slow_cold to starve its limiter
xm6 pon gb vcas vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7 poff g vcas vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 gon pb pon vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm9 goff pb poff vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* NFET GATES: LIMITER BIAS
* pfet_01v8_lvt here and in the limiters, because a pfet_01v8 diode leaves the bias sink
* 41 mV from triode at slow_cold
xm10 pb pb vcas vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm11 pb vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* NFET GATES: OFF-LEVEL CLAMPS
* The sink current through the clamp holds the off gate 0.50 V (fast_hot) to 0.72 V
* (slow_cold) below vcas. The clamp on the on gate sees no voltage and carries nothing.
xm12 vcas vcas gon vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm13 vcas vcas goff vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NFET GATES: RAMP CAPACITORS
* Returned to vcas, so the charge that a ramp moves stays on the line and the on level
* follows vcas at every frequency.
xc1 gon vcas sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xc2 goff vcas sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* PFET GATES
* The same ramp circuit once more, on the vcr line. hon is low and hoff high while the
* segment is on, so hon takes the place of goff and hoff that of gon. Here the sink carries
* three times the limiter current, so the falling gate leads and both pfet gates sit near
* their on level while the current commutates. The other way round the unit's drain rises
* into triode at the crossing and a quarter of its current goes missing.
xm14 hon g sh vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm15 hoff gb sh vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm16 sh vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm17 qf gb vcr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm18 qn g vcr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm19 hoff pc qf vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm20 hon pc qn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm21 pc pc vcr vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm22 pc vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm23 vcr vcr hoff vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm24 vcr vcr hon vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3 hoff vcr sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xc4 hon vcr sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5

.ends steer_driver
