* start-up and supply detector
.subckt startup vdd vss pg supply_ok core_ok

* low-current sense
* a quarter of a bank unit into 3.4 MOhm, so the node crosses vdd/2 near 1 uA of bank current
xs_lo lo_s pg vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=3 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ quarter unit
xr_lo lo_s vss vss sky130_fd_pr__res_high_po w=0.35 l=3470 $ 3.4 MOhm, 0.5 uA once the sense saturates
xkick_p kick lo_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crowbar current
xkick_n kick lo_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crowbar current
xpull pg kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 11 uA at slow_cold, weak so that its overshoot cannot pump the Miller capacitor

* high-current sense
* An eighth of a bank unit into 220 kOhm trips at 2.6 times the calibrated current
* at ff, 1.62 V and 125 C, the lowest ratio of the corners. The loop's peak after
* the release of hold with 16 mV of offset then reaches 0.55 of the trip, where
* 330 kOhm gave 0.83 and restarted the calibration without end at 1.57 V.
xs_hi hi_s pg vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=3 ad=1.09 as=1.09 pd=8.08 ps=8.08 $ eighth unit
xr_hi hi_s vss vss sky130_fd_pr__res_high_po w=0.35 l=225 $ 220 kOhm
xhi_n_p hi_n hi_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crowbar current while hi_s moves slowly
xhi_n_n hi_n hi_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xhi_n_p
* hi for core_ok, a minimum inverter
xhi_p hi hi_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhi_n hi hi_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* core_ok inside the window
xok_p1 ok_mid kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR gate, series PMOS at twice minimum
xok_p2 core_ok hi ok_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xok_p1
xok_n1 core_ok kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, parallel pull-downs need no more
xok_n2 core_ok hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xok_n1

* detector bias
* A resistor from vdd feeds the detector, so it works before the core starts and after it collapses.
xdb_r vdd nb vss sky130_fd_pr__res_high_po w=0.35 l=1020 $ 1 MOhm, 0.6 to 1.4 uA over supply and corners
xdb_n nb nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, so the tails keep their current on 0.15 V
xdb_pn pb nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xdb_n, feeds the PMOS line
xdb_p pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS line for the pg followers

* supply divider with hysteresis
* The rising trip is near 1.55 V and the falling trip near 1.51 V. Their tempco is
* nulled on vdd, not on the tap, because the branch current also flows in xr_top.
xr_hys vdd div_h vss sky130_fd_pr__res_high_po w=0.35 l=13.6 $ 13.3 kOhm of hysteresis at the vdd end
xr_top div_h tap vss sky130_fd_pr__res_high_po w=0.35 l=128.5 $ 126 kOhm
xr_bot tap floor vss sky130_fd_pr__res_high_po w=0.35 l=571.6 $ 560 kOhm
xr_floor floor vss vss sky130_fd_pr__res_high_po w=0.35 l=28.2 $ 27.6 kOhm, pg floor near 4.7% of the tap
xhys div_h det_n vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ on-resistance under a twentieth of xr_hys at ss and -40 C

* threshold, a bandgap of its own
* d1 and d2a cross when the tap reaches VEB plus (Rd/R5) VT ln 8
xrd1 tap d1 vss sky130_fd_pr__res_high_po w=0.35 l=892.5 $ Rd, 875 kOhm
xrd2 tap d2a vss sky130_fd_pr__res_high_po w=0.35 l=892.5 $ matched to xrd1
xr5 d2a d2 vss sky130_fd_pr__res_high_po w=0.35 l=102 $ R5, 100 kOhm
xqd1 vss vss d1 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one unit, apart from the core's array

* eight units for the 8:1 emitter ratio
xqd2_1 vss vss d2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd2_2 vss vss d2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd2_3 vss vss d2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd2_4 vss vss d2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd2_5 vss vss d2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd2_6 vss vss d2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd2_7 vss vss d2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd2_8 vss vss d2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* threshold comparator
* Every millivolt of input offset moves the trip on vdd by about 16 mV, so the
* pair is 240 um2 a side. Resistor loads match to a fraction of a percent and
* never run out of headroom.
xdc_tail dc_tail nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of xdb_n, weak inversion at 0.15 V
xdc_a dc_a d1 dc_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.5 mV of offset sigma
xdc_b dc_b d2a dc_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xdc_a
xdc_ra vdd dc_a vss sky130_fd_pr__res_high_po w=0.35 l=1632 $ 1.6 MOhm, about 0.5 V at the tail's half
xdc_rb vdd dc_b vss sky130_fd_pr__res_high_po w=0.35 l=1632 $ matched to xdc_ra

* threshold second stage
* An NMOS pair into a PMOS mirror. When the stage runs out of headroom both
* drains fall, so det_out falls with them and det_hi reads low.
xd2_tail d2_tail nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of xdb_n
xd2_a d2_m dc_a d2_tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2, a tenth of a millivolt at the input
xd2_b det_out dc_b d2_tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xd2_a
xd2_la d2_m d2_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 64 um2, low threshold for headroom at ss and -40 C
xd2_lb det_out d2_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xd2_la

* det_hi, two minimum inverters
xdet_np det_n det_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdet_nn det_n det_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdet_ip det_hi det_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdet_in det_hi det_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pg followers
* pg sits near ground when the amplifier has railed, so pg and the floor are
* lifted by matched PMOS followers into an NMOS comparator.
xpf_sp pf_p pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xdb_p
xpf_sf pf_f pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xpf_sp
xpf_p vss pg pf_p vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard threshold lifts pf_p above the NMOS pair's VGS at 125 C
xpf_f vss floor pf_f vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xpf_p

* pg comparator
xpc_tail pc_tail nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of xdb_n
xpc_f pc_f pf_f pc_tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few mV of offset is enough for a floor of tens of mV
xpc_p pc_p pf_p pc_tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xpc_f
xpc_rf vdd pc_f vss sky130_fd_pr__res_high_po w=0.35 l=1632 $ as xdc_ra
xpc_rp vdd pc_p vss sky130_fd_pr__res_high_po w=0.35 l=1632 $ as xdc_ra

* pg second stage
* The mirror's output device is 10% narrower, so pg_out is low with the pair
* balanced, as it is when both followers sit against vdd at low supply.
xp2_tail p2_tail nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of xdb_n
xp2_f p2_m pc_f p2_tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xd2_a
xp2_p pg_out pc_p p2_tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xp2_f
xp2_lf p2_m p2_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xd2_la
xp2_lp pg_out p2_m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=8 ad=2.09 as=2.09 pd=15.0 ps=15.0 $ 10% narrower than xp2_lf

* pg_ok, two minimum inverters
xpg_np pg_n pg_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpg_nn pg_n pg_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpg_ip pg_ok pg_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpg_in pg_ok pg_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* supply_ok needs the detector, a core current inside its window and pg above its floor
* NAND of three with minimum parallel PMOS, and a minimum output inverter
xsok_p1 supply_ok_n det_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsok_p2 supply_ok_n core_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsok_p3 supply_ok_n pg_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsok_n1 supply_ok_n det_hi sok_1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=2.84 ps=2.84 $ NAND gate, series NMOS at three times minimum
xsok_n2 sok_1 core_ok sok_2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=2.84 ps=2.84 $ as xsok_n1
xsok_n3 sok_2 pg_ok vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=2.84 ps=2.84 $ as xsok_n1
xsok_p supply_ok supply_ok_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsok_n supply_ok supply_ok_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-up defaults
* On a fast supply ramp the bias currents are too small to move these nodes, so
* coupling sets them. Each capacitor holds its node at the level that keeps
* supply_ok low until the circuit that drives the node can decide.
xhold_kick vdd kick sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, four times kick's load to ground
xhold_det_out det_out vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, four times det_out's coupling to rising nodes
xhold_pg_out pg_out vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as xhold_det_out

* wire estimates
* 5 fF for a net inside one group of devices, 10 fF for a net that runs
* across the block, and 20 fF for the bias line to the four tails
cw_lo_s lo_s vss 5f
cw_kick kick vss 10f
cw_hi_s hi_s vss 5f
cw_hi_n hi_n vss 10f
cw_nb nb vss 20f
cw_pb pb vss 10f
cw_tap tap vss 10f
cw_d1 d1 vss 5f
cw_d2a d2a vss 5f
cw_dc_a dc_a vss 5f
cw_dc_b dc_b vss 5f
cw_det_out det_out vss 5f
cw_det_hi det_hi vss 10f
cw_pg_ok pg_ok vss 10f
cw_core_ok core_ok vss 10f
cw_supply_ok supply_ok vss 10f
.ends startup
