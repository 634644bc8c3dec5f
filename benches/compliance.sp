junctionref bias output compliance at mid code
.include $ROOT/cells/junctionref_analog.spice

* supply
vsup vdd 0 dc {vdd}

* controller levels at mid code
vlo lo 0 0
vhi hi 0 {vdd}

* macro
xdut vdd 0 vref ib1 ib2 lo lo lo lo lo hi lo lo lo supply_ok core_ok cmp junctionref_analog

* a source on each bias output, at 1.0 V for the operating point
* A DC sweep of the macro costs a whole operating point at every step (about
* 1,100 iterations at fast_hot, 8 minutes for a 5 mV sweep at tt), so the pins
* are ramped instead, slowly enough that the pin currents are static. Both
* outputs share only gate lines, so one ramp serves both.
cl vref 0 10p
vpin1 ib1 0 dc 1.0 pwl(0 0 1m {vdd})
vpin2 ib2 0 dc 1.0 pwl(0 0 1m {vdd})

.save v(vdd) v(vref) v(core_ok) v(ib1) v(ib2) i(vpin1) i(vpin2)
.control

* Check the operating point. A core that did not start, or one in another
* state, has core_ok low or VREF out of its window, and its outputs would
* mean nothing.
op
let vref_op = v(vref)
let core_ok_op = v(core_ok)
let half = v(vdd) / 2
echo "vref_op_v = $&vref_op"
if core_ok_op < half
  echo "error: core_ok is low at the operating point"
  quit 1
end
if vref_op < 1.14
  echo "error: VREF is $&vref_op V at the operating point, below its window"
  quit 1
end
if vref_op > 1.26
  echo "error: VREF is $&vref_op V at the operating point, above its window"
  quit 1
end
set vref_level = $&vref_op

* ramp both pins from 0 to vdd
tran 2.5u 1m 0 2.5u

* Stop on a ramp that moved the core, since the currents would then not be
* those of the operating point checked above.
let vref_shift_mv = 1000 * vecmax(abs(v(vref) - $vref_level))
echo "vref_shift_mv = $&vref_shift_mv"
if vref_shift_mv > 1
  echo "error: VREF moved by $&vref_shift_mv mV during the ramp"
  quit 1
end

* write each output's current against its pin voltage
set wr_vecnames
set wr_singlescale
let pin = v(ib1)
let current = -i(vpin1)
wrdata ibias1.data pin current
let pin = v(ib2)
let current = -i(vpin2)
wrdata ibias2.data pin current
.endc
.end
