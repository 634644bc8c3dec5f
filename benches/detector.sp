junctionref supply detector trips on a slow supply ramp
.include $ROOT/cells/junctionref_analog.spice

* supply: up to 0.8 V in 1 us, up to 1.75 V and back to 1.2 V at 2 mV/us
vsup vdd 0 pwl(0 0 1u 0.8 476u 1.75 496u 1.75 771u 1.2)

* controller levels at mid code, each through 1 kOhm
rlo lo 0 1k
rhi hi vdd 1k

* macro at mid code
xdut vdd 0 vref ib1 ib2 lo lo lo lo lo hi lo lo lo supply_ok core_ok cmp junctionref_analog

* loads
cl vref 0 10p
xl1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save v(vdd) v(vref) v(supply_ok) v(core_ok) v(xdut.x) v(xdut.y) v(xdut.pg)
+ v(xdut.xstart.det_hi) v(xdut.xstart.pg_ok) v(xdut.xstart.d1) v(xdut.xstart.d2a) v(xdut.xstart.floor)
.control
set num_threads=1
tran 50n 771u 0 100n

set wr_vecnames
set wr_singlescale
let supply = v(vdd)
let vref = v(vref)
let supply_ok = v(supply_ok)
let core_ok = v(core_ok)
let xy = v(xdut.x) - v(xdut.y)
let pg = v(xdut.pg)
let det_hi = v(xdut.xstart.det_hi)
let pg_ok = v(xdut.xstart.pg_ok)
let threshold = v(xdut.xstart.d1) - v(xdut.xstart.d2a)
let floor = v(xdut.xstart.floor)
wrdata detector.data supply vref supply_ok core_ok xy pg det_hi pg_ok threshold floor
rusage time
.endc
.end
