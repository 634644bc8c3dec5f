junctionref input pair offset

* supply and controller levels at mid code
vsup vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* closed loop from the leaf blocks, wired as in the analog top
* It sets the operating point that the core under test is driven at.
xloop_core 0 loop_x loop_y loop_vref loop_gate_a loop_gate_b loop_drain_a loop_drain_b loop_tail_core
+ bgr_core
xloop_amp vdd 0 loop_x loop_y loop_gate_a loop_gate_b loop_drain_a loop_drain_b loop_tail_amp loop_pg
+ loop_amp_out loop_iref_amp loop_iref_trim low low low low low high low low error_amp
xloop_bias vdd 0 loop_pg loop_a loop_b loop_c loop_iref_amp loop_iref_trim loop_ib1 loop_ib2 bias
xloop_start vdd 0 loop_pg loop_sok loop_cok startup
xloop_cmp vdd 0 loop_amp_out loop_pg low loop_cmp comparator
cloop_pg loop_pg 0 60f
cloop_amp_out loop_amp_out 0 30f
cloop_vref loop_vref 0 10p
xloop_l1 loop_ib1 loop_ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloop_l2 loop_ib2 loop_ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* current meters in the closed loop
vmeter_a loop_a loop_x 0
vmeter_b loop_b loop_y 0
vmeter_c loop_c loop_vref 0
vmeter_tail loop_tail_core loop_tail_amp 0

* core under test
xcore 0 x y vref gate_a gate_b drain_a drain_b tail bgr_core

* branch currents and tail sink copied from the closed loop
fbranch_a 0 x vmeter_a 1
fbranch_b 0 y vmeter_b 1
fbranch_c 0 vref vmeter_c 1
ftail tail 0 vmeter_tail 1

* ideal matched load
* Both drains sit at the level of the mirror diode in the closed loop, so
* that a balance of the drain currents is the pair's own null.
edrain_a drain_a 0 loop_drain_a 0 1
edrain_b drain_b 0 loop_drain_a 0 1

* gates at the closed-loop input level, nulled by an ideal loop
* A gain of 1 GOhm on the drain current difference gives a loop gain near
* 3e4 with the pair's 26 uS, so the null is exact to well under 1 uV.
egate_b gate_b 0 loop_gate_b 0 1
bnull gate_a gate_b v = 1e9 * (i(edrain_a) - i(edrain_b))

.control
set num_threads=1

* solve the closed loop and the null together
set plot_before = $curplot
op
strcmp stale $curplot $plot_before
if $stale = 0
  echo "error: the op gave no result"
  quit 1
end
print v(loop_pg) v(loop_x) v(loop_y) v(loop_drain_a) v(loop_drain_b)
print i(vmeter_a) i(vmeter_b) i(vmeter_c) i(vmeter_tail)
print i(edrain_a) i(edrain_b) v(gate_a) v(gate_b) v(tail)

* reject a loop that did not start
let branch_a = i(vmeter_a)
if branch_a < 1u
  echo "error: the closed loop carries only $&branch_a A in branch a, so it did not start"
  quit 1
end

* reject a null that did not settle
let drain_a_current = -i(edrain_a)
let drain_b_current = -i(edrain_b)
let imbalance = abs(drain_a_current - drain_b_current) / (drain_a_current + drain_b_current)
if imbalance > 1e-4
  echo "error: the drain currents differ by a fraction $&imbalance at the null"
  quit 1
end

* print the offset
let offset_mv = (v(gate_a) - v(gate_b)) * 1e3
echo "offset_mv = $&offset_mv"
rusage time
.endc
.end
