# Crossings

Revision 37ced75, the bandgap core from its extracted netlist and the other blocks from their schematics, as the configuration gives them, nominal devices (no mismatch samples), run on 2026-12-25 by `make crossings`, which runs `signoff sim runs/crossings.toml BENCH --corner CORNER --samples 0` for each pair below. The corners are in the configuration named. The result is signoff sim's exit status. The power-up also prints the row bias_typical, which the specification holds at the typical corner only, so at these corners it can read missed without a fault.

| Block | Bench | Corner | Result | Figures and rows |
|---|---|---|---|---|
| bgr_core | pair | slow_cold_high | met | pair slow_cold_high: offset_mv=-1.1369e-10 |
| bgr_core | pair | slow_cold_passives_low | met | pair slow_cold_passives_low: offset_mv=-2.2737e-10 |
| bgr_core | pair | slow_hot | met | pair slow_hot: offset_mv=0 |
| bgr_core | pair | fast_hot_low | met | pair fast_hot_low: offset_mv=0 |
| bgr_core | pair | fast_hot_passives_high | met | pair fast_hot_passives_high: offset_mv=0 |
| bgr_core | pair | fast_cold | met | pair fast_cold: offset_mv=0 |
| bgr_core | pair | fs_hot_low | met | pair fs_hot_low: offset_mv=0 |
| error_amp | trim | slow_cold_high | met | trim slow_cold_high: vin_0_mv=22.513, vin_32_mv=-0.22548, vin_63_mv=-22.309, span_low_mv=22.739, span_high_mv=22.083, range_mv=22.083<br>row trim_range, met on the schematic: 22.0834 mV (at least 16) at slow_cold_high |
| error_amp | trim | slow_cold_passives_low | met | trim slow_cold_passives_low: vin_0_mv=21.379, vin_32_mv=-0.19088, vin_63_mv=-21.151, span_low_mv=21.57, span_high_mv=20.96, range_mv=20.96<br>row trim_range, met on the schematic: 20.96 mV (at least 16) at slow_cold_passives_low |
| error_amp | trim | slow_hot | met | trim slow_hot: vin_0_mv=19.548, vin_32_mv=-0.31699, vin_63_mv=-19.978, span_low_mv=19.865, span_high_mv=19.661, range_mv=19.661<br>row trim_range, met on the schematic: 19.6612 mV (at least 16) at slow_hot |
| error_amp | trim | fast_hot_low | met | trim fast_hot_low: vin_0_mv=22.157, vin_32_mv=-0.35535, vin_63_mv=-22.545, span_low_mv=22.513, span_high_mv=22.19, range_mv=22.19<br>row trim_range, met on the schematic: 22.1897 mV (at least 16) at fast_hot_low |
| error_amp | trim | fast_hot_passives_high | met | trim fast_hot_passives_high: vin_0_mv=21.857, vin_32_mv=-0.30597, vin_63_mv=-22.012, span_low_mv=22.163, span_high_mv=21.706, range_mv=21.706<br>row trim_range, met on the schematic: 21.7062 mV (at least 16) at fast_hot_passives_high |
| error_amp | trim | fast_cold | met | trim fast_cold: vin_0_mv=26.221, vin_32_mv=-0.18645, vin_63_mv=-25.818, span_low_mv=26.407, span_high_mv=25.632, range_mv=25.632<br>row trim_range, met on the schematic: 25.6317 mV (at least 16) at fast_cold |
| error_amp | trim | fs_hot_low | met | trim fs_hot_low: vin_0_mv=23.74, vin_32_mv=-0.7206, vin_63_mv=-25.649, span_low_mv=24.46, span_high_mv=24.929, range_mv=24.46<br>row trim_range, met on the schematic: 24.4605 mV (at least 16) at fs_hot_low |
| startup | startup | slow_cold_high | met | startup slow_cold_high: start_us=11.731..32.839, lead_zero_us=24.721, lead_full_us=16.343<br>row startup, met: 32.83913 us (at most 100) at slow_cold_high; 2 values from 11.731 to 32.839<br>row startup_kick, met: 24.72118 us (at least 10) at slow_cold_high<br>row startup_push, met: 16.34265 us (at least 2) at slow_cold_high |
| startup | startup | slow_cold_passives_low | met | startup slow_cold_passives_low: start_us=8.7581..14.362, lead_zero_us=88.083, lead_full_us=5.3182<br>row startup, met: 14.36202 us (at most 100) at slow_cold_passives_low; 2 values from 8.7581 to 14.362<br>row startup_kick, met: 88.08277 us (at least 10) at slow_cold_passives_low<br>row startup_push, met: 5.318235 us (at least 2) at slow_cold_passives_low |
| startup | startup | slow_hot | met | startup slow_hot: start_us=11.892..19.981, lead_zero_us=40.546, lead_full_us=28.648<br>row startup, met: 19.98144 us (at most 100) at slow_hot; 2 values from 11.892 to 19.981<br>row startup_kick, met: 40.54615 us (at least 10) at slow_hot<br>row startup_push, met: 28.64846 us (at least 2) at slow_hot |
| startup | startup | fast_hot_low | met | startup fast_hot_low: start_us=9.8169..14.801, lead_zero_us=24.61, lead_full_us=12.524<br>row startup, met: 14.80137 us (at most 100) at fast_hot_low; 2 values from 9.8169 to 14.801<br>row startup_kick, met: 24.61012 us (at least 10) at fast_hot_low<br>row startup_push, met: 12.52396 us (at least 2) at fast_hot_low |
| startup | startup | fast_hot_passives_high | met | startup fast_hot_passives_high: start_us=14.289..19.391, lead_zero_us=40.075, lead_full_us=21.189<br>row startup, met: 19.39055 us (at most 100) at fast_hot_passives_high; 2 values from 14.289 to 19.391<br>row startup_kick, met: 40.07496 us (at least 10) at fast_hot_passives_high<br>row startup_push, met: 21.18863 us (at least 2) at fast_hot_passives_high |
| startup | startup | fast_cold | met | startup fast_cold: start_us=9.0332..25.351, lead_zero_us=13.457, lead_full_us=5.4104<br>row startup, met: 25.3513 us (at most 100) at fast_cold; 2 values from 9.0332 to 25.351<br>row startup_kick, met: 13.45661 us (at least 10) at fast_cold<br>row startup_push, met: 5.410352 us (at least 2) at fast_cold |
| startup | startup | fs_hot_low | met | startup fs_hot_low: start_us=9.0915..13.841, lead_zero_us=21.368, lead_full_us=11.056<br>row startup, met: 13.84062 us (at most 100) at fs_hot_low; 2 values from 9.0915 to 13.841<br>row startup_kick, met: 21.36822 us (at least 10) at fs_hot_low<br>row startup_push, met: 11.05601 us (at least 2) at fs_hot_low |
| bias | followers | slow_cold_high | met | followers slow_cold_high: vref_op_v=1.2361, floor_overshoot_pct=0, floor_settle_ns=142, trim_overshoot_pct=0.0017783, trim_settle_ns=192<br>row floor_loop_overshoot, met on the schematic: 0 % (at most 10) at slow_cold_high<br>row trim_loop_overshoot, met on the schematic: 0.001778299 % (at most 10) at slow_cold_high |
| bias | followers | slow_cold_passives_low | met | followers slow_cold_passives_low: vref_op_v=1.2352, floor_overshoot_pct=0, floor_settle_ns=152, trim_overshoot_pct=0.0027988, trim_settle_ns=242<br>row floor_loop_overshoot, met on the schematic: 0 % (at most 10) at slow_cold_passives_low<br>row trim_loop_overshoot, met on the schematic: 0.002798766 % (at most 10) at slow_cold_passives_low |
| bias | followers | slow_hot | met | followers slow_hot: vref_op_v=1.2377, floor_overshoot_pct=4.4751e-07, floor_settle_ns=252, trim_overshoot_pct=1.9624e-05, trim_settle_ns=232<br>row floor_loop_overshoot, met on the schematic: 4.475067e-07 % (at most 10) at slow_hot<br>row trim_loop_overshoot, met on the schematic: 1.962426e-05 % (at most 10) at slow_hot |
| bias | followers | fast_hot_low | met | followers fast_hot_low: vref_op_v=1.24, floor_overshoot_pct=1.2897e-11, floor_settle_ns=152, trim_overshoot_pct=0.00038446, trim_settle_ns=152<br>row floor_loop_overshoot, met on the schematic: 1.289737e-11 % (at most 10) at fast_hot_low<br>row trim_loop_overshoot, met on the schematic: 0.0003844638 % (at most 10) at fast_hot_low |
| bias | followers | fast_hot_passives_high | met | followers fast_hot_passives_high: vref_op_v=1.2389, floor_overshoot_pct=1.0485e-11, floor_settle_ns=242, trim_overshoot_pct=0.00011395, trim_settle_ns=230.06<br>row floor_loop_overshoot, met on the schematic: 1.048455e-11 % (at most 10) at fast_hot_passives_high<br>row trim_loop_overshoot, met on the schematic: 0.0001139476 % (at most 10) at fast_hot_passives_high |
| bias | followers | fast_cold | met | followers fast_cold: vref_op_v=1.2353, floor_overshoot_pct=1.0878e-11, floor_settle_ns=92, trim_overshoot_pct=0.0049131, trim_settle_ns=122<br>row floor_loop_overshoot, met on the schematic: 1.08778e-11 % (at most 10) at fast_cold<br>row trim_loop_overshoot, met on the schematic: 0.004913102 % (at most 10) at fast_cold |
| bias | followers | fs_hot_low | met | followers fs_hot_low: vref_op_v=1.2451, floor_overshoot_pct=0, floor_settle_ns=171.35, trim_overshoot_pct=0.00048233, trim_settle_ns=152<br>row floor_loop_overshoot, met on the schematic: 0 % (at most 10) at fs_hot_low<br>row trim_loop_overshoot, met on the schematic: 0.0004823327 % (at most 10) at fs_hot_low |
| whole circuit with the comparator | powerup | slow_cold_high | a failed run or an unmet row | powerup slow_cold_high: idd_avg=4.8117e-05, ib1_avg=-3.5819e-06, ib2_avg=-3.5819e-06, idd_ua=48.117, ibias_ua=3.5819, vdd_valid=7.2727e-07, supply_ok_rise=5.557e-06, reset_ns=4829.7, code=31, settle_us=67.386, vref_v=1.2293<br>row powerup_settle, met on the schematic: 67.38649 us (at most 100) at slow_cold_high<br>row supply_current, met on the schematic: 48.1174 uA (at most 100) at slow_cold_high<br>row bias_typical, missed on the schematic: 3.58187 uA (at least 4.75, at most 5.25) at slow_cold_high |
| whole circuit with the comparator | powerup | slow_cold_passives_low | a failed run or an unmet row | powerup slow_cold_passives_low: idd_avg=5.9354e-05, ib1_avg=-4.7038e-06, ib2_avg=-4.7038e-06, idd_ua=59.354, ibias_ua=4.7038, vdd_valid=8.8889e-07, supply_ok_rise=4.6639e-06, reset_ns=3775, code=31, settle_us=65.287, vref_v=1.2287<br>row powerup_settle, met on the schematic: 65.2873 us (at most 100) at slow_cold_passives_low<br>row supply_current, met on the schematic: 59.354 uA (at most 100) at slow_cold_passives_low<br>row bias_typical, missed on the schematic: 4.70379 uA (at least 4.75, at most 5.25) at slow_cold_passives_low |
| whole circuit with the comparator | powerup | slow_hot | a failed run or an unmet row | powerup slow_hot: idd_avg=6.3016e-05, ib1_avg=-5.583e-06, ib2_avg=-5.583e-06, idd_ua=63.016, ibias_ua=5.583, vdd_valid=8.8889e-07, supply_ok_rise=2.8557e-06, reset_ns=1966.9, code=31, settle_us=66.722, vref_v=1.2315<br>row powerup_settle, met on the schematic: 66.72229 us (at most 100) at slow_hot<br>row supply_current, met on the schematic: 63.0159 uA (at most 100) at slow_hot<br>row bias_typical, missed on the schematic: 5.58299 uA (at least 4.75, at most 5.25) at slow_hot |
| whole circuit with the comparator | powerup | fast_hot_low | a failed run or an unmet row | powerup fast_hot_low: idd_avg=8.3407e-05, ib1_avg=-7.22e-06, ib2_avg=-7.22e-06, idd_ua=83.407, ibias_ua=7.22, vdd_valid=8.8889e-07, supply_ok_rise=5.1523e-07, reset_ns=-373.65, code=31, settle_us=65.113, vref_v=1.2329<br>row powerup_settle, met on the schematic: 65.11339 us (at most 100) at fast_hot_low<br>row supply_current, met on the schematic: 83.4071 uA (at most 100) at fast_hot_low<br>row bias_typical, missed on the schematic: 7.22003 uA (at least 4.75, at most 5.25) at fast_hot_low |
| whole circuit with the comparator | powerup | fast_hot_passives_high | a failed run or an unmet row | powerup fast_hot_passives_high: idd_avg=6.3177e-05, ib1_avg=-5.5947e-06, ib2_avg=-5.5947e-06, idd_ua=63.176, ibias_ua=5.5947, vdd_valid=8.8889e-07, supply_ok_rise=5.1635e-07, reset_ns=-372.54, code=31, settle_us=67.047, vref_v=1.232<br>row powerup_settle, met on the schematic: 67.04708 us (at most 100) at fast_hot_passives_high<br>row supply_current, met on the schematic: 63.1765 uA (at most 100) at fast_hot_passives_high<br>row bias_typical, missed on the schematic: 5.59469 uA (at least 4.75, at most 5.25) at fast_hot_passives_high |
| whole circuit with the comparator | powerup | fast_cold | a failed run or an unmet row | powerup fast_cold: idd_avg=6.2985e-05, ib1_avg=-4.7351e-06, ib2_avg=-4.7351e-06, idd_ua=62.985, ibias_ua=4.7351, vdd_valid=7.2727e-07, supply_ok_rise=4.4107e-06, reset_ns=3683.5, code=31, settle_us=65.695, vref_v=1.2274<br>row powerup_settle, met on the schematic: 65.69494 us (at most 100) at fast_cold<br>row supply_current, met on the schematic: 62.9853 uA (at most 100) at fast_cold<br>row bias_typical, missed on the schematic: 4.73513 uA (at least 4.75, at most 5.25) at fast_cold |
| whole circuit with the comparator | powerup | fs_hot_low | a failed run or an unmet row | powerup fs_hot_low: idd_avg=8.417e-05, ib1_avg=-7.3595e-06, ib2_avg=-7.3595e-06, idd_ua=84.17, ibias_ua=7.3595, vdd_valid=8.8889e-07, supply_ok_rise=2.9716e-06, reset_ns=2082.7, code=31, settle_us=64.375, vref_v=1.2374<br>row powerup_settle, met on the schematic: 64.37535 us (at most 100) at fs_hot_low<br>row supply_current, met on the schematic: 84.1702 uA (at most 100) at fs_hot_low<br>row bias_typical, missed on the schematic: 7.35955 uA (at least 4.75, at most 5.25) at fs_hot_low |
