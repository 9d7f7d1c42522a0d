* Thovra low-noise segmented variable-gain amplifier
.include bias.spice
.include core.spice
.include cmfb.spice
.include output_stage.spice
.subckt thovra inp inn outp outn g0 g1 g2 g3 iref vdd vss
xbias iref inp inn vbn vbk vbo vcas vcmref vcr vgl vdd vss bias
xcore inp inn xp xn tap vgp g0 g1 g2 g3 vbn vbk vcas vcr vgl vdd vss core
xcmfb tap vcmref vgp vbk vgl vdd vss cmfb
xout xp xn outp outn vbo vdd vss output_stage
.ends thovra
