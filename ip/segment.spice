* Thovra unit transconductor segment
.include steer_driver.spice
.subckt segment inp inn xp xn g vbn vcas vdd vss

* INPUT PAIR
* 125 uA a side at gm/ID near 20, with the gate area of the first cut's 64/0.5
* 48 fingers of 2 um, contacted at one end, hold the gate-resistance term below 0.2 nV/rtHz
xm1 dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.35 nf=48 ad=13.92 as=14.5 pd=109.92 ps=114.5
xm2 dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.35 nf=48 ad=13.92 as=14.5 pd=109.92 ps=114.5

* TAIL
* 5x the bias diode; 1 uA/um puts it near weak inversion for a VDSAT under 80 mV
xm3 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.5 nf=20 ad=34.8 as=38.28 pd=245.8 ps=270.4

* STEERING CASCODES
* on pair to xp and xn, off pair to vdd; L 0.25 for gm ro near 20, which the step law needs
* at fast_hot, and W 8 for a cascode pole well above the band
xm4 xp gon dp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5 xn gon dn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6 vdd goff dp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7 vdd goff dn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CASCODE GATE DRIVER
xdrv g gon goff vbn vcas vdd vss steer_driver

.ends segment
