* Thovra core load
.subckt load xp xn tap vgp vdd vss

* GAIN RESISTOR
* two 141 ohm halves; the centre tap senses the output common mode. The extracted core's
* wiring on xp and xn left 401 MHz at slow_hot with 158 ohm, so full gain pays for bandwidth.
xr1 xp tap vss sky130_fd_pr__res_high_po w=5.73 l=1.2
xr2 tap xn vss sky130_fd_pr__res_high_po w=5.73 l=1.2

* TRIM SOURCES
* The segments' load units carry the tail current, so these supply only the keepers' 25 uA
* and the spread between units and tails.
xm1 xp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xm2 xn vgp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* MILLER CAPACITORS
* about 4 kohm in series, near 1/gm of a trim source, moves the right-half-plane zero
* out of the loop's band
xc1 xp mp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2 xn mn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xr3 mp vgp vss sky130_fd_pr__res_high_po w=0.35 l=3.7
xr4 mn vgp vss sky130_fd_pr__res_high_po w=0.35 l=3.7

* CENTRE-TAP CAPACITOR
* holds the common mode against the charge that the pfet and nfet commutations leave
xc3 tap vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

.ends load
