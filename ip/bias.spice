* Thovra bias
.subckt bias iref inp inn vbn vbk vbo vcas vcmref vdd vss

* INPUT COMMON-MODE SENSE
* 100 kohm a side
xr1 inp vcm vss sky130_fd_pr__res_high_po w=0.35 l=96
xr2 inn vcm vss sky130_fd_pr__res_high_po w=0.35 l=96

* REFERENCE
* xm1 runs at the segment tails' 1.04 uA/um, and xm5, a slice of the input device with its
* gate at the sensed common mode, holds its drain at the tails' node voltage. The pin sits
* about 0.2 V above vbr through xr8, which leaves xm5 saturated at an input common mode of
* 1.0 V. xm6 carries the 2 uA of that shift, so xm1 takes the rest of iref.
xm1 nr vbr vss vss sky130_fd_pr__nfet_01v8_lvt w=46 l=0.5 nf=4 ad=6.67 as=10 pd=47.16 ps=70.74
xm5 iref vcm nr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
xr8 iref vbr vss sky130_fd_pr__res_high_po w=0.35 l=92
xm6 vbr vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* START-UP CLAMP
* Carries iref into xm1's drain while xm5 is off, at power-up and whenever the input common
* mode is missing. It returns there and not into vbr, so xm1 still sets the current and vbn
* stays near its value instead of running away on xm6 alone.
xm11 iref iref nr vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VBN FILTER
* 3 kohm on about 14 pF of tail gates, a pole near 4 MHz
xr10 vbr vbn vss sky130_fd_pr__res_high_po w=0.69 l=5.7
xc5 vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* DISTRIBUTION MIRROR
* xm3 is another input-device slice, so xm2's drain sits at the tail node too. The pfet
* mirror is cascoded because its outputs sit 0.3 V to 1.1 V from the diode's drain voltage.
xm2 m2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xm3 vbp vcm m2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
xm4 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xm12 vbp vbc p4 vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* PFET CASCODE BIAS
* The mirror's source-drain voltage comes mostly from xm13's overdrive, at about six times
* the cascodes' density, and under 0.1 V from xr12. An IR drop scales with iref and the
* resistor corner, and a larger one left xm14 short at fast_hot and 40 uA or xm22 short at
* slow_hot and 60 uA. 20 uA lets vbc follow the supply ramp without letting vbp collapse.
xm13 n13 n13 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr12 n13 vbc vss sky130_fd_pr__res_high_po w=0.35 l=4
xm21 vbc vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* KEEPER BIAS
* xm15, three 2 um fingers or a quarter of a keeper, sits under a keeper-cascode slice
* gated by vcas, so its drain follows the keepers' drains. xr13 lifts k about 0.25 V above
* vbk, which keeps xm27 saturated, and xm28 carries that shift. The shift is split between
* xm27 at fast_hot and 40 uA and xm22 at slow_hot and 60 uA, each left about 60 mV.
xm14 p14 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=37 l=0.5 nf=4 ad=5.365 as=8.047 pd=38.16 ps=57.24
xm22 k vbc p14 vdd sky130_fd_pr__pfet_01v8 w=37 l=0.5 nf=4 ad=5.365 as=8.047 pd=38.16 ps=57.24
xm27 k vcas sk vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm15 sk vbk vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
xr13 k vbk vss sky130_fd_pr__res_high_po w=0.35 l=135
xc9 k vbk sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xm28 vbk vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT STAGE BIAS
* The same arrangement with one output-pair finger gated by vcmref, where the CM loop holds
* xp and xn, so xm10's drain follows the output tail's. xm10 runs at the tail's 4.17 uA/um.
xm9 p9 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xm23 q vbc p9 vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xm24 q vcmref so vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm10 so vbo vss vss sky130_fd_pr__nfet_01v8_lvt w=11.5 l=0.5 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xr14 q vbo vss sky130_fd_pr__res_high_po w=0.35 l=92
xc8 q vbo sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xm25 vbo vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CASCODE BIAS
* xm16, an input-device slice at the input's density, holds u at the tail-node voltage.
* The loop then sets vcas so that the on-cascode slice xm19 and xr11 put sr about 0.19 V above
* u, which is the input pair's drain-source voltage. The pass device xm20 supplies the
* gate drivers, so vcas holds its value under their load. It is 160 um wide because vcas
* sits within 0.2 V of vdd at slow_hot, 60 uA and an input common mode of 1.0 V.
xm16 z vcm u vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xm17 u vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
xm18 z vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xm19 vcas vcas sr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr11 sr u vss sky130_fd_pr__res_high_po w=0.35 l=10.5
xm20 vcas z vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
* Miller capacitor with a series resistor, whose zero near 15 MHz adds about 10 degrees
xc7 vcas zc sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xr15 zc z vss sky130_fd_pr__res_high_po w=0.35 l=8
* 20 uA keeps the pass device's gm up without driver load, which keeps the loop's second
* pole at vcas above 6 MHz, and pulls vcas back after an overshoot at power-up.
xm30 vcas vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* VCAS DECOUPLING
* 11.6 pF, 10.3 pF at the low capacitor corner
xc1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xc2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xc3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xc4 vcas vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* COMMON-MODE REFERENCE
* five equal units, three of them below the tap: vcmref is 3/5 of vdd, 1.08 V at 1.8 V
xr3 vdd r3 vss sky130_fd_pr__res_high_po w=0.35 l=34
xr4 r3 vcmref vss sky130_fd_pr__res_high_po w=0.35 l=34
xr5 vcmref r5 vss sky130_fd_pr__res_high_po w=0.35 l=34
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=34
xr7 r6 vss vss sky130_fd_pr__res_high_po w=0.35 l=34
xc10 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* WIRE ESTIMATES
* the vbn line runs the length of the segment row
cw1 vbn vss 50f
.ends bias
