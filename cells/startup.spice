* start-up and supply detector
.subckt startup vdd vss pg vref supply_ok core_ok

* low-current sense
* a quarter of a bank unit into 3.4 MOhm, so the node crosses vdd/2 near 1 uA of bank current
xs_lo lo_s pg vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=3 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ quarter unit
xr_lo lo_s vss vss sky130_fd_pr__res_high_po w=0.35 l=3470 $ 3.4 MOhm, 0.5 uA once the sense saturates
xkick_p kick lo_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crowbar current
xkick_n kick lo_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crowbar current
xpull pg kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the amplifier's pull-up

* high-current sense
* an eighth of a bank unit into 440 kOhm trips near three times the nominal current
xs_hi hi_s pg vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=3 ad=1.09 as=1.09 pd=8.08 ps=8.08 $ eighth unit
xr_hi hi_s vss vss sky130_fd_pr__res_high_po w=0.35 l=450 $ 440 kOhm
xhi_n_p hi_n hi_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crowbar current while hi_s moves slowly
xhi_n_n hi_n hi_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xhi_n_p
xpush pg hi_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ releases the full-current state
xhi_p hi hi_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xhi_n hi hi_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter

* core_ok inside the window
xok_p1 ok_mid kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR gate, series PMOS at twice minimum
xok_p2 core_ok hi ok_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xok_p1
xok_n1 core_ok kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xok_n2 core_ok hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* supply divider with hysteresis
* 0.828 of vdd before supply_ok and 0.857 after, so the trip is 1.50 V rising and 1.45 V falling
xr_top vdd div_h vss sky130_fd_pr__res_high_po w=0.35 l=424 $ 0.416 MOhm
xr_hys div_h div_t vss sky130_fd_pr__res_high_po w=0.35 l=102 $ 0.100 MOhm
xr_bot div_t vss vss sky130_fd_pr__res_high_po w=0.35 l=2532 $ 2.484 MOhm
xhys div_h supply_ok_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch, shorts xr_hys once supply_ok is high

* detector bias from pg
xdet_src det_bias pg vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.5 uA copy
xdet_ref det_bias det_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, 0.5 uA diode for the detector tail
xdet_tail det_tail det_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xdet_ref

* detector pair, VDD share against VREF
xdet_r det_ref vref det_tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2 for a few mV of offset
xdet_t det_out div_t det_tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xdet_r
xdet_lr det_ref det_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold keeps the pair saturated at 1.45 V
xdet_lo det_out det_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xdet_lr
xdet_ip det_hi det_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crowbar current near the trip point
xdet_in det_hi det_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xdet_ip

* supply_ok needs the detector and a conducting core
xlo_p lo_ok kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xlo_n lo_ok kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xsok_p1 supply_ok_n det_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xsok_p2 supply_ok_n lo_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xsok_n1 supply_ok_n det_hi sok_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND gate, series NMOS at twice minimum
xsok_n2 sok_mid lo_ok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsok_n1
xsok_p supply_ok supply_ok_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xsok_n supply_ok supply_ok_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
.ends startup
