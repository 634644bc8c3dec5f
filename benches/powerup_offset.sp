junctionref power-up with an offset injected into the input pair
.include $ROOT/cells/junctionref_analog.spice
.include $ROOT/benches/controller.spice

* Side b of the pair takes a threshold shift of $OFFSET V on every device whose
* gate is gate_b, the way mismatch moves it. inject.py finds those devices in
* the run's netlist, schematic or extracted.
*@ shift xdut.xcore bgr_core g=gate_b $OFFSET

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

* loads
cl vref 0 10p
xl1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save v(vdd) v(vref) v(done) v(hold) v(supply_ok) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
+ v(xdut.x) v(xdut.y)
.control
set num_threads=1

* shift the pair
*@ alter

* Stop the run 5 us after done rises, as the offset bench does
stop when v(done) > 0.9
tran 20n 200u
let half = v(vdd)[length(v(vdd))-1]/2
let done_time = time[length(time)-1]
if done_time > 199u
  echo "error: done never rose in 200 us"
  quit 1
end
let end_time = done_time + 5u
delete all
stop when time > $&end_time
resume

* time done from the start of the ramp
meas tran hold_rise when v(hold)=half rise=1
meas tran done_rise when v(done)=half rise=1
let done_us = done_rise * 1e6
echo "done_us = $&done_us"

* check that supply_ok rose once only
meas tran supply_ok_rise when v(supply_ok)=half rise=1
meas tran supply_ok_last when v(supply_ok)=half rise=last
let supply_ok_rises_late = (supply_ok_last - supply_ok_rise) * 1e6
echo "supply_ok_restart_us = $&supply_ok_rises_late"

* average x minus y before hold and 5 us after done
let before_start = hold_rise - 1u
let after_start = done_rise + 4u
let after_end = done_rise + 5u
let xy = v(xdut.x) - v(xdut.y)
meas tran xy_before avg xy from=$&before_start to=$&hold_rise
meas tran xy_after avg xy from=$&after_start to=$&after_end
let before_mv = xy_before * 1e3
let residual_mv = abs(xy_after) * 1e3
echo "before_mv = $&before_mv"
echo "residual_mv = $&residual_mv"

* read the trim code and VREF at the end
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
rusage time
.endc
.end
