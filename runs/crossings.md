# Crossings

Revision b8caf5a with uncommitted changes, the bandgap core from its extracted netlist and the other blocks from their schematics, as the configuration gives them, nominal devices (no mismatch samples), run on 2026-12-26 by `make crossings`, which runs `signoff sim runs/crossings.toml BENCH --corner CORNER --samples 0` for each pair below. The corners are in the configuration named. The result is signoff sim's exit status. The power-up also prints the row bias_typical, which the specification holds at the typical corner only, so at these corners it can read missed without a fault.

| Block | Bench | Corner | Result | Figures and rows |
|---|---|---|---|---|
| bgr_core | pair | slow_cold_high | met | pair slow_cold_high: offset_mv=0 |
| bgr_core | pair | slow_cold_passives_low | met | pair slow_cold_passives_low: offset_mv=0 |
| bgr_core | pair | slow_hot | met | pair slow_hot: offset_mv=-2.2737e-10 |
| bgr_core | pair | fast_hot_low | met | pair fast_hot_low: offset_mv=-2.2737e-10 |
| bgr_core | pair | fast_hot_passives_high | met | pair fast_hot_passives_high: offset_mv=0 |
| bgr_core | pair | fast_cold | met | pair fast_cold: offset_mv=0 |
| bgr_core | pair | fs_hot_low | met | pair fs_hot_low: offset_mv=0 |
| error_amp | trim | slow_cold_high | met | trim slow_cold_high: vin_0_mv=24.672, vin_32_mv=-0.23594, vin_63_mv=-24.426, span_low_mv=24.908, span_high_mv=24.19, range_mv=24.19<br>row trim_range, met on the schematic: 24.1903 mV (at least 16) at slow_cold_high |
| error_amp | trim | slow_cold_passives_low | met | trim slow_cold_passives_low: vin_0_mv=24.155, vin_32_mv=-0.20586, vin_63_mv=-23.879, span_low_mv=24.36, span_high_mv=23.673, range_mv=23.673<br>row trim_range, met on the schematic: 23.6732 mV (at least 16) at slow_cold_passives_low |
| error_amp | trim | slow_hot | met | trim slow_hot: vin_0_mv=23.188, vin_32_mv=-0.32951, vin_63_mv=-23.697, span_low_mv=23.518, span_high_mv=23.368, range_mv=23.368<br>row trim_range, met on the schematic: 23.3676 mV (at least 16) at slow_hot |
| error_amp | trim | fast_hot_low | met | trim fast_hot_low: vin_0_mv=22.153, vin_32_mv=-0.35532, vin_63_mv=-22.541, span_low_mv=22.508, span_high_mv=22.185, range_mv=22.185<br>row trim_range, met on the schematic: 22.1852 mV (at least 16) at fast_hot_low |
| error_amp | trim | fast_hot_passives_high | met | trim fast_hot_passives_high: vin_0_mv=21.52, vin_32_mv=-0.30326, vin_63_mv=-21.674, span_low_mv=21.823, span_high_mv=21.37, range_mv=21.37<br>row trim_range, met on the schematic: 21.3703 mV (at least 16) at fast_hot_passives_high |
| error_amp | trim | fast_cold | met | trim fast_cold: vin_0_mv=23.539, vin_32_mv=-0.17117, vin_63_mv=-23.187, span_low_mv=23.71, span_high_mv=23.016, range_mv=23.016<br>row trim_range, met on the schematic: 23.0157 mV (at least 16) at fast_cold |
| error_amp | trim | fs_hot_low | met | trim fs_hot_low: vin_0_mv=27.485, vin_32_mv=-0.7785, vin_63_mv=-29.827, span_low_mv=28.263, span_high_mv=29.048, range_mv=28.263<br>row trim_range, met on the schematic: 28.2632 mV (at least 16) at fs_hot_low |
| startup | startup | slow_cold_high | met | startup slow_cold_high: start_us=11.737..33.088, lead_zero_us=24.698, lead_full_us=16.19<br>row startup, met: 33.0882 us (at most 100) at slow_cold_high; 2 values from 11.737 to 33.088<br>row startup_kick, met: 24.69842 us (at least 10) at slow_cold_high<br>row startup_push, met: 16.19047 us (at least 2) at slow_cold_high |
| startup | startup | slow_cold_passives_low | met | startup slow_cold_passives_low: start_us=8.7587..14.952, lead_zero_us=88.054, lead_full_us=5.2378<br>row startup, met: 14.95247 us (at most 100) at slow_cold_passives_low; 2 values from 8.7587 to 14.952<br>row startup_kick, met: 88.05364 us (at least 10) at slow_cold_passives_low<br>row startup_push, met: 5.237826 us (at least 2) at slow_cold_passives_low |
| startup | startup | slow_hot | met | startup slow_hot: start_us=11.879..21.907, lead_zero_us=40.541, lead_full_us=26.967<br>row startup, met: 21.90684 us (at most 100) at slow_hot; 2 values from 11.879 to 21.907<br>row startup_kick, met: 40.54075 us (at least 10) at slow_hot<br>row startup_push, met: 26.9671 us (at least 2) at slow_hot |
| startup | startup | fast_hot_low | met | startup fast_hot_low: start_us=9.82..14.797, lead_zero_us=24.602, lead_full_us=12.44<br>row startup, met: 14.79707 us (at most 100) at fast_hot_low; 2 values from 9.82 to 14.797<br>row startup_kick, met: 24.60174 us (at least 10) at fast_hot_low<br>row startup_push, met: 12.4395 us (at least 2) at fast_hot_low |
| startup | startup | fast_hot_passives_high | met | startup fast_hot_passives_high: start_us=14.299..19.34, lead_zero_us=40.057, lead_full_us=21.025<br>row startup, met: 19.33995 us (at most 100) at fast_hot_passives_high; 2 values from 14.299 to 19.34<br>row startup_kick, met: 40.05741 us (at least 10) at fast_hot_passives_high<br>row startup_push, met: 21.02512 us (at least 2) at fast_hot_passives_high |
| startup | startup | fast_cold | met | startup fast_cold: start_us=9.0419..24.887, lead_zero_us=13.44, lead_full_us=5.3362<br>row startup, met: 24.88703 us (at most 100) at fast_cold; 2 values from 9.0419 to 24.887<br>row startup_kick, met: 13.44022 us (at least 10) at fast_cold<br>row startup_push, met: 5.336196 us (at least 2) at fast_cold |
| startup | startup | fs_hot_low | met | startup fs_hot_low: start_us=9.0922..14.135, lead_zero_us=21.344, lead_full_us=10.421<br>row startup, met: 14.13522 us (at most 100) at fs_hot_low; 2 values from 9.0922 to 14.135<br>row startup_kick, met: 21.34383 us (at least 10) at fs_hot_low<br>row startup_push, met: 10.42127 us (at least 2) at fs_hot_low |
| bias | followers | slow_cold_high | met | followers slow_cold_high: vref_op_v=1.2365, floor_overshoot_pct=7.6345e-07, floor_settle_ns=140.18, trim_overshoot_pct=0.0040117, trim_settle_ns=192<br>row floor_loop_overshoot, met on the schematic: 7.634502e-07 % (at most 10) at slow_cold_high<br>row trim_loop_overshoot, met on the schematic: 0.004011676 % (at most 10) at slow_cold_high |
| bias | followers | slow_cold_passives_low | met | followers slow_cold_passives_low: vref_op_v=1.2357, floor_overshoot_pct=0, floor_settle_ns=152, trim_overshoot_pct=0.0066492, trim_settle_ns=242<br>row floor_loop_overshoot, met on the schematic: 0 % (at most 10) at slow_cold_passives_low<br>row trim_loop_overshoot, met on the schematic: 0.006649192 % (at most 10) at slow_cold_passives_low |
| bias | followers | slow_hot | met | followers slow_hot: vref_op_v=1.2384, floor_overshoot_pct=4.9683e-12, floor_settle_ns=252, trim_overshoot_pct=0.00022578, trim_settle_ns=232<br>row floor_loop_overshoot, met on the schematic: 4.968267e-12 % (at most 10) at slow_hot<br>row trim_loop_overshoot, met on the schematic: 0.0002257765 % (at most 10) at slow_hot |
| bias | followers | fast_hot_low | met | followers fast_hot_low: vref_op_v=1.24, floor_overshoot_pct=1.2897e-11, floor_settle_ns=152, trim_overshoot_pct=0.00069761, trim_settle_ns=149.63<br>row floor_loop_overshoot, met on the schematic: 1.289737e-11 % (at most 10) at fast_hot_low<br>row trim_loop_overshoot, met on the schematic: 0.0006976099 % (at most 10) at fast_hot_low |
| bias | followers | fast_hot_passives_high | met | followers fast_hot_passives_high: vref_op_v=1.2389, floor_overshoot_pct=1.0485e-11, floor_settle_ns=242, trim_overshoot_pct=0.00017938, trim_settle_ns=232<br>row floor_loop_overshoot, met on the schematic: 1.048455e-11 % (at most 10) at fast_hot_passives_high<br>row trim_loop_overshoot, met on the schematic: 0.000179384 % (at most 10) at fast_hot_passives_high |
| bias | followers | fast_cold | met | followers fast_cold: vref_op_v=1.2348, floor_overshoot_pct=1.0878e-11, floor_settle_ns=89.756, trim_overshoot_pct=0.0061437, trim_settle_ns=122<br>row floor_loop_overshoot, met on the schematic: 1.087778e-11 % (at most 10) at fast_cold<br>row trim_loop_overshoot, met on the schematic: 0.006143722 % (at most 10) at fast_cold |
| bias | followers | fs_hot_low | met | followers fs_hot_low: vref_op_v=1.2463, floor_overshoot_pct=0, floor_settle_ns=163.35, trim_overshoot_pct=0.0019916, trim_settle_ns=152<br>row floor_loop_overshoot, met on the schematic: 0 % (at most 10) at fs_hot_low<br>row trim_loop_overshoot, met on the schematic: 0.001991579 % (at most 10) at fs_hot_low |
| whole circuit with the comparator | powerup | slow_cold_high | a failed run or an unmet row | powerup slow_cold_high: idd_avg=4.8152e-05, ib1_avg=-3.5801e-06, ib2_avg=-3.5801e-06, idd_ua=48.152, ibias_ua=3.5801, vdd_valid=7.2727e-07, supply_ok_rise=5.5562e-06, reset_ns=4828.9, code=31, settle_us=67.534, vref_v=1.2291<br>row powerup_settle, met on the schematic: 67.53391 us (at most 100) at slow_cold_high<br>row supply_current, met on the schematic: 48.1516 uA (at most 100) at slow_cold_high<br>row bias_typical, missed on the schematic: 3.58008 uA (at least 4.75, at most 5.25) at slow_cold_high<br>row supply_current_corners, measured on the schematic: 48.1516 uA (no limit) at slow_cold_high<br>row bias_corners, measured on the schematic: 3.58008 uA (no limit) at slow_cold_high |
| whole circuit with the comparator | powerup | slow_cold_passives_low | a failed run or an unmet row | powerup slow_cold_passives_low: idd_avg=5.9385e-05, ib1_avg=-4.7012e-06, ib2_avg=-4.7012e-06, idd_ua=59.385, ibias_ua=4.7012, vdd_valid=8.8889e-07, supply_ok_rise=4.6636e-06, reset_ns=3774.7, code=31, settle_us=65.406, vref_v=1.2285<br>row powerup_settle, met on the schematic: 65.40642 us (at most 100) at slow_cold_passives_low<br>row supply_current, met on the schematic: 59.3854 uA (at most 100) at slow_cold_passives_low<br>row bias_typical, missed on the schematic: 4.70122 uA (at least 4.75, at most 5.25) at slow_cold_passives_low<br>row supply_current_corners, measured on the schematic: 59.3854 uA (no limit) at slow_cold_passives_low<br>row bias_corners, measured on the schematic: 4.70122 uA (no limit) at slow_cold_passives_low |
| whole circuit with the comparator | powerup | slow_hot | a failed run or an unmet row | powerup slow_hot: idd_avg=6.2866e-05, ib1_avg=-5.5801e-06, ib2_avg=-5.5801e-06, idd_ua=62.866, ibias_ua=5.5801, vdd_valid=8.8889e-07, supply_ok_rise=2.8533e-06, reset_ns=1964.4, code=31, settle_us=67.268, vref_v=1.2311<br>row powerup_settle, met on the schematic: 67.26785 us (at most 100) at slow_hot<br>row supply_current, met on the schematic: 62.8657 uA (at most 100) at slow_hot<br>row bias_typical, missed on the schematic: 5.58008 uA (at least 4.75, at most 5.25) at slow_hot<br>row supply_current_corners, measured on the schematic: 62.8657 uA (no limit) at slow_hot<br>row bias_corners, measured on the schematic: 5.58008 uA (no limit) at slow_hot |
| whole circuit with the comparator | powerup | fast_hot_low | a failed run or an unmet row | powerup fast_hot_low: idd_avg=8.3196e-05, ib1_avg=-7.22e-06, ib2_avg=-7.22e-06, idd_ua=83.196, ibias_ua=7.22, vdd_valid=8.8889e-07, supply_ok_rise=5.1525e-07, reset_ns=-373.64, code=31, settle_us=65.12, vref_v=1.2329<br>row powerup_settle, met on the schematic: 65.12048 us (at most 100) at fast_hot_low<br>row supply_current, met on the schematic: 83.1962 uA (at most 100) at fast_hot_low<br>row bias_typical, missed on the schematic: 7.22 uA (at least 4.75, at most 5.25) at fast_hot_low<br>row supply_current_corners, measured on the schematic: 83.1962 uA (no limit) at fast_hot_low<br>row bias_corners, measured on the schematic: 7.22 uA (no limit) at fast_hot_low |
| whole circuit with the comparator | powerup | fast_hot_passives_high | a failed run or an unmet row | powerup fast_hot_passives_high: idd_avg=6.3019e-05, ib1_avg=-5.5948e-06, ib2_avg=-5.5948e-06, idd_ua=63.019, ibias_ua=5.5948, vdd_valid=8.8889e-07, supply_ok_rise=5.1636e-07, reset_ns=-372.53, code=31, settle_us=67.026, vref_v=1.232<br>row powerup_settle, met on the schematic: 67.02568 us (at most 100) at fast_hot_passives_high<br>row supply_current, met on the schematic: 63.0192 uA (at most 100) at fast_hot_passives_high<br>row bias_typical, missed on the schematic: 5.59482 uA (at least 4.75, at most 5.25) at fast_hot_passives_high<br>row supply_current_corners, measured on the schematic: 63.0192 uA (no limit) at fast_hot_passives_high<br>row bias_corners, measured on the schematic: 5.59482 uA (no limit) at fast_hot_passives_high |
| whole circuit with the comparator | powerup | fast_cold | a failed run or an unmet row | powerup fast_cold: idd_avg=6.3012e-05, ib1_avg=-4.7377e-06, ib2_avg=-4.7377e-06, idd_ua=63.012, ibias_ua=4.7377, vdd_valid=7.2727e-07, supply_ok_rise=4.4104e-06, reset_ns=3683.1, code=31, settle_us=65.624, vref_v=1.2276<br>row powerup_settle, met on the schematic: 65.62431 us (at most 100) at fast_cold<br>row supply_current, met on the schematic: 63.0123 uA (at most 100) at fast_cold<br>row bias_typical, missed on the schematic: 4.73773 uA (at least 4.75, at most 5.25) at fast_cold<br>row supply_current_corners, measured on the schematic: 63.0123 uA (no limit) at fast_cold<br>row bias_corners, measured on the schematic: 4.73773 uA (no limit) at fast_cold |
| whole circuit with the comparator | powerup | fs_hot_low | a failed run or an unmet row | powerup fs_hot_low: idd_avg=8.4012e-05, ib1_avg=-7.3598e-06, ib2_avg=-7.3598e-06, idd_ua=84.011, ibias_ua=7.3598, vdd_valid=8.8889e-07, supply_ok_rise=2.9698e-06, reset_ns=2080.9, code=31, settle_us=64.333, vref_v=1.2374<br>row powerup_settle, met on the schematic: 64.33327 us (at most 100) at fs_hot_low<br>row supply_current, met on the schematic: 84.0115 uA (at most 100) at fs_hot_low<br>row bias_typical, missed on the schematic: 7.35976 uA (at least 4.75, at most 5.25) at fs_hot_low<br>row supply_current_corners, measured on the schematic: 84.0115 uA (no limit) at fs_hot_low<br>row bias_corners, measured on the schematic: 7.35976 uA (no limit) at fs_hot_low |
