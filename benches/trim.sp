junctionref trim span at the held operating point

* supply and controller levels at mid code
vsup vdd 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 {vdd}
vhold hold 0 0
vshort short 0 0

* analog blocks without the controller's buffers
* vin sits in the gate_a line, so the pair sees gate_a minus gate_b equal to vin
xcore 0 x y vref gate_a gate_b drain_a drain_b tail bgr_core
vin gate_a gate_a_amp 0
xamp vdd 0 x y gate_a_amp gate_b drain_a drain_b tail pg amp_out iref_amp iref_trim
+ trim0 trim1 trim2 trim3 trim4 trim5 hold short error_amp
xbias vdd 0 pg x y vref iref_amp iref_trim ib1 ib2 bias
xstart vdd 0 pg vref sok cok startup

* pg holder
* 1 TOhm leaves pg free in the closed loop, and 1 Ohm holds it once vpg is set
vpg pg_source 0 0
rpg pg pg_source 1e12

* loads
cl vref 0 10p
xl1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1

* closed loop at mid code
op
let pg_closed = v(pg)
let vdd_level = v(vdd)
print v(pg) v(x) v(y) v(drain_a) v(drain_b) v(tail)

* hold pg, then set hold and short
alter vpg dc = $&pg_closed
alter rpg resistance = 1
alter vhold dc = $&vdd_level
alter vshort dc = $&vdd_level

* coarse sweep at mid code
dc vin -60m 60m 0.5m
meas dc coarse_32 when v(amp_out)=$&pg_closed cross=1
let lo = coarse_32 - 1m
let hi = coarse_32 + 1m
dc vin $&lo $&hi 5u
meas dc vin_32 when v(amp_out)=$&pg_closed cross=1
print vin_32
rusage time
.endc
.end
