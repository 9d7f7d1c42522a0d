* Thovra unit transconductor segment
.include steer_driver.spice
.subckt segment inp inn xp xn g vbn vcas vcr vgl vdd vss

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

* LOAD UNITS
* 125 uA each from the vgl line, at gm/ID 6 to 8 for low drain noise; VDSAT 0.28 V at slow_hot
xm8 up vgl sp vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xm9 un vgl sn vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* DEGENERATION
* about 640 ohm, 80 mV at 125 uA, which roughly halves the units' drain noise current
xr1 vdd sp vss sky130_fd_pr__res_high_po w=1.41 l=2
xr2 vdd sn vss sky130_fd_pr__res_high_po w=1.41 l=2

* LOAD STEERING CASCODES
* on pair to xp and xn, off pair to ground; 64/0.35 keeps VDSAT under 0.2 V at slow_hot
xm10 xp hon up vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xm11 xn hon un vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xm12 vss hoff up vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xm13 vss hoff un vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* CASCODE GATE DRIVER
xdrv g gon goff hon hoff vbn vcas vcr vdd vss steer_driver

.ends segment
