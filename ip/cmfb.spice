* Thovra common-mode feedback amplifier
.subckt cmfb tap vcmref vgp vbk vgl vdd vss

* INPUT PAIR
* The tap drives the side whose current reaches vgp through one mirror, so a rising
* common mode raises vgp and turns the pfet sources down.
* 16/0.5 near weak inversion keeps the tail's drain 0.1 V clear of its VDSAT at slow_hot
* now that the tap sits at 8/15 of vdd
xm1 a tap tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm2 b vcmref tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* TAIL
* 12.5 uA, one 2 um finger of the keepers' 2 um line. It takes vbk
* rather than vbn, because its drain sits up to 0.4 V above the segment tails' node and a
* 0.5 um device would run 10 % high there.
xm3 tail vbk vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MIRROR LOADS
* pfet_01v8_lvt, because a pfet_01v8 diode leaves the input pair's drains below its
* source at slow_cold once vcmref sits at 3/5 of vdd
xm4 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5 vgp a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6 b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm7 c b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* OUTPUT SINK
* its VDSAT near 0.1 V lets vgp reach 0.3 V at slow_cold
xm8 c c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 vgp c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* START-UP PATH
* While the supply rises, vgl follows vdd on its decoupling, so xm10 holds vgp a threshold
* under vdd and the trim sources off until the bias is up. In operation vgl sits 0.07 V to
* 0.36 V below vgp and xm10 is off.
xm10 vdd vgl vgp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE ESTIMATES
cw1 tap vss 10f
.ends cmfb
