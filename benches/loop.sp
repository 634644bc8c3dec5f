junctionref core loop gain, Middlebrook double injection at pg
.include $ROOT/cells/junctionref_analog.spice

* supply and fixed controller levels at mid code
vsup vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}

* analog macro built from its blocks, broken at the amplifier's pg pin
xcore 0 x y vref gate_a gate_b drain_a drain_b tail bgr_core
xamp vdd 0 x y gate_a gate_b drain_a drain_b tail pg_amp amp_out iref_amp iref_trim
+ lo lo lo lo lo hi lo lo error_amp
xbias vdd 0 pg x y vref iref_amp iref_trim ib1 ib2 bias
xstart vdd 0 pg sok cok startup
xcmp vdd 0 amp_out pg lo cmp comparator
cw_pg pg 0 60f
cw_amp_out amp_out 0 30f

* probe: series source, + at the forward side, and a shunt current into it
vinj pg pg_amp dc 0 ac 1
iinj 0 pg dc 0 ac 0

* loads
cl vref 0 {cload}
xl1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save v(pg) v(pg_amp) i(vinj) v(vref) v(cok) v(vdd)
.control

* Check the operating point. A core that did not start, or one in another
* state, has core_ok low or VREF out of its window, and its loop gain would
* mean nothing.
op
let vref_op = v(vref)
let pg_op = v(pg)
let core_ok_op = v(cok)
let half = v(vdd) / 2
echo "vref_op_v = $&vref_op"
echo "pg_op_v = $&pg_op"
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

* Inject at the forward side, then at the return side
ac dec 20 10 100meg
let vf = v(pg)
let vr = v(pg_amp)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 100meg
let vf = ac1.vf
let vr = ac1.vr
let if = 1 - i(vinj)
let ir = -i(vinj)
set wr_vecnames
set wr_singlescale
wrdata loop.data vf vr if ir
.endc
.end
