# Crossings

Revision 6a6cfcd with uncommitted changes, the bandgap core from its extracted netlist and the other blocks from their schematics, as the configuration gives them, nominal devices (no mismatch samples), run on 2026-12-26 by `make crossings`, which runs `signoff sim runs/crossings.toml BENCH --corner CORNER --samples 0` for each pair below. The corners are in the configuration named. The result is signoff sim's exit status. The power-up also prints the row bias_typical, which the specification holds at the typical corner only, so at these corners it can read missed without a fault.

| Block | Bench | Corner | Result | Figures and rows |
|---|---|---|---|---|
| bgr_core | pair | slow_cold_high | met | pair slow_cold_high: offset_mv=0 |
| bgr_core | pair | slow_cold_passives_low | met | pair slow_cold_passives_low: offset_mv=-3.4106e-09 |
| bgr_core | pair | slow_hot | met | pair slow_hot: offset_mv=0 |
| bgr_core | pair | fast_hot_low | met | pair fast_hot_low: offset_mv=2.2737e-10 |
| bgr_core | pair | fast_hot_passives_high | met | pair fast_hot_passives_high: offset_mv=0 |
| bgr_core | pair | fast_cold | met | pair fast_cold: offset_mv=-2.2737e-10 |
| bgr_core | pair | fs_hot_low | met | pair fs_hot_low: offset_mv=4.5475e-10 |
| bgr_core | pair | sf_cold_low | met | pair sf_cold_low: offset_mv=-3.4106e-09 |
| error_amp | trim | slow_cold_high | met | trim slow_cold_high: vin_0_mv=21.236, vin_32_mv=-0.2195, vin_63_mv=-21.056, span_low_mv=21.455, span_high_mv=20.836, range_mv=20.836<br>row trim_range, met on the schematic: 20.8364 mV (at least 16) at slow_cold_high |
| error_amp | trim | slow_cold_passives_low | met | trim slow_cold_passives_low: vin_0_mv=20.826, vin_32_mv=-0.18797, vin_63_mv=-20.607, span_low_mv=21.014, span_high_mv=20.419, range_mv=20.419<br>row trim_range, met on the schematic: 20.4186 mV (at least 16) at slow_cold_passives_low |
| error_amp | trim | slow_hot | met | trim slow_hot: vin_0_mv=22.179, vin_32_mv=-0.32596, vin_63_mv=-22.663, span_low_mv=22.505, span_high_mv=22.337, range_mv=22.337<br>row trim_range, met on the schematic: 22.3374 mV (at least 16) at slow_hot |
| error_amp | trim | fast_hot_low | met | trim fast_hot_low: vin_0_mv=21.737, vin_32_mv=-0.35209, vin_63_mv=-22.117, span_low_mv=22.089, span_high_mv=21.765, range_mv=21.765<br>row trim_range, met on the schematic: 21.7647 mV (at least 16) at fast_hot_low |
| error_amp | trim | fast_hot_passives_high | met | trim fast_hot_passives_high: vin_0_mv=21.153, vin_32_mv=-0.30032, vin_63_mv=-21.305, span_low_mv=21.453, span_high_mv=21.004, range_mv=21.004<br>row trim_range, met on the schematic: 21.0042 mV (at least 16) at fast_hot_passives_high |
| error_amp | trim | fast_cold | met | trim fast_cold: vin_0_mv=20.893, vin_32_mv=-0.1567, vin_63_mv=-20.589, span_low_mv=21.049, span_high_mv=20.433, range_mv=20.433<br>row trim_range, met on the schematic: 20.4327 mV (at least 16) at fast_cold |
| error_amp | trim | fs_hot_low | met | trim fs_hot_low: vin_0_mv=26.572, vin_32_mv=-0.76431, vin_63_mv=-28.802, span_low_mv=27.337, span_high_mv=28.038, range_mv=27.337<br>row trim_range, met on the schematic: 27.3366 mV (at least 16) at fs_hot_low |
| error_amp | trim | sf_cold_low | met | trim sf_cold_low: vin_0_mv=19.238, vin_32_mv=-0.15832, vin_63_mv=-19.002, span_low_mv=19.397, span_high_mv=18.843, range_mv=18.843<br>row trim_range, met on the schematic: 18.8432 mV (at least 16) at sf_cold_low |
| startup | startup | slow_cold_high | met | startup slow_cold_high: start_us=12.014..32.951, lead_zero_us=24.431, lead_full_us=16.17<br>row startup, met: 32.9513 us (at most 100) at slow_cold_high; 2 values from 12.014 to 32.951<br>row startup_kick, met: 24.43081 us (at least 10) at slow_cold_high<br>row startup_push, met: 16.17044 us (at least 2) at slow_cold_high |
| startup | startup | slow_cold_passives_low | met | startup slow_cold_passives_low: start_us=9.0486..14.368, lead_zero_us=87.778, lead_full_us=5.0745<br>row startup, met: 14.36788 us (at most 100) at slow_cold_passives_low; 2 values from 9.0486 to 14.368<br>row startup_kick, met: 87.77799 us (at least 10) at slow_cold_passives_low<br>row startup_push, met: 5.074451 us (at least 2) at slow_cold_passives_low |
| startup | startup | slow_hot | met | startup slow_hot: start_us=11.832..21.283, lead_zero_us=40.595, lead_full_us=27.49<br>row startup, met: 21.28296 us (at most 100) at slow_hot; 2 values from 11.832 to 21.283<br>row startup_kick, met: 40.59469 us (at least 10) at slow_hot<br>row startup_push, met: 27.48981 us (at least 2) at slow_hot |
| startup | startup | fast_hot_low | met | startup fast_hot_low: start_us=9.6781..14.639, lead_zero_us=24.755, lead_full_us=12.68<br>row startup, met: 14.63943 us (at most 100) at fast_hot_low; 2 values from 9.6781 to 14.639<br>row startup_kick, met: 24.75514 us (at least 10) at fast_hot_low<br>row startup_push, met: 12.68038 us (at least 2) at fast_hot_low |
| startup | startup | fast_hot_passives_high | met | startup fast_hot_passives_high: start_us=14.215..19.047, lead_zero_us=40.164, lead_full_us=21.519<br>row startup, met: 19.0472 us (at most 100) at fast_hot_passives_high; 2 values from 14.215 to 19.047<br>row startup_kick, met: 40.16351 us (at least 10) at fast_hot_passives_high<br>row startup_push, met: 21.51876 us (at least 2) at fast_hot_passives_high |
| startup | startup | fast_cold | met | startup fast_cold: start_us=8.9511..24.683, lead_zero_us=13.538, lead_full_us=5.5206<br>row startup, met: 24.68252 us (at most 100) at fast_cold; 2 values from 8.9511 to 24.683<br>row startup_kick, met: 13.53803 us (at least 10) at fast_cold<br>row startup_push, met: 5.52063 us (at least 2) at fast_cold |
| startup | startup | fs_hot_low | met | startup fs_hot_low: start_us=8.8351..13.963, lead_zero_us=21.634, lead_full_us=10.792<br>row startup, met: 13.96328 us (at most 100) at fs_hot_low; 2 values from 8.8351 to 13.963<br>row startup_kick, met: 21.63397 us (at least 10) at fs_hot_low<br>row startup_push, met: 10.79194 us (at least 2) at fs_hot_low |
| startup | startup | sf_cold_low | met | startup sf_cold_low: start_us=10.433..13.142, lead_zero_us=34.268, lead_full_us=8.3492<br>row startup, met: 13.14186 us (at most 100) at sf_cold_low; 2 values from 10.433 to 13.142<br>row startup_kick, met: 34.26767 us (at least 10) at sf_cold_low<br>row startup_push, met: 8.349225 us (at least 2) at sf_cold_low |
| bias | followers | slow_cold_high | met | followers slow_cold_high: vref_op_v=1.2359, floor_overshoot_pct=8.5078e-12, floor_settle_ns=140.52, trim_overshoot_pct=0.0018606, trim_settle_ns=192<br>row floor_loop_overshoot, met on the schematic: 8.507831e-12 % (at most 10) at slow_cold_high<br>row trim_loop_overshoot, met on the schematic: 0.001860594 % (at most 10) at slow_cold_high |
| bias | followers | slow_cold_passives_low | met | followers slow_cold_passives_low: vref_op_v=1.2351, floor_overshoot_pct=0, floor_settle_ns=158.54, trim_overshoot_pct=0.0033841, trim_settle_ns=242<br>row floor_loop_overshoot, met on the schematic: 0 % (at most 10) at slow_cold_passives_low<br>row trim_loop_overshoot, met on the schematic: 0.003384113 % (at most 10) at slow_cold_passives_low |
| bias | followers | slow_hot | met | followers slow_hot: vref_op_v=1.2382, floor_overshoot_pct=4.9683e-12, floor_settle_ns=252, trim_overshoot_pct=0.00010704, trim_settle_ns=232<br>row floor_loop_overshoot, met on the schematic: 4.968267e-12 % (at most 10) at slow_hot<br>row trim_loop_overshoot, met on the schematic: 0.0001070411 % (at most 10) at slow_hot |
| bias | followers | fast_hot_low | met | followers fast_hot_low: vref_op_v=1.2399, floor_overshoot_pct=1.2897e-11, floor_settle_ns=152, trim_overshoot_pct=0.00042804, trim_settle_ns=152<br>row floor_loop_overshoot, met on the schematic: 1.289737e-11 % (at most 10) at fast_hot_low<br>row trim_loop_overshoot, met on the schematic: 0.0004280375 % (at most 10) at fast_hot_low |
| bias | followers | fast_hot_passives_high | met | followers fast_hot_passives_high: vref_op_v=1.2388, floor_overshoot_pct=1.0485e-11, floor_settle_ns=242, trim_overshoot_pct=0.00010797, trim_settle_ns=228.45<br>row floor_loop_overshoot, met on the schematic: 1.048455e-11 % (at most 10) at fast_hot_passives_high<br>row trim_loop_overshoot, met on the schematic: 0.0001079739 % (at most 10) at fast_hot_passives_high |
| bias | followers | fast_cold | met | followers fast_cold: vref_op_v=1.2343, floor_overshoot_pct=1.0878e-11, floor_settle_ns=92, trim_overshoot_pct=0.0032308, trim_settle_ns=122<br>row floor_loop_overshoot, met on the schematic: 1.08778e-11 % (at most 10) at fast_cold<br>row trim_loop_overshoot, met on the schematic: 0.003230794 % (at most 10) at fast_cold |
| bias | followers | fs_hot_low | met | followers fs_hot_low: vref_op_v=1.246, floor_overshoot_pct=0, floor_settle_ns=172, trim_overshoot_pct=0.001163, trim_settle_ns=152<br>row floor_loop_overshoot, met on the schematic: 0 % (at most 10) at fs_hot_low<br>row trim_loop_overshoot, met on the schematic: 0.001162972 % (at most 10) at fs_hot_low |
| bias | followers | sf_cold_low | met | followers sf_cold_low: vref_op_v=1.232, floor_overshoot_pct=6.0847e-12, floor_settle_ns=202, trim_overshoot_pct=0.0010609, trim_settle_ns=212<br>row floor_loop_overshoot, met on the schematic: 6.084729e-12 % (at most 10) at sf_cold_low<br>row trim_loop_overshoot, met on the schematic: 0.001060879 % (at most 10) at sf_cold_low |
| whole circuit with the comparator | powerup | slow_cold_high | a failed run or an unmet row | powerup slow_cold_high: idd_avg=4.8005e-05, ib1_avg=-3.5829e-06, ib2_avg=-3.5829e-06, idd_ua=48.005, ibias_ua=3.5829, vdd_valid=7.2727e-07, supply_ok_rise=5.6916e-06, reset_ns=4964.4, code=31, settle_us=67.294, vref_v=1.2294<br>row powerup_settle, met on the schematic: 67.29416 us (at most 100) at slow_cold_high<br>row supply_current, met on the schematic: 48.0055 uA (at most 100) at slow_cold_high<br>row bias_typical, missed on the schematic: 3.58292 uA (at least 4.75, at most 5.25) at slow_cold_high<br>row powerup_reset_held, met on the schematic: 4964.37 ns (at least 0) at slow_cold_high<br>row supply_current_corners, measured on the schematic: 48.0055 uA (no limit) at slow_cold_high<br>row bias_corners, measured on the schematic: 3.58292 uA (no limit) at slow_cold_high |
| whole circuit with the comparator | powerup | slow_cold_passives_low | a failed run or an unmet row | powerup slow_cold_passives_low: idd_avg=5.9196e-05, ib1_avg=-4.7043e-06, ib2_avg=-4.7043e-06, idd_ua=59.196, ibias_ua=4.7043, vdd_valid=8.8889e-07, supply_ok_rise=4.7247e-06, reset_ns=3835.8, code=31, settle_us=64.261, vref_v=1.2288<br>row powerup_settle, met on the schematic: 64.26105 us (at most 100) at slow_cold_passives_low<br>row supply_current, met on the schematic: 59.1961 uA (at most 100) at slow_cold_passives_low<br>row bias_typical, missed on the schematic: 4.7043 uA (at least 4.75, at most 5.25) at slow_cold_passives_low<br>row powerup_reset_held, met on the schematic: 3835.78 ns (at least 0) at slow_cold_passives_low<br>row supply_current_corners, measured on the schematic: 59.1961 uA (no limit) at slow_cold_passives_low<br>row bias_corners, measured on the schematic: 4.7043 uA (no limit) at slow_cold_passives_low |
| whole circuit with the comparator | powerup | slow_hot | a failed run or an unmet row | powerup slow_hot: idd_avg=6.2822e-05, ib1_avg=-5.5809e-06, ib2_avg=-5.5809e-06, idd_ua=62.822, ibias_ua=5.5809, vdd_valid=8.8889e-07, supply_ok_rise=3.6854e-06, reset_ns=2796.5, code=31, settle_us=66.12, vref_v=1.2312<br>row powerup_settle, met on the schematic: 66.12008 us (at most 100) at slow_hot<br>row supply_current, met on the schematic: 62.8217 uA (at most 100) at slow_hot<br>row bias_typical, missed on the schematic: 5.5809 uA (at least 4.75, at most 5.25) at slow_hot<br>row powerup_reset_held, met on the schematic: 2796.47 ns (at least 0) at slow_hot<br>row supply_current_corners, measured on the schematic: 62.8217 uA (no limit) at slow_hot<br>row bias_corners, measured on the schematic: 5.5809 uA (no limit) at slow_hot |
| whole circuit with the comparator | powerup | fast_hot_low | a failed run or an unmet row | powerup fast_hot_low: idd_avg=8.3169e-05, ib1_avg=-7.2203e-06, ib2_avg=-7.2203e-06, idd_ua=83.169, ibias_ua=7.2203, vdd_valid=8.8889e-07, supply_ok_rise=4.5916e-06, reset_ns=3702.7, code=31, settle_us=65.076, vref_v=1.2329<br>row powerup_settle, met on the schematic: 65.07639 us (at most 100) at fast_hot_low<br>row supply_current, met on the schematic: 83.1695 uA (at most 100) at fast_hot_low<br>row bias_typical, missed on the schematic: 7.22026 uA (at least 4.75, at most 5.25) at fast_hot_low<br>row powerup_reset_held, met on the schematic: 3702.7 ns (at least 0) at fast_hot_low<br>row supply_current_corners, measured on the schematic: 83.1695 uA (no limit) at fast_hot_low<br>row bias_corners, measured on the schematic: 7.22026 uA (no limit) at fast_hot_low |
| whole circuit with the comparator | powerup | fast_hot_passives_high | a failed run or an unmet row | powerup fast_hot_passives_high: idd_avg=6.3001e-05, ib1_avg=-5.595e-06, ib2_avg=-5.595e-06, idd_ua=63.001, ibias_ua=5.595, vdd_valid=8.8889e-07, supply_ok_rise=5.8346e-06, reset_ns=4945.8, code=31, settle_us=66.965, vref_v=1.2321<br>row powerup_settle, met on the schematic: 66.96502 us (at most 100) at fast_hot_passives_high<br>row supply_current, met on the schematic: 63.0006 uA (at most 100) at fast_hot_passives_high<br>row bias_typical, missed on the schematic: 5.59501 uA (at least 4.75, at most 5.25) at fast_hot_passives_high<br>row powerup_reset_held, met on the schematic: 4945.75 ns (at least 0) at fast_hot_passives_high<br>row supply_current_corners, measured on the schematic: 63.0006 uA (no limit) at fast_hot_passives_high<br>row bias_corners, measured on the schematic: 5.59501 uA (no limit) at fast_hot_passives_high |
| whole circuit with the comparator | powerup | fast_cold | a failed run or an unmet row | powerup fast_cold: idd_avg=6.2863e-05, ib1_avg=-4.7405e-06, ib2_avg=-4.7405e-06, idd_ua=62.863, ibias_ua=4.7405, vdd_valid=7.2727e-07, supply_ok_rise=4.4774e-06, reset_ns=3750.1, code=31, settle_us=65.531, vref_v=1.2279<br>row powerup_settle, met on the schematic: 65.53086 us (at most 100) at fast_cold<br>row supply_current, met on the schematic: 62.8633 uA (at most 100) at fast_cold<br>row bias_typical, missed on the schematic: 4.74053 uA (at least 4.75, at most 5.25) at fast_cold<br>row powerup_reset_held, met on the schematic: 3750.12 ns (at least 0) at fast_cold<br>row supply_current_corners, measured on the schematic: 62.8633 uA (no limit) at fast_cold<br>row bias_corners, measured on the schematic: 4.74053 uA (no limit) at fast_cold |
| whole circuit with the comparator | powerup | fs_hot_low | a failed run or an unmet row | powerup fs_hot_low: idd_avg=8.3942e-05, ib1_avg=-7.3597e-06, ib2_avg=-7.3597e-06, idd_ua=83.942, ibias_ua=7.3597, vdd_valid=8.8889e-07, supply_ok_rise=2.9987e-06, reset_ns=2109.8, code=31, settle_us=64.353, vref_v=1.2374<br>row powerup_settle, met on the schematic: 64.35306 us (at most 100) at fs_hot_low<br>row supply_current, met on the schematic: 83.942 uA (at most 100) at fs_hot_low<br>row bias_typical, missed on the schematic: 7.3597 uA (at least 4.75, at most 5.25) at fs_hot_low<br>row powerup_reset_held, met on the schematic: 2109.83 ns (at least 0) at fs_hot_low<br>row supply_current_corners, measured on the schematic: 83.942 uA (no limit) at fs_hot_low<br>row bias_corners, measured on the schematic: 7.3597 uA (no limit) at fs_hot_low |
| whole circuit with the comparator | powerup | sf_cold_low | a failed run or an unmet row | powerup sf_cold_low: idd_avg=4.424e-05, ib1_avg=-3.5472e-06, ib2_avg=-3.5472e-06, idd_ua=44.24, ibias_ua=3.5472, vdd_valid=8.8889e-07, supply_ok_rise=7.2484e-06, reset_ns=6359.5, code=31, settle_us=67.117, vref_v=1.2263<br>row powerup_settle, met on the schematic: 67.1172 us (at most 100) at sf_cold_low<br>row supply_current, met on the schematic: 44.2403 uA (at most 100) at sf_cold_low<br>row bias_typical, missed on the schematic: 3.5472 uA (at least 4.75, at most 5.25) at sf_cold_low<br>row powerup_reset_held, met on the schematic: 6359.46 ns (at least 0) at sf_cold_low<br>row supply_current_corners, measured on the schematic: 44.2403 uA (no limit) at sf_cold_low<br>row bias_corners, measured on the schematic: 3.5472 uA (no limit) at sf_cold_low |
