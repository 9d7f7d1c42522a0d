* Thovra fifteen-segment transconductor
.include segment.spice
.subckt transconductor inp inn xp xn g0 g1 g2 g3 vbn vbk vcas vdd vss

* SEGMENTS
* g0 enables one segment, g1 two, g2 four, g3 eight
xs1 inp inn xp xn g0 vbn vcas vdd vss segment
xs2 inp inn xp xn g1 vbn vcas vdd vss segment
xs3 inp inn xp xn g1 vbn vcas vdd vss segment
xs4 inp inn xp xn g2 vbn vcas vdd vss segment
xs5 inp inn xp xn g2 vbn vcas vdd vss segment
xs6 inp inn xp xn g2 vbn vcas vdd vss segment
xs7 inp inn xp xn g2 vbn vcas vdd vss segment
xs8 inp inn xp xn g3 vbn vcas vdd vss segment
xs9 inp inn xp xn g3 vbn vcas vdd vss segment
xs10 inp inn xp xn g3 vbn vcas vdd vss segment
xs11 inp inn xp xn g3 vbn vcas vdd vss segment
xs12 inp inn xp xn g3 vbn vcas vdd vss segment
xs13 inp inn xp xn g3 vbn vcas vdd vss segment
xs14 inp inn xp xn g3 vbn vcas vdd vss segment
xs15 inp inn xp xn g3 vbn vcas vdd vss segment

* KEEPERS
* 150 uA a side in every code, so the pfet sources keep transconductance in mute.
* 24/2 in strong inversion keeps their drain noise well under that of a weak-inversion sink.
* Fingers of 2 um match the CMFB tail, which runs from the same gate line.
xm1 xp vcas kp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xm2 kp vbk vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xm3 xn vcas kn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xm4 kn vbk vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06

.ends transconductor
