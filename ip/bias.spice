* Thovra bias
.subckt bias iref inp inn vbn vbk vbo vcas vcmref vdd vss

* REFERENCE DIODE
* 50 uA into four 12 um fingers; every tail and keeper is a multiple of this finger
xm1 iref iref vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* VBN FILTER
* 20 kohm and 0.8 pF keep the pin's noise off the tail gates above 10 MHz
xr10 iref vbn vss sky130_fd_pr__res_high_po w=0.35 l=20
xc5 vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* DISTRIBUTION MIRROR
* cascoded nfet copy of iref into the pfet diode that feeds vcas and vbo
xm2 m2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xm3 vbp vcas m2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=4.64 pd=26.32 ps=33.48

* CASCODE BIAS
* a cascode replica at the same current density over a diode that sets the input drains near 0.5 V
xm5 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=4.64 pd=26.32 ps=33.48
xm6 vcas vcas va vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7 va va vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* START-UP
* With vcas at zero the cascode xm3 blocks the only current into the pfet diode, so
* xm12 pulls vbp down until vcas is up; xm13 then holds its gate low.
xm11 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm12 vbp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm13 st vcas vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCAS DECOUPLING
* 10 pF against the charge that a code step draws for up to fifteen pairs of cascode gates
xc1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xc2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xc3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xc4 vcas vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* OUTPUT STAGE BIAS
* 50 uA into one 12 um finger; the output tail is twenty of them
xm9 vbo vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=4.64 pd=26.32 ps=33.48
xm10 vbo vbo vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* KEEPER BIAS
* 50 uA into a 8/2 diode; the 24/2 keepers run at three times this in strong inversion
xm14 vbk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=4.64 pd=26.32 ps=33.48
xm15 vbk vbk vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* COMMON-MODE REFERENCE
* nine equal units, five of them below the tap: vcmref is 5/9 of vdd, 1.0 V at 1.8 V
xr1 vdd r1 vss sky130_fd_pr__res_high_po w=0.69 l=8
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.69 l=8
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.69 l=8
xr4 r3 vcmref vss sky130_fd_pr__res_high_po w=0.69 l=8
xr5 vcmref r5 vss sky130_fd_pr__res_high_po w=0.69 l=8
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=0.69 l=8
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=0.69 l=8
xr8 r7 r8 vss sky130_fd_pr__res_high_po w=0.69 l=8
xr9 r8 vss vss sky130_fd_pr__res_high_po w=0.69 l=8

* WIRE ESTIMATES
* the vbn line runs the length of the segment row
cw1 vbn vss 50f
.ends bias
