* junctionref analog top
.subckt junctionref_analog vdd vss vref ibias1 ibias2 trim0 trim1 trim2 trim3 trim4 trim5
+ hold short strobe supply_ok core_ok cmp

* core, amplifier and bias
xcore vss x y vref gate_a gate_b drain_a drain_b tail bgr_core
xamp vdd vss x y gate_a gate_b drain_a drain_b tail pg amp_out iref_amp iref_trim
+ trim0_a trim1_a trim2_a trim3_a trim4_a trim5_a hold_a short_a error_amp
xbias vdd vss pg x y vref iref_amp iref_trim ibias1 ibias2 bias

* start-up and comparator
xstart vdd vss pg supply_ok_a core_ok_a startup
xcmp vdd vss amp_out pg strobe_a cmp_a comparator

* controller level buffers in
xbuf_t0 trim0 vss vss vdd vdd trim0_a sky130_fd_sc_hd__buf_1
xbuf_t1 trim1 vss vss vdd vdd trim1_a sky130_fd_sc_hd__buf_1
xbuf_t2 trim2 vss vss vdd vdd trim2_a sky130_fd_sc_hd__buf_1
xbuf_t3 trim3 vss vss vdd vdd trim3_a sky130_fd_sc_hd__buf_1
xbuf_t4 trim4 vss vss vdd vdd trim4_a sky130_fd_sc_hd__buf_1
xbuf_t5 trim5 vss vss vdd vdd trim5_a sky130_fd_sc_hd__buf_1
xbuf_hold hold vss vss vdd vdd hold_a sky130_fd_sc_hd__buf_1
xbuf_short short vss vss vdd vdd short_a sky130_fd_sc_hd__buf_1
xbuf_strobe strobe vss vss vdd vdd strobe_a sky130_fd_sc_hd__buf_1

* controller level buffers out
xbuf_sok supply_ok_a vss vss vdd vdd supply_ok sky130_fd_sc_hd__buf_1
xbuf_cok core_ok_a vss vss vdd vdd core_ok sky130_fd_sc_hd__buf_1
xbuf_cmp cmp_a vss vss vdd vdd cmp sky130_fd_sc_hd__buf_1

* power-up default of supply_ok
* Below about 0.65 V of supply neither device of the buffer conducts, and
* coupling to vdd alone would lift supply_ok above half the supply.
xhold_supply_ok supply_ok vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, twenty times the buffer's drain coupling to vdd

* wire estimates
cw_pg pg vss 60f
cw_amp_out amp_out vss 30f
.ends junctionref_analog
