* error amplifier with offset trim
.subckt error_amp vdd vss x y gate_a gate_b drain_a drain_b tail pg amp_out iref_amp iref_trim
+ trim0 trim1 trim2 trim3 trim4 trim5 hold short

* control inverters, minimum size
xhold_n_p hold_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_n_n hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshort_n_p short_n short vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshort_n_n short_n short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input switches
* gate_a keeps an always-on copy of the switch so that both inputs see the same charge and resistance
xsw_a gate_a vdd x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold to pass 0.84 V at 1.62 V and -40 C
xsw_b gate_b short_n y vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsw_a
xsw_s gate_b short x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsw_a

* tail mirror
* The tail follows the bank's PTAT iref_amp, so the pair's gm and with it the
* trim step in millivolts stay flat over temperature.
xmref iref_amp iref_amp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, VDSsat near 0.1 V at 125 C
xmtail tail iref_amp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xmref, 2.25 uA tail

* current floor, VGS/R
* A quarter microampere into xmref keeps the pair working while pg is high and
* the bank is off. xmz1's gate sits across xrref through the follower xmz2, so
* the floor barely moves with vdd.
xrfeed vdd zd vss sky130_fd_pr__res_high_po w=0.35 l=1020 $ 1 MOhm from vdd, so the floor starts with the supply
xmz1 zd zg vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moderate inversion, VGS near 0.65 V
xmz2 zm zd zg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold keeps zd clear of vdd at slow_cold
xrref zg vss vss sky130_fd_pr__res_high_po w=0.35 l=630 $ 0.62 MOhm, 1 uA
xczd zd vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF makes zd the dominant pole of the follower loop
xpzm zm zm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold leaves xmz2 its VDS at 1.62 V
xpzo iref_amp zm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of xpzm

* sink line, filtered
* Every sink mirrors iref_amp, so the second stage keeps its ratio to the tail
* over supply and temperature and drain_b stays at drain_a. A sink that follows
* pg above 100 kHz is a negative conductance on amp_out that beats the Miller
* loop, so the line passes iref_amp through a 1.4 us low-pass.
xrsf iref_amp sink_ref vss sky130_fd_pr__res_high_po w=0.35 l=1020 $ 1 MOhm
xcsf sink_ref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, with the sink gates a corner near 110 kHz, eight times under the loop's crossover

* second stage sink, cascoded
* amp_out follows vdd, because pg sits a bank VSG under it, and through a plain
* sink's drain conductance that gave most of VREF's supply gain. Each sink has
* a cascode that holds its drain 0.24 to 0.28 V over vss. Below about 0.3 V on
* amp_out the cascode goes into triode and the sink keeps working, down to pg
* at 0.06 V at slow_cold.
xmsink1 sink_1 sink_ref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xmref
xmsink2 sink_2 sink_ref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xmsink1
xmcas1 amp_out cas_gate sink_1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold leaves it 0.15 V of VDS at pg 0.39 V, slow_cold
xmcas2 amp_out cas_gate sink_2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xmcas1

* cascode gate
* The diode runs at about 12 times the sinks' current density, so cas_gate sits
* a steady 0.25 V or so above the VGS that the cascodes need.
xpcas cas_gate zm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.3 to 0.43 uA from the current floor, so the cascodes conduct before the bank starts
xmcasb cas_gate cas_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=17 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cas_gate 0.75 to 0.83 V

* first stage load and second stage, 1.5/2 units
* The load has 3 units a side and the second stage 15, near the ratio of the two
* sinks' current to a load's share of the tail after the DAC's 32 units, less
* the few percent that xm2 gains from its larger VSD. Equal current density in
* one geometry keeps drain_b within 3 mV of drain_a at tt, slow_cold and
* fast_hot. A gap between them reaches x - y through the load's and the pair's
* output conductance, which grows by up to five times from -40 to 125 C.
xmla_1 drain_a drain_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmla_2 drain_a drain_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmla_3 drain_a drain_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmlb_1 drain_b drain_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmlb_2 drain_b drain_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmlb_3 drain_b drain_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* second stage
* 22.5 um in weak inversion give 4.6 uA a gm near 53 uS at tt, which puts the pg pole above the loop's crossover
xm2_1 amp_out drain_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2_2 amp_out drain_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2_3 amp_out drain_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2_4 amp_out drain_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2_5 amp_out drain_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2_6 amp_out drain_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2_7 amp_out drain_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2_8 amp_out drain_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2_9 amp_out drain_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2_10 amp_out drain_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2_11 amp_out drain_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2_12 amp_out drain_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2_13 amp_out drain_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2_14 amp_out drain_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2_15 amp_out drain_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Miller compensation, opened by hold
xcc drain_b miller sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF, crossover near 1 MHz
xrz miller miller_sw vss sky130_fd_pr__res_high_po w=0.35 l=60 $ 59 kOhm puts the zero under the pg pole, 75 to 80 deg over corners
xsw_miller_n miller_sw hold_n amp_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length, carries amp_out while pg is low
xsw_miller_p miller_sw hold amp_out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries amp_out near 1 V at fast_hot, standard threshold so that a railed amp_out leaks little into the open plate

* hold-mode load on drain_b
* While hold is high, drain_b is tied through 1 MOhm to a replica of its own closed-loop
* level, so the preamplifier settles in under a cycle instead of slewing on the DAC's nanoamperes.
xmrep_sink rep_sink sink_ref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xmsink1, the same geometry so that narrow-width effects cancel
xmrep_cas vrep cas_gate rep_sink vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xmcas1
* The replica PMOS carries one sink's current in 8 units of the second stage's
* geometry, half a unit more than half the stage, because it sits at a VSD of
* about 0.5 V while xm2 sits near 1.1 V. With half the stage's width the
* replica was 7 to 10 mV under drain_b's closed-loop level, which biased every
* held comparison by half a code. With 8 units it is within 2.2 mV at every
* corner and crossing run.
xmrep_1 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmrep_2 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmrep_3 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmrep_4 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmrep_5 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmrep_6 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmrep_7 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmrep_8 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrh vrep rh_end vss sky130_fd_pr__res_high_po w=0.35 l=1020 $ 1 MOhm sets the preamplifier's gain and its settling in hold
xsw_rh_p drain_b hold_n rh_end vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, carries only the microamperes of the 1 MOhm tie
xsw_rh_n drain_b hold rh_end vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsw_rh_p

* output to pg, opened by hold
xsw_hold_n pg hold_n amp_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pg from 0.15 V
xsw_hold_p pg hold amp_out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to 1.0 V, where the NMOS alone is a large resistor, standard threshold so that a railed amp_out leaks little into pg at 125 C

* trim reference
* A set bit steers its units into drain_b, which lowers amp_out.
* An NMOS follower drives the DAC gate line, since the diode alone charges its 6 pF of gates
* with about 70 nA and takes tens of microseconds to settle after power-up.
* The follower's VGS rises by body effect as its source follows vdd, about
* 0.13 V per volt, and comes out of the reference units' VSD. A 1 um follower
* left them 79 mV at fs, 1.62 V and 125 C, under their VDSsat, so the DAC's
* current followed vdd. The 4 um follower leaves them at least 0.16 V.
xmtfol vdd iref_trim trim_gate vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate line follower
xmtsink trim_gate sink_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of xmref for the follower
xctref iref_trim vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF sets the reference loop's crossover below the gate line pole

* trim DAC, typed out by cells/trim_dac.py from here to its end line
* Every unit is 1 um by 10 um, 10 um2 for matching and deep saturation at about 9 nA.
* The steering switches are low-threshold 0.42/0.5 devices, fully on with their
* gate at 0 and their source near 1.2 V. The bit inverters are minimum size.

* reference, eight units
xmtref_1 iref_trim trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtref_2 iref_trim trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtref_3 iref_trim trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtref_4 iref_trim trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtref_5 iref_trim trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtref_6 iref_trim trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtref_7 iref_trim trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtref_8 iref_trim trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 0, 1 unit
xmt0_1 t0 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0_p trim0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv0_n trim0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst0_a drain_a trim0 t0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst0_b drain_b trim0_n t0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 1, 2 units
xmt1_1 t1 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1_2 t1 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1_p trim1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv1_n trim1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst1_a drain_a trim1 t1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst1_b drain_b trim1_n t1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 2, 4 units
xmt2_1 t2 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2_2 t2 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2_3 t2 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2_4 t2 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_p trim2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv2_n trim2_n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst2_a drain_a trim2 t2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst2_b drain_b trim2_n t2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 3, 8 units
xmt3_1 t3 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3_2 t3 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3_3 t3 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3_4 t3 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3_5 t3 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3_6 t3 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3_7 t3 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3_8 t3 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3_p trim3_n trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv3_n trim3_n trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst3_a drain_a trim3 t3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst3_b drain_b trim3_n t3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 4, 16 units
xmt4_1 t4 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4_2 t4 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4_3 t4 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4_4 t4 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4_5 t4 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4_6 t4 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4_7 t4 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4_8 t4 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4_9 t4 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4_10 t4 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4_11 t4 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4_12 t4 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4_13 t4 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4_14 t4 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4_15 t4 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4_16 t4 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv4_p trim4_n trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv4_n trim4_n trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst4_a drain_a trim4 t4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst4_b drain_b trim4_n t4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 5, 32 units
xmt5_1 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_2 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_3 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_4 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_5 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_6 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_7 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_8 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_9 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_10 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_11 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_12 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_13 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_14 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_15 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_16 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_17 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_18 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_19 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_20 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_21 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_22 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_23 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_24 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_25 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_26 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_27 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_28 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_29 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_30 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_31 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5_32 t5 trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv5_p trim5_n trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv5_n trim5_n trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst5_a drain_a trim5 t5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst5_b drain_b trim5_n t5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* centring unit, one unit always into drain_a
* It moves the code grid by half a step. With no mismatch the null then sits
* 0.20 to 0.34 of a step from a decision at the three corners, so the supply at
* which the part calibrates does not pick the code.
xmtc_1 drain_a trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half step, two units in series, to drain_a while hold is high
xmth_1 th_mid trim_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmth_2 th trim_gate th_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsth_a drain_a hold_n th vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsth_b drain_b hold th vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* end of trim DAC

* wire estimates
cw_drain_a drain_a vss 10f
cw_drain_b drain_b vss 10f
cw_amp_out amp_out vss 15f
.ends error_amp
