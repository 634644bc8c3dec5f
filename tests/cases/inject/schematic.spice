* pair cell as drawn by hand
.subckt pair vss gate_a gate_b tail drain_a drain_b
xma_1 drain_a gate_a tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45
+ pd=10.58 ps=10.58 $ unit
xmb_1 drain_b gate_b tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb_2 drain_b
+ gate_b tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* xmb_3 drain_b gate_b tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2
xr1 gate_b vss vss sky130_fd_pr__res_high_po w=0.35 l=10
xp1 drain_b gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends pair
