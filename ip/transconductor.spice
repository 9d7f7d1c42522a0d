* Thovra fifteen-segment transconductor
.include segment.spice
.subckt transconductor inp inn xp xn g0 g1 g2 g3 vbn vbk vcas vcr vgl vdd vss

* SEGMENTS
* g0 enables one segment, g1 two, g2 four, g3 eight
xs1 inp inn xp xn g0 vbn vcas vcr vgl vdd vss segment
xs2 inp inn xp xn g1 vbn vcas vcr vgl vdd vss segment
xs3 inp inn xp xn g1 vbn vcas vcr vgl vdd vss segment
xs4 inp inn xp xn g2 vbn vcas vcr vgl vdd vss segment
xs5 inp inn xp xn g2 vbn vcas vcr vgl vdd vss segment
xs6 inp inn xp xn g2 vbn vcas vcr vgl vdd vss segment
xs7 inp inn xp xn g2 vbn vcas vcr vgl vdd vss segment
xs8 inp inn xp xn g3 vbn vcas vcr vgl vdd vss segment
xs9 inp inn xp xn g3 vbn vcas vcr vgl vdd vss segment
xs10 inp inn xp xn g3 vbn vcas vcr vgl vdd vss segment
xs11 inp inn xp xn g3 vbn vcas vcr vgl vdd vss segment
xs12 inp inn xp xn g3 vbn vcas vcr vgl vdd vss segment
xs13 inp inn xp xn g3 vbn vcas vcr vgl vdd vss segment
xs14 inp inn xp xn g3 vbn vcas vcr vgl vdd vss segment
xs15 inp inn xp xn g3 vbn vcas vcr vgl vdd vss segment

* KEEPERS
* 25 uA a side in every code, so the trim sources keep transconductance in mute.
* Fingers of 2 um match the CMFB tail, which runs from the same gate line.
xm1 xp vcas kp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 kp vbk vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm3 xn vcas kn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 kn vbk vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.ends transconductor
