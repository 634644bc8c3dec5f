* pair cell in the form of a flat extraction
.subckt pair vss gate_a gate_b tail drain_a drain_b
X0 drain_a gate_a tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.45p pd=10.58u as=1.45p ps=10.58u w=5u l=2u
X1 tail gate_b drain_b vss sky130_fd_pr__nfet_01v8_lvt ad=1.45p pd=10.58u as=1.45p ps=10.58u w=5u l=2u
M2 drain_b gate_b tail vss nfet_lvt_model w=5u l=2u
X3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.45p pd=10.58u as=1.45p ps=10.58u w=5u l=2u
C0 gate_b vss 1.2f
.ends
