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

* R1, 72 short wide segments in nine pairs of columns
* unit 5.73 x 1.335 um, 89.8 Ohm of body and 58.8 Ohm of contact head, so R1 is 10.69 kOhm
* and sets 5.0 uA at 27 C. The heads are 40% of R1 and 4.5% of R2, and in the kit's combined
* models, which signoff loads, the head has no temperature coefficient, so R2/R1 rises
* with temperature and cancels most of the curvature of VBE3. The kit's parasitic-free
* ngspice model gives the head tc1 = -4.3e-4 and tc2 = 12e-6 instead, so the correction
* rests on the combined models' head. The 5.73 um width halves the head mismatch of 2.85 um
* heads.
xr1_1 y r1_1 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_4 r1_3 r1_4 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_5 r1_4 r1_5 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_6 r1_5 r1_6 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_7 r1_6 r1_7 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_8 r1_7 r1_8 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_9 r1_8 r1_9 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_10 r1_9 r1_10 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_11 r1_10 r1_11 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_12 r1_11 r1_12 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_13 r1_12 r1_13 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_14 r1_13 r1_14 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_15 r1_14 r1_15 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_16 r1_15 r1_16 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_17 r1_16 r1_17 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_18 r1_17 r1_18 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_19 r1_18 r1_19 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_20 r1_19 r1_20 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_21 r1_20 r1_21 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_22 r1_21 r1_22 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_23 r1_22 r1_23 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_24 r1_23 r1_24 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_25 r1_24 r1_25 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_26 r1_25 r1_26 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_27 r1_26 r1_27 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_28 r1_27 r1_28 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_29 r1_28 r1_29 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_30 r1_29 r1_30 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_31 r1_30 r1_31 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_32 r1_31 r1_32 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_33 r1_32 r1_33 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_34 r1_33 r1_34 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_35 r1_34 r1_35 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_36 r1_35 r1_36 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_37 r1_36 r1_37 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_38 r1_37 r1_38 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_39 r1_38 r1_39 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_40 r1_39 r1_40 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_41 r1_40 r1_41 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_42 r1_41 r1_42 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_43 r1_42 r1_43 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_44 r1_43 r1_44 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_45 r1_44 r1_45 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_46 r1_45 r1_46 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_47 r1_46 r1_47 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_48 r1_47 r1_48 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_49 r1_48 r1_49 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_50 r1_49 r1_50 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_51 r1_50 r1_51 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_52 r1_51 r1_52 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_53 r1_52 r1_53 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_54 r1_53 r1_54 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_55 r1_54 r1_55 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_56 r1_55 r1_56 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_57 r1_56 r1_57 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_58 r1_57 r1_58 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_59 r1_58 r1_59 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_60 r1_59 r1_60 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_61 r1_60 r1_61 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_62 r1_61 r1_62 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_63 r1_62 r1_63 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_64 r1_63 r1_64 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_65 r1_64 r1_65 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_66 r1_65 r1_66 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_67 r1_66 r1_67 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_68 r1_67 r1_68 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_69 r1_68 r1_69 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_70 r1_69 r1_70 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_71 r1_70 r1_71 vss sky130_fd_pr__res_high_po w=5.73 l=1.335
xr1_72 r1_71 q2 vss sky130_fd_pr__res_high_po w=5.73 l=1.335

* R2, 34 unit segments and two short segments
* R2/R1 is 8.73. The short segments' length centres VREF's curve in the box from -40 to 125 C.
xr2_s1 vref r2_1 vss sky130_fd_pr__res_high_po w=2.85 l=7.03 $ short segment
xr2_1 r2_1 r2_2 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_2 r2_2 r2_3 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_3 r2_3 r2_4 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_4 r2_4 r2_5 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_5 r2_5 r2_6 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_6 r2_6 r2_7 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_7 r2_7 r2_8 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_8 r2_8 r2_9 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_9 r2_9 r2_10 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_10 r2_10 r2_11 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_11 r2_11 r2_12 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_12 r2_12 r2_13 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_13 r2_13 r2_14 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_14 r2_14 r2_15 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_15 r2_15 r2_16 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_16 r2_16 r2_17 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_17 r2_17 r2_18 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_18 r2_18 r2_19 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_19 r2_19 r2_20 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_20 r2_20 r2_21 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_21 r2_21 r2_22 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_22 r2_22 r2_23 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_23 r2_23 r2_24 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_24 r2_24 r2_25 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_25 r2_25 r2_26 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_26 r2_26 r2_27 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_27 r2_27 r2_28 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_28 r2_28 r2_29 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_29 r2_29 r2_30 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_30 r2_30 r2_31 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_31 r2_31 r2_32 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_32 r2_32 r2_33 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_33 r2_33 r2_34 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_34 r2_34 r2_35 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xr2_s2 r2_35 q3 vss sky130_fd_pr__res_high_po w=2.85 l=7.03 $ short segment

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
