junctionref follower loops, step response at mid code
.include $ROOT/cells/junctionref_analog.spice

* supply and controller levels at mid code
vsup vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}

* macro
xdut vdd 0 vref ib1 ib2 lo lo lo lo lo hi lo lo lo supply_ok core_ok cmp junctionref_analog

* loads
cl vref 0 10p
xl1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Step 20 nA into the dominant node of each follower loop, the current floor's
* at 20 us and the trim reference's at 60 us, each with a 10 ns edge.
ifloor 0 xdut.xamp.zd pwl(0 0 20u 0 20.01u 20n)
itrim 0 xdut.xbias.zd pwl(0 0 60u 0 60.01u 20n)

.save v(xdut.xamp.zg) v(xdut.xbias.zg) v(core_ok) v(vdd) v(vref)
.control

* Check the operating point, as the psrr bench does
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

* Step each loop in turn
tran 10n 100u 0 10n
set wr_vecnames
set wr_singlescale
let floor_gate = v(xdut.xamp.zg)
let trim_gate = v(xdut.xbias.zg)
wrdata followers.data floor_gate trim_gate
.endc
.end
