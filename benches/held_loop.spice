* analog blocks with pg holder and null sources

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
xcore 0 x y vref gate_a gate_b drain_a drain_b tail bgr_core
xamp vdd 0 x y gate_a_amp gate_b drain_a drain_b tail pg_amp amp_out iref_amp iref_trim
+ trim0 trim1 trim2 trim3 trim4 trim5 hold short error_amp
xbias vdd 0 pg x y vref iref_amp iref_trim ib1 ib2 bias
xstart vdd 0 pg sok cok startup

* null sources in the gate_a line, both off in the closed loop
* The pair sees gate_a minus gate_b as vin. With hold low, hnull drives vin from
* the current that amp_out pushes into a held pg. With hold high, evin drives it
* from amp_out less pg, which is what the comparator reads during calibration.
vmeter pg_amp pg 0
hnull gate_a gate_mid vmeter 0
evin gate_mid gate_a_amp amp_out pg 0

* pg holder, 1 TOhm free and 1 Ohm held
vpg pg_source 0 0
rpg pg pg_source 1e12

* loads
cl vref 0 10p
xl1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
