junctionref power-up from a 1 us supply ramp, with the controller
.include $ROOT/cells/junctionref_analog.spice
.include $ROOT/benches/controller.spice

* Loosen the charge tolerance
* The kit's default of 1e-14 C makes the fF nodes of the comparator and the
* logic buffers set the time step through the whole run.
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

* loads, with an ammeter on each bias output
cl vref 0 10p
vm1 ib1 ib1_load 0
vm2 ib2 ib2_load 0
xl1 ib1_load ib1_load vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2_load ib2_load vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save v(vdd) v(vref) v(done) v(supply_ok) v(core_ok) v(hold) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
+ i(vsup) i(vm1) i(vm2) v(xdut.pg)
.control
tran 100n 150u

* measure the figures after calibration
let idd = -i(vsup)
meas tran idd_avg avg idd from=140u to=150u
meas tran ib1_avg avg i(vm1) from=140u to=150u
meas tran ib2_avg avg i(vm2) from=140u to=150u
let idd_ua = idd_avg * 1e6
let ibias1_ua = -ib1_avg * 1e6
let ibias2_ua = -ib2_avg * 1e6
echo "idd_ua = $&idd_ua"
echo "ibias_ua = $&ibias1_ua"
echo "ibias_ua = $&ibias2_ua"

* read the trim code at the end
let half = v(vdd)[length(v(vdd))-1]/2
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

* write the settling record
set wr_vecnames
set wr_singlescale
let vref = v(vref)
let done = v(done)
let supply = v(vdd)
let supply_ok = v(supply_ok)
foreach bit trim0 trim1 trim2 trim3 trim4 trim5
  let $bit = v($bit)
end
wrdata powerup.data vref done supply supply_ok trim0 trim1 trim2 trim3 trim4 trim5
.endc
.end
