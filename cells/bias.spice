* bias bank, trim reference and output mirror
.subckt bias vdd vss pg a b c iref_amp iref_trim ibias1 ibias2

* pg hold capacitor
xcpg vdd pg sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ 5.4 pF holds pg while hold is high

* core branches
* 90 um2 for 0.6 mV of threshold sigma, and W/L of 10 keeps VDSsat near 0.15 V for branch c at 1.62 V
xpa a_drain pg vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ bank unit, 5 uA
xpb b_drain pg vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ bank unit, 5 uA
xpc c pg vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ bank unit, 5 uA

* drain level of branches a and b
* A copy of R2 under each of xpa and xpb puts their drains at VREF, the drain of
* xpc, over supply and temperature. Equal VSD keeps the three currents in ratio
* as vdd moves, which would otherwise move VREF by about 10 mV/V.
* Each copy is built of R2's own segments, so that it follows R2 through the
* poly width and head resistance of every corner. A narrow copy does not, and
* left branches a and b 34 mV under c at ff, 1.62 V and 125 C, where that
* difference of VSD cost 14 dB of supply rejection.

* copies of R2, typed out by cells/r2_copies.py from here to its end line

* copy of R2 under xpa, segment for segment
xra_1 a_drain ra_1 vss sky130_fd_pr__res_high_po w=2.85 l=7.03
xra_2 ra_1 ra_2 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_3 ra_2 ra_3 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_4 ra_3 ra_4 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_5 ra_4 ra_5 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_6 ra_5 ra_6 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_7 ra_6 ra_7 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_8 ra_7 ra_8 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_9 ra_8 ra_9 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_10 ra_9 ra_10 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_11 ra_10 ra_11 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_12 ra_11 ra_12 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_13 ra_12 ra_13 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_14 ra_13 ra_14 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_15 ra_14 ra_15 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_16 ra_15 ra_16 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_17 ra_16 ra_17 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_18 ra_17 ra_18 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_19 ra_18 ra_19 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_20 ra_19 ra_20 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_21 ra_20 ra_21 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_22 ra_21 ra_22 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_23 ra_22 ra_23 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_24 ra_23 ra_24 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_25 ra_24 ra_25 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_26 ra_25 ra_26 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_27 ra_26 ra_27 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_28 ra_27 ra_28 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_29 ra_28 ra_29 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_30 ra_29 ra_30 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_31 ra_30 ra_31 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_32 ra_31 ra_32 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_33 ra_32 ra_33 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_34 ra_33 ra_34 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_35 ra_34 ra_35 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xra_36 ra_35 a vss sky130_fd_pr__res_high_po w=2.85 l=7.03

* copy of R2 under xpb, segment for segment
xrb_1 b_drain rb_1 vss sky130_fd_pr__res_high_po w=2.85 l=7.03
xrb_2 rb_1 rb_2 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_3 rb_2 rb_3 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_4 rb_3 rb_4 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_5 rb_4 rb_5 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_6 rb_5 rb_6 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_7 rb_6 rb_7 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_8 rb_7 rb_8 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_9 rb_8 rb_9 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_10 rb_9 rb_10 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_11 rb_10 rb_11 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_12 rb_11 rb_12 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_13 rb_12 rb_13 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_14 rb_13 rb_14 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_15 rb_14 rb_15 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_16 rb_15 rb_16 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_17 rb_16 rb_17 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_18 rb_17 rb_18 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_19 rb_18 rb_19 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_20 rb_19 rb_20 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_21 rb_20 rb_21 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_22 rb_21 rb_22 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_23 rb_22 rb_23 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_24 rb_23 rb_24 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_25 rb_24 rb_25 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_26 rb_25 rb_26 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_27 rb_26 rb_27 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_28 rb_27 rb_28 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_29 rb_28 rb_29 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_30 rb_29 rb_30 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_31 rb_30 rb_31 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_32 rb_31 rb_32 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_33 rb_32 rb_33 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_34 rb_33 rb_34 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_35 rb_34 rb_35 vss sky130_fd_pr__res_high_po w=2.85 l=22.3
xrb_36 rb_35 b vss sky130_fd_pr__res_high_po w=2.85 l=7.03
* end of the copies of R2

* amplifier reference
xpamp iref_amp pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2 uA, PTAT so the pair's gm stays flat

* trim reference, PTAT plus VGS/R
* xmz2 follows so that the gate voltage of xmz1 sits across xrz
* With standard-threshold devices the chain of xpzm, xmz2 and xrz does not fit
* under 1.8 V, zd rails, xmz2 becomes a switch and the current follows vdd.
xpz1 zd pg vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.5 uA sets the VGS of xmz1
xmz1 zd zg vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong inversion, VGS near 0.6 V falls with temperature
xmz2 zm zd zg vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower, low threshold so that zd clears xpz1 at 1.62 V
xrz zg vss vss sky130_fd_pr__res_high_po w=0.35 l=620 $ 0.6 MOhm gives 1 uA
xcz zd vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF makes zd the dominant pole of the follower loop, which rings without it
xpzm zm zm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VGS/R current in, low threshold leaves xmz2 its VDS
xpzo zs zm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.58 uA of VGS/R to the sum
xpz2 zs pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.56 uA PTAT to the sum

* sum mirror, 18 to 1
* The sum and output are units of one geometry, because a 4/2 sum device against
* the 0.84/10 output moved the ratio by 22% over temperature, and the step with
* it. Equal PTAT and VGS/R parts keep the unit current within 1% from -40 to
* 125 C at tt. Two thirds VGS/R followed the pair's gm more closely but left
* 1.04 mV of residual at slow_cold with 16 mV injected.
xmzs_1 zs zs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=10 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmzs_2 zs zs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=10 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmzs_3 zs zs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=10 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmzs_4 zs zs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=10 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmzs_5 zs zs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=10 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmzs_6 zs zs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=10 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmzs_7 zs zs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=10 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmzs_8 zs zs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=10 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmzs_9 zs zs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=10 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmzs_10 zs zs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=10 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmzs_11 zs zs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=10 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmzs_12 zs zs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=10 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmzs_13 zs zs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=10 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmzs_14 zs zs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=10 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmzs_15 zs zs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=10 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmzs_16 zs zs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=10 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmzs_17 zs zs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=10 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmzs_18 zs zs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=10 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmzo iref_trim zs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=10 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ about 66 nA for the eight reference units, so the ends clear 16 mV at every corner

* output mirror, low-voltage cascode
* Mirror and cascode devices are one 16/2 unit, in moderate inversion up to the
* 7.7 uA that the bank gives at 125 C, so VDSsat stays under 0.13 V. The bias
* device runs at half the current with a W/L twelve times smaller at equal
* current, n near 2.5 in the square law. That puts the mirror drains at 0.14 to
* 0.25 V, 75 to 130 mV over VDSsat from -40 to 125 C, and leaves the cascode
* at least 95 mV at a pin voltage of 0.35 V.
xpin nin pg vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ bank unit, 5 uA input
xpcb vb pg vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 2.5 uA for the cascode bias
xn5 vb vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode bias
xn3 nin vb nm vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ input cascode
xn4 nm nin vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ input
xn1a na nin vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output 1, matched to xn4
xn2a ibias1 vb na vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output 1 cascode
xn1b nb nin vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output 2, matched to xn4
xn2b ibias2 vb nb vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output 2 cascode

* wire estimates
cw_pg pg vss 40f
.ends bias
