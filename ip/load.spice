* Thovra core load
.subckt load xp xn tap vgp vdd vss

* GAIN RESISTOR
* two 158 ohm halves; the centre tap senses the output common mode. Shorter than the
* first cut's 180 ohm for bandwidth at slow_hot once the core is extracted
xr1 xp tap vss sky130_fd_pr__res_high_po w=5.73 l=1.5
xr2 tap xn vss sky130_fd_pr__res_high_po w=5.73 l=1.5

* CURRENT SOURCES
* 2.03 mA at code 15 and 0.15 mA in mute; L 1 for the output resistance that the step law
* needs at slow_hot, at the W/L of the first cut's 360/0.5
xm1 xp vgp sp vdd sky130_fd_pr__pfet_01v8 w=720 l=1 nf=48 ad=104.4 as=108.75 pd=733.92 ps=764.5
xm2 xn vgp sn vdd sky130_fd_pr__pfet_01v8 w=720 l=1 nf=48 ad=104.4 as=108.75 pd=733.92 ps=764.5

* DEGENERATION
* Two 102 ohm units a side raise the sources' output resistance by 1 + gm Rs, about 1.6 at
* code 15. More would push vgp under the CMFB sink's floor at slow_cold.
xr3 vdd sp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xr4 vdd sp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xr5 vdd sn vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xr6 vdd sn vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* MILLER CAPACITORS
* 0.39 pF each sets the common-mode loop near 20 MHz
xc1 xp vgp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc2 xn vgp sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.ends load
