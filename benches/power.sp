Thovra supply power at full gain and at every code
.include ../ip/thovra.spice
.include limiting_amp.spice

* SOLVER
* KLU halves each operating point on the extracted core. The noise deck keeps the default,
* because KLU breaks .noise.
.options klu

* TIMING
* The first run holds every pin high. The second counts the pins from mute, code k from
* start + k*dwell, and reads each code over the last half of its dwell.
.param count=0
.param start=1.6u
.param dwell=400n
.param edge=1n

* SUPPLIES AND BIAS
* The stand-in has its own supply, so that its current is not counted as the amplifier's.
vdd vdd 0 pwl(0 0 1u {vdd})
vla vla 0 pwl(0 0 1u {vdd})
iref vdd iref 50u

* DIFFERENTIAL SOURCE, 50 OHM A SIDE
* 10 MHz trapezoid of 10 mV a side with 1 ns edges
vinp sp 0 pulse(0.895 0.905 0 1n 1n 49n 100n)
vinn sn 0 pulse(0.905 0.895 0 1n 1n 49n 100n)
rsp sp inp 50
rsn sn inn 50

* GAIN PINS
* With count at 0 both pulse levels are vdd, so every pin stays high.
vg0 g0 0 pulse({vdd*(1-count)} {vdd} {start+dwell} {edge} {edge} {dwell-edge} {2*dwell})
vg1 g1 0 pulse({vdd*(1-count)} {vdd} {start+2*dwell} {edge} {edge} {2*dwell-edge} {4*dwell})
vg2 g2 0 pulse({vdd*(1-count)} {vdd} {start+4*dwell} {edge} {edge} {4*dwell-edge} {8*dwell})
vg3 g3 0 pulse({vdd*(1-count)} {vdd} {start+8*dwell} {edge} {edge} {8*dwell-edge} {16*dwell})

xdut inp inn outp outn g0 g1 g2 g3 iref vdd 0 thovra
xla outp outn vla 0 limiting_amp

.control
set num_threads=1
save vdd#branch vdd
tran 0.5n 4u
* two whole input periods after 3.8 us of settling
meas tran supply_current avg i(vdd) from=3.8u to=4u
meas tran supply_volts avg v(vdd) from=3.8u to=4u
let full_mw = -supply_current * supply_volts * 1e3
echo "full_mw = $&full_mw"

alterparam count=1
reset
tran 0.5n 8u
let max_mw = 0
let missed = 0
let code = 0
while code < 16
  let begin = 1.6u + (code + 0.5)*400n
  let end = 1.6u + (code + 1)*400n
  * A failed meas keeps the old value, so a positive current marks one.
  let code_current = 1
  meas tran code_current avg i(vdd) from=$&begin to=$&end
  meas tran code_volts avg v(vdd) from=$&begin to=$&end
  if code_current > 0
    echo "power: no supply current at code $&code"
    let missed = 1
  end
  let code_mw = -code_current * code_volts * 1e3
  echo "code $&code power $&code_mw mW"
  if code_mw > max_mw
    let max_mw = code_mw
  end
  let code = code + 1
end
if missed = 0
  echo "max_mw = $&max_mw"
end
.endc
.end
