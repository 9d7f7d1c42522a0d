* Amplifier stand-in whose supply current rises by 0.1 mA a code, 1 mA in mute
.subckt thovra inp inn outp outn g0 g1 g2 g3 iref vdd vss
rload vdd vss 1.8k
bcode vdd vss i=0.1m*(v(g0)+2*v(g1)+4*v(g2)+8*v(g3))/1.8
riref iref vss 1k
vcmp outp vss 1.6
vcmn outn vss 1.6
.ends thovra
