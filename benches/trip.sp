junctionref supply detector trips, start-up block alone
.include $ROOT/cells/startup.spice

* supply: up to 1.3 V in 1 us, to 1.75 V and back at 1 mV/us
vsup vdd 0 pwl(0 0 1u 1.3 451u 1.75 461u 1.75 911u 1.3)

* pg from a bank unit at about 5 uA
xbank pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
rbank pg 0 200k

* start-up block
xdut vdd 0 pg supply_ok core_ok startup

.save v(vdd) v(xdut.det_hi)
.control
set num_threads=1
tran 50n 911u 0 100n
let share = v(xdut.det_hi) / max(v(vdd), 0.5)

* find the rising trip on the way up
* The first 5 us are left out, since the outputs follow vdd for a moment
* while the bias lines charge.
meas tran rise_v find v(vdd) when share=0.5 rise=1 from=5u
meas tran rise_time when share=0.5 rise=1 from=5u
meas tran fall_time when share=0.5 fall=1 from=5u
echo "rise_v = $&rise_v"

* count a fall of det_hi before the top of the ramp
let up_falls = 0
if fall_time < 451u
  let up_falls = 1
end
echo "up_falls = $&up_falls"

* find the falling trip on the way down
meas tran fall_v find v(vdd) when share=0.5 fall=1 from=5u
echo "fall_v = $&fall_v"
let hysteresis_mv = (rise_v - fall_v) * 1e3
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
