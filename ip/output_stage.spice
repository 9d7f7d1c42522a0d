* Thovra output stage
.subckt output_stage xp xn outp outn vbo vdd vss

* INPUT PAIR
* xp drives outp, so outp rises with inp; 0.5 mA a side at gm/ID near 11. W 48 lowers VGS by
* 50 mV, which the tail needs once xp sits at 8/15 of vdd.
xm1 outp xp src vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.3 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xm2 outn xn src vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.3 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* TAIL
* 1 mA, twenty times the vbo diode. 2 uA/um keeps VDSAT under the 0.18 V that the tail node
* keeps at slow_hot with xp at 8/15 of vdd, and at iref 60 uA.
xm3 src vbo vss vss sky130_fd_pr__nfet_01v8_lvt w=480 l=0.5 nf=40 ad=69.6 as=73.08 pd=491.6 ps=516.18

* LOADS
* 400 ohm, a 0.2 V drop puts outp and outn near 1.6 V
xr1 vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xr2 vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=2.25

* WIRE ESTIMATES
cw1 outp vss 15f
cw2 outn vss 15f
.ends output_stage
