* bandgap core
.subckt bgr_core vss x y vref gate_a gate_b drain_a drain_b tail

* PNP array, 5 x 5 common centroid
* Q1 at the centre, the eight units of Q2 around it, Q3 and fifteen dummies in the ring
xq1 vss vss x sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_1 vss vss q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2 vss vss q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 vss vss q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4 vss vss q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5 vss vss q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6 vss vss q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7 vss vss q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8 vss vss q2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 vss vss q3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd1 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd2 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd3 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd4 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd5 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd6 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd7 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd8 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd9 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd10 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd11 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd12 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd13 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd14 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd15 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1, four unit segments
* unit 2.85 x 22.3 um, 2.68 kOhm, so R1 is 254 um2 of wide poly and sets 5.0 uA at 27 C
xr1_1 y r1_1 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr1_4 r1_3 q2 vss sky130_fd_pr__res_high_po w=2.85 l=22.3

* R2, 37 unit segments and one half segment
* R2/R1 of 9.375 centres the curvature of VREF in the box from -40 to 125 C
xr2_1 vref r2_1 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_2 r2_1 r2_2 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_3 r2_2 r2_3 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_4 r2_3 r2_4 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_5 r2_4 r2_5 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_6 r2_5 r2_6 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_7 r2_6 r2_7 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_8 r2_7 r2_8 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_9 r2_8 r2_9 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_10 r2_9 r2_10 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_11 r2_10 r2_11 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_12 r2_11 r2_12 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_13 r2_12 r2_13 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_14 r2_13 r2_14 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_15 r2_14 r2_15 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_16 r2_15 r2_16 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_17 r2_16 r2_17 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_18 r2_17 r2_18 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_19 r2_18 r2_19 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_20 r2_19 r2_20 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_21 r2_20 r2_21 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_22 r2_21 r2_22 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_23 r2_22 r2_23 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_24 r2_23 r2_24 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_25 r2_24 r2_25 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_26 r2_25 r2_26 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_27 r2_26 r2_27 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_28 r2_27 r2_28 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_29 r2_28 r2_29 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_30 r2_29 r2_30 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_31 r2_30 r2_31 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_32 r2_31 r2_32 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_33 r2_32 r2_33 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_34 r2_33 r2_34 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_35 r2_34 r2_35 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_36 r2_35 r2_36 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_37 r2_36 r2_37 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_h r2_37 q3 vss sky130_fd_pr__res_high_po w=2.85 l=11.15 $ half segment sets R2/R1 to 9.375

* resistor dummies at both ends of the array, unit segments for the same etch
xrd1 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrd2 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrd3 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrd4 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=22.3

* input pair, common-centroid quad
* each side two units of 10 um2, 20 um2 a side for 1.7 mV of pair sigma, moderate inversion at 1 uA
xma_1 drain_a gate_a tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb_1 drain_b gate_b tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb_2 drain_b gate_b tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xma_2 drain_a gate_a tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pair dummies at both ends of each row
xmd1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmd2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmd3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmd4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends bgr_core
