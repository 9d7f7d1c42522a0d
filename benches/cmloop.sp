Thovra common-mode loop gain by Tian's method, probe between the CMFB output and vgp
.include ../ip/bias.spice
.include ../ip/core.spice
.include ../ip/cmfb.spice
.include ../ip/output_stage.spice
.include limiting_amp.spice

* SOLVER
* KLU halves each operating point on the extracted core. The noise deck keeps the default,
* because KLU breaks .noise.
.options klu

* default for a run by hand, since the corner's vdd comes later and wins
.param vdd=1.8

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 50u

* INPUTS
vinp sinp 0 dc 0.9
vinn sinn 0 dc 0.9
rsp sinp inp 50
rsn sinn inn 50

* GAIN PINS
* stepped from the control section
vg0 g0 0 dc 0
vg1 g1 0 dc 0
vg2 g2 0 dc 0
vg3 g3 0 dc 0

* BLOCKS
* wired as in the top level, with vgc the CMFB output
xbias iref inp inn vbn vbk vbo vcas vcmref vcr vgl vdd 0 bias
xcore inp inn xp xn tap vgp g0 g1 g2 g3 vbn vbk vcas vcr vgl vdd 0 core
xcmfb tap vcmref vgc vbk vgl vdd 0 cmfb
xout xp xn outp outn vbo vdd 0 output_stage

* LOOP PROBE
* vprobe closes the loop at DC and carries the voltage injection. iprobe injects
* current on the CMFB side. Cc stays in the core, on the vgp side of the break.
vprobe vgp vgc dc 0 ac 0
iprobe 0 vgc dc 0 ac 0

* LIMITING-AMPLIFIER STAND-IN
vla vla 0 {vdd}
xla outp outn vla 0 limiting_amp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let supply = v(vdd)
set supply = "$&supply"

* CODES 0 TO 15
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let pin0 = $supply*($code - 2*floor($code/2))
  let pin1 = $supply*(floor($code/2) - 2*floor($code/4))
  let pin2 = $supply*(floor($code/4) - 2*floor($code/8))
  let pin3 = $supply*floor($code/8)
  alter vg0 dc = $&pin0
  alter vg1 dc = $&pin1
  alter vg2 dc = $&pin2
  alter vg3 dc = $&pin3

  * operating point for the log
  op
  echo code $code vgp $&v(vgp) tap $&v(tap) xp $&v(xp)

  * voltage injection
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 10 10g
  wrdata cmloop_code{$code}_voltage.dat v(vgc) v(vgp) i(vprobe)

  * current injection
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 10 10g
  wrdata cmloop_code{$code}_current.dat v(vgc) v(vgp) i(vprobe)

  destroy all
end
.endc
.end
