Thovra bias start-up from supply ramps, a forced zero-current state and a late input common mode
.include ../ip/thovra.spice
.include limiting_amp.spice

* SOLVER
* KLU halves each operating point on the extracted core. The noise deck keeps the default,
* because KLU breaks .noise.
.options klu

* CASES
* Each case writes its own file. The ramp cases start from zero with every source
* ramped together. The forced case brings the supply up first, holds the bias at zero
* current until the release, and then lets go. The late case holds both inputs at 0 V
* behind their 50 ohm sources until 1 us after the supply ramp, then brings the common
* mode in with a 1 ns edge.
.param ramp=10n
.param forced=0
.param release=1u
.param late=0
.param arrival=1u
.param vcm=0.9

* SUPPLIES, REFERENCE AND INPUT
* The stand-in has its own supply, so that its current is not counted as the amplifier's.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vla vla 0 pwl(0 0 {ramp} {vdd})
iref vdd iref pwl(0 0 {ramp} 50u)
vcm cm 0 pwl(0 0 {ramp} {vcm*(1-late)} {ramp+arrival} {vcm*(1-late)} {ramp+arrival+1n} {vcm})
rsp cm inp 50
rsn cm inn 50

* GAIN PINS, ALL SEGMENTS ON
vg0 g0 0 pwl(0 0 {ramp} {vdd})
vg1 g1 0 pwl(0 0 {ramp} {vdd})
vg2 g2 0 pwl(0 0 {ramp} {vdd})
vg3 g3 0 pwl(0 0 {ramp} {vdd})

xdut inp inn outp outn g0 g1 g2 g3 iref vdd 0 thovra
xla outp outn vla 0 limiting_amp

* FORCED ZERO-CURRENT STATE
* Bench switches hold the reference pin, every bias line and vcas at ground, and the pfet
* mirror gate and the vcas pass gate at vdd, so that no bias device conducts. The reference
* source feeds its own short meanwhile.
vhold hold 0 pwl(0 {forced} {release} {forced} {release+1n} 0)
shiref iref 0 hold 0 clamp
shvbn xdut.vbn 0 hold 0 clamp
shvbk xdut.vbk 0 hold 0 clamp
shvbo xdut.vbo 0 hold 0 clamp
shvcas xdut.vcas 0 hold 0 clamp
shvbp xdut.xbias.vbp vdd hold 0 clamp
shz xdut.xbias.z vdd hold 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=10 roff=1e12

* Steps of at most 10 ns resolve the 1 % crossings to a hundredth of the 1 us limit. The
* 100 us ramp takes 50 ns steps, a twentieth of the limit, because its bias settles during
* the ramp and 10 ns steps would cost ten minutes a corner on the extracted core.
.save v(vdd) v(hold) v(cm) i(vdd) v(xdut.vbn) v(xdut.vbk) v(xdut.vbo) v(xdut.vcas) v(xdut.vcmref)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 2n 3.01u 0 10n
wrdata startup_ramp_10n.dat v(vdd) v(hold) v(cm) i(vdd) v(xdut.vbn) v(xdut.vbk) v(xdut.vbo) v(xdut.vcas) v(xdut.vcmref)

alterparam ramp=1u
reset
tran 2n 4u 0 10n
wrdata startup_ramp_1u.dat v(vdd) v(hold) v(cm) i(vdd) v(xdut.vbn) v(xdut.vbk) v(xdut.vbo) v(xdut.vcas) v(xdut.vcmref)

alterparam ramp=100u
reset
tran 10n 103u 0 50n
wrdata startup_ramp_100u.dat v(vdd) v(hold) v(cm) i(vdd) v(xdut.vbn) v(xdut.vbk) v(xdut.vbo) v(xdut.vcas) v(xdut.vcmref)

alterparam ramp=10n
alterparam forced=1
reset
tran 2n 4u 0 10n
wrdata startup_forced.dat v(vdd) v(hold) v(cm) i(vdd) v(xdut.vbn) v(xdut.vbk) v(xdut.vbo) v(xdut.vcas) v(xdut.vcmref)

alterparam forced=0
alterparam late=1
reset
tran 2n 4.1u 0 10n
wrdata startup_late_cm.dat v(vdd) v(hold) v(cm) i(vdd) v(xdut.vbn) v(xdut.vbk) v(xdut.vbo) v(xdut.vcas) v(xdut.vcmref)
.endc

.end
