* Thovra core: transconductor and load
.include transconductor.spice
.include load.spice
.subckt core inp inn xp xn tap vgp g0 g1 g2 g3 vbn vbk vcas vcr vgl vdd vss
xgm inp inn xp xn g0 g1 g2 g3 vbn vbk vcas vcr vgl vdd vss transconductor
xload xp xn tap vgp vdd vss load
.ends core
