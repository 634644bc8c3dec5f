junctionref amplifier offset before and after calibration, with the controller
.include $ROOT/cells/junctionref_analog.spice
.include $ROOT/benches/controller.spice

* Side b of the pair takes a threshold shift of $OFFSET V on every device whose
* gate is gate_b, the way mismatch moves it, when benches/inject.py runs this
* deck for the offset_powerup bench. It finds those devices in the run's
* netlist, schematic or extracted. Run directly, the deck shifts nothing.
*@ shift xdut.xcore bgr_core g=gate_b $OFFSET

* Loosen the charge tolerance
* The kit's default of 1e-14 C makes the fF nodes of the comparator and the
* logic buffers set the time step through the whole run. The residual moved by
* under a microvolt with 1e-13 C.
.option chgtol=1e-13

* supply ramp
vsup vdd 0 pwl(0 0 1u {vdd})

* 1 MHz clock through 1 kOhm with 5 ns edges
vclock clock_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclock clock_source clk 1k
cclock clk 0 5f

* macro and controller
xdut vdd 0 vref ib1 ib2 trim0 trim1 trim2 trim3 trim4 trim5 hold short strobe
+ supply_ok core_ok cmp junctionref_analog
xcal vdd 0 clk supply_ok core_ok cmp trim0 trim1 trim2 trim3 trim4 trim5 hold short strobe done
+ controller

* A second start-up block on a supply of its own, with pg on a source, finds
* the sense level at which the high-current edge of core_ok trips
vsup_window vdd_window 0 {vdd}
vpg_window pg_window 0 0
xwindow vdd_window 0 pg_window supply_ok_window core_ok_window startup

* loads
cl vref 0 10p
xl1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save v(vdd) v(vref) v(done) v(hold) v(short) v(strobe) v(supply_ok) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
+ v(xdut.x) v(xdut.y) v(xdut.amp_out) v(xdut.pg) v(xdut.xstart.hi_s)
+ v(vdd_window) v(xwindow.hi_s) v(xwindow.hi_n)
.control
set num_threads=1

* shift the pair
*@ alter

* find the sense level of the high-current trip
* The main macro sits at 0 V in this sweep, since its supply starts at 0.
dc vpg_window 0 2 2m
let half_window = v(vdd_window)[0] / 2
meas dc hi_trip_v find v(xwindow.hi_s) when v(xwindow.hi_n)=half_window rise=1
set hi_trip_text = "$&hi_trip_v"

* Stop the run 6 us after done rises. The stop condition needs a number, so
* the run first halts at done and then at the time computed from it. The
* clock's edges set the step where it matters, and a 100 ns step limit left
* every figure as a 20 ns one did at tt.
stop when v(done) > 0.9
tran 100n 200u
let half = v(vdd)[length(v(vdd))-1]/2
let done_time = time[length(time)-1]
if done_time > 199u
  echo "error: done never rose in 200 us"
  quit 1
end
let end_time = done_time + 6u
delete all
stop when time > $&end_time
resume

* time hold and done
meas tran hold_rise when v(hold)=half rise=1
meas tran done_rise when v(done)=half rise=1
let done_us = done_rise * 1e6
echo "done_us = $&done_us"

* compare the sense's peak after the first hold with its trip
meas tran hi_peak_v max v(xdut.xstart.hi_s) from=$&hold_rise to=$&end_time
let hi_trip = $hi_trip_text
let release_margin = hi_trip / hi_peak_v
echo "hi_trip_v = $&hi_trip"
echo "hi_peak_v = $&hi_peak_v"
echo "release_margin = $&release_margin"

* time the last rise of supply_ok after its first
meas tran supply_ok_rise when v(supply_ok)=half rise=1
meas tran supply_ok_last when v(supply_ok)=half rise=last
let supply_ok_restart_us = (supply_ok_last - supply_ok_rise) * 1e6
echo "supply_ok_restart_us = $&supply_ok_restart_us"

let before_start = hold_rise - 1u
let after_start = done_rise + 1u
let after_end = done_rise + 2u
let later_start = done_rise + 5u
let later_end = done_rise + 6u

* Average x minus y over the last clock period before hold and over the second
* microsecond after done. done waits 12 cycles after the release of hold, in
* which VREF climbs back from its held level.
let xy = v(xdut.x) - v(xdut.y)
meas tran xy_before avg xy from=$&before_start to=$&hold_rise
meas tran xy_after avg xy from=$&after_start to=$&after_end

* Fail the run if x minus y still moves between 2 and 6 us after done,
* because then the residual was read before the loop had settled
meas tran xy_later avg xy from=$&later_start to=$&later_end
let drift_mv = abs(xy_later - xy_after) * 1e3
echo "drift_mv = $&drift_mv"
if drift_mv > 0.1
  echo "error: x - y moved by $&drift_mv mV between 2 and 6 us after done"
  quit 1
end
let before_mv = xy_before * 1e3
let residual_mv = abs(xy_after) * 1e3
echo "before_mv = $&before_mv"
echo "residual_mv = $&residual_mv"

* read the trim code at the end
let code = 0
let weight = 1
foreach bit trim0 trim1 trim2 trim3 trim4 trim5
  let level = v($bit)[length(v($bit))-1]
  if level > half
    let code = code + weight
  end
  let weight = weight * 2
end
echo "code = $&code"
let vref_end = v(vref)[length(v(vref))-1]
echo "vref_end = $&vref_end"

* compare VREF at done with its final value
meas tran vref_done find v(vref) at=$&done_rise
let done_error_mv = abs(vref_done - vref_end) * 1e3
echo "done_error_mv = $&done_error_mv"

* read the controller's lines at the end
foreach line trim0 trim1 trim2 trim3 trim4 trim5 hold short strobe
  let level = v($line)[length(v($line))-1]
  echo "level_$line = $&level"
end
rusage time
.endc
.end
