# Crossings

Revision 0ba8a6b with uncommitted changes, the bandgap core from its extracted netlist and the other blocks from their schematics, as the configuration gives them, nominal devices (no mismatch samples), run on 2026-12-26 by `make crossings`, which runs `signoff sim runs/crossings.toml BENCH --corner CORNER --samples 0` for each pair below. The corners are in the configuration named. The result is signoff sim's exit status. The power-up also prints the row bias_typical, which the specification holds at the typical corner only, so at these corners it can read missed without a fault.

| Block | Bench | Corner | Result | Figures and rows |
|---|---|---|---|---|
| bgr_core | pair | slow_cold_high | met | pair slow_cold_high: offset_mv=0 |
| bgr_core | pair | slow_cold_passives_low | met | pair slow_cold_passives_low: offset_mv=0 |
| bgr_core | pair | slow_hot | met | pair slow_hot: offset_mv=-2.2737e-10 |
| bgr_core | pair | fast_hot_low | met | pair fast_hot_low: offset_mv=0 |
| bgr_core | pair | fast_hot_passives_high | met | pair fast_hot_passives_high: offset_mv=0 |
| bgr_core | pair | fast_cold | met | pair fast_cold: offset_mv=0 |
| bgr_core | pair | fs_hot_low | met | pair fs_hot_low: offset_mv=0 |
| error_amp | trim | slow_cold_high | met | trim slow_cold_high: vin_0_mv=21.236, vin_32_mv=-0.2195, vin_63_mv=-21.056, span_low_mv=21.455, span_high_mv=20.836, range_mv=20.836<br>row trim_range, met on the schematic: 20.8364 mV (at least 16) at slow_cold_high |
| error_amp | trim | slow_cold_passives_low | met | trim slow_cold_passives_low: vin_0_mv=20.826, vin_32_mv=-0.18797, vin_63_mv=-20.607, span_low_mv=21.014, span_high_mv=20.419, range_mv=20.419<br>row trim_range, met on the schematic: 20.4186 mV (at least 16) at slow_cold_passives_low |
| error_amp | trim | slow_hot | met | trim slow_hot: vin_0_mv=22.179, vin_32_mv=-0.32596, vin_63_mv=-22.663, span_low_mv=22.505, span_high_mv=22.337, range_mv=22.337<br>row trim_range, met on the schematic: 22.3374 mV (at least 16) at slow_hot |
| error_amp | trim | fast_hot_low | met | trim fast_hot_low: vin_0_mv=21.737, vin_32_mv=-0.35209, vin_63_mv=-22.117, span_low_mv=22.089, span_high_mv=21.765, range_mv=21.765<br>row trim_range, met on the schematic: 21.7647 mV (at least 16) at fast_hot_low |
| error_amp | trim | fast_hot_passives_high | met | trim fast_hot_passives_high: vin_0_mv=21.153, vin_32_mv=-0.30032, vin_63_mv=-21.305, span_low_mv=21.453, span_high_mv=21.004, range_mv=21.004<br>row trim_range, met on the schematic: 21.0042 mV (at least 16) at fast_hot_passives_high |
| error_amp | trim | fast_cold | met | trim fast_cold: vin_0_mv=20.893, vin_32_mv=-0.1567, vin_63_mv=-20.589, span_low_mv=21.049, span_high_mv=20.433, range_mv=20.433<br>row trim_range, met on the schematic: 20.4327 mV (at least 16) at fast_cold |
| error_amp | trim | fs_hot_low | met | trim fs_hot_low: vin_0_mv=26.572, vin_32_mv=-0.76431, vin_63_mv=-28.802, span_low_mv=27.337, span_high_mv=28.038, range_mv=27.337<br>row trim_range, met on the schematic: 27.3366 mV (at least 16) at fs_hot_low |
| startup | startup | slow_cold_high | met | startup slow_cold_high: start_us=12.014..32.921, lead_zero_us=24.427, lead_full_us=16.204<br>row startup, met: 32.92094 us (at most 100) at slow_cold_high; 2 values from 12.014 to 32.921<br>row startup_kick, met: 24.42728 us (at least 10) at slow_cold_high<br>row startup_push, met: 16.20352 us (at least 2) at slow_cold_high |
| startup | startup | slow_cold_passives_low | met | startup slow_cold_passives_low: start_us=9.0487..14.361, lead_zero_us=87.779, lead_full_us=5.0811<br>row startup, met: 14.36066 us (at most 100) at slow_cold_passives_low; 2 values from 9.0487 to 14.361<br>row startup_kick, met: 87.77851 us (at least 10) at slow_cold_passives_low<br>row startup_push, met: 5.081055 us (at least 2) at slow_cold_passives_low |
| startup | startup | slow_hot | met | startup slow_hot: start_us=11.833..21.101, lead_zero_us=40.595, lead_full_us=27.666<br>row startup, met: 21.10119 us (at most 100) at slow_hot; 2 values from 11.833 to 21.101<br>row startup_kick, met: 40.59529 us (at least 10) at slow_hot<br>row startup_push, met: 27.66559 us (at least 2) at slow_hot |
| startup | startup | fast_hot_low | met | startup fast_hot_low: start_us=9.6783..14.602, lead_zero_us=24.756, lead_full_us=12.718<br>row startup, met: 14.60189 us (at most 100) at fast_hot_low; 2 values from 9.6783 to 14.602<br>row startup_kick, met: 24.75619 us (at least 10) at fast_hot_low<br>row startup_push, met: 12.71821 us (at least 2) at fast_hot_low |
| startup | startup | fast_hot_passives_high | met | startup fast_hot_passives_high: start_us=14.214..18.993, lead_zero_us=40.167, lead_full_us=21.574<br>row startup, met: 18.99323 us (at most 100) at fast_hot_passives_high; 2 values from 14.214 to 18.993<br>row startup_kick, met: 40.16693 us (at least 10) at fast_hot_passives_high<br>row startup_push, met: 21.57371 us (at least 2) at fast_hot_passives_high |
| startup | startup | fast_cold | met | startup fast_cold: start_us=8.9508..24.67, lead_zero_us=13.535, lead_full_us=5.5323<br>row startup, met: 24.67018 us (at most 100) at fast_cold; 2 values from 8.9508 to 24.67<br>row startup_kick, met: 13.53485 us (at least 10) at fast_cold<br>row startup_push, met: 5.532314 us (at least 2) at fast_cold |
| startup | startup | fs_hot_low | met | startup fs_hot_low: start_us=8.8353..13.95, lead_zero_us=21.635, lead_full_us=10.806<br>row startup, met: 13.95 us (at most 100) at fs_hot_low; 2 values from 8.8353 to 13.95<br>row startup_kick, met: 21.6352 us (at least 10) at fs_hot_low<br>row startup_push, met: 10.80584 us (at least 2) at fs_hot_low |
| bias | followers | slow_cold_high | met | followers slow_cold_high: vref_op_v=1.2359, floor_overshoot_pct=0, floor_settle_ns=142, trim_overshoot_pct=0.0018612, trim_settle_ns=192<br>row floor_loop_overshoot, met on the schematic: 0 % (at most 10) at slow_cold_high<br>row trim_loop_overshoot, met on the schematic: 0.001861218 % (at most 10) at slow_cold_high |
| bias | followers | slow_cold_passives_low | met | followers slow_cold_passives_low: vref_op_v=1.2351, floor_overshoot_pct=0, floor_settle_ns=152, trim_overshoot_pct=0.0033841, trim_settle_ns=242<br>row floor_loop_overshoot, met on the schematic: 0 % (at most 10) at slow_cold_passives_low<br>row trim_loop_overshoot, met on the schematic: 0.003384113 % (at most 10) at slow_cold_passives_low |
| bias | followers | slow_hot | met | followers slow_hot: vref_op_v=1.2382, floor_overshoot_pct=4.4751e-07, floor_settle_ns=252, trim_overshoot_pct=0.00010704, trim_settle_ns=232<br>row floor_loop_overshoot, met on the schematic: 4.475067e-07 % (at most 10) at slow_hot<br>row trim_loop_overshoot, met on the schematic: 0.0001070411 % (at most 10) at slow_hot |
| bias | followers | fast_hot_low | met | followers fast_hot_low: vref_op_v=1.2399, floor_overshoot_pct=1.2897e-11, floor_settle_ns=152, trim_overshoot_pct=0.00042746, trim_settle_ns=148.81<br>row floor_loop_overshoot, met on the schematic: 1.289737e-11 % (at most 10) at fast_hot_low<br>row trim_loop_overshoot, met on the schematic: 0.0004274551 % (at most 10) at fast_hot_low |
| bias | followers | fast_hot_passives_high | met | followers fast_hot_passives_high: vref_op_v=1.2388, floor_overshoot_pct=1.0485e-11, floor_settle_ns=242, trim_overshoot_pct=0.00010819, trim_settle_ns=232<br>row floor_loop_overshoot, met on the schematic: 1.048455e-11 % (at most 10) at fast_hot_passives_high<br>row trim_loop_overshoot, met on the schematic: 0.0001081897 % (at most 10) at fast_hot_passives_high |
| bias | followers | fast_cold | met | followers fast_cold: vref_op_v=1.2343, floor_overshoot_pct=1.0878e-11, floor_settle_ns=92, trim_overshoot_pct=0.0032315, trim_settle_ns=122<br>row floor_loop_overshoot, met on the schematic: 1.087778e-11 % (at most 10) at fast_cold<br>row trim_loop_overshoot, met on the schematic: 0.003231482 % (at most 10) at fast_cold |
| bias | followers | fs_hot_low | met | followers fs_hot_low: vref_op_v=1.246, floor_overshoot_pct=0, floor_settle_ns=168.53, trim_overshoot_pct=0.001163, trim_settle_ns=152<br>row floor_loop_overshoot, met on the schematic: 0 % (at most 10) at fs_hot_low<br>row trim_loop_overshoot, met on the schematic: 0.00116305 % (at most 10) at fs_hot_low |
| whole circuit with the comparator | powerup | slow_cold_high | a failed run or an unmet row | powerup slow_cold_high: idd_avg=4.8005e-05, ib1_avg=-3.5829e-06, ib2_avg=-3.5829e-06, idd_ua=48.005, ibias_ua=3.5829, vdd_valid=7.2727e-07, supply_ok_rise=5.6917e-06, reset_ns=4964.4, code=31, settle_us=67.293, vref_v=1.2294<br>row powerup_settle, met on the schematic: 67.29297 us (at most 100) at slow_cold_high<br>row supply_current, met on the schematic: 48.0055 uA (at most 100) at slow_cold_high<br>row bias_typical, missed on the schematic: 3.58292 uA (at least 4.75, at most 5.25) at slow_cold_high<br>row powerup_reset_held, met on the schematic: 4964.41 ns (at least 0) at slow_cold_high<br>row supply_current_corners, measured on the schematic: 48.0055 uA (no limit) at slow_cold_high<br>row bias_corners, measured on the schematic: 3.58292 uA (no limit) at slow_cold_high |
| whole circuit with the comparator | powerup | slow_cold_passives_low | a failed run or an unmet row | powerup slow_cold_passives_low: idd_avg=5.9196e-05, ib1_avg=-4.7043e-06, ib2_avg=-4.7043e-06, idd_ua=59.196, ibias_ua=4.7043, vdd_valid=8.8889e-07, supply_ok_rise=4.7245e-06, reset_ns=3835.6, code=31, settle_us=64.262, vref_v=1.2288<br>row powerup_settle, met on the schematic: 64.26213 us (at most 100) at slow_cold_passives_low<br>row supply_current, met on the schematic: 59.1961 uA (at most 100) at slow_cold_passives_low<br>row bias_typical, missed on the schematic: 4.7043 uA (at least 4.75, at most 5.25) at slow_cold_passives_low<br>row powerup_reset_held, met on the schematic: 3835.61 ns (at least 0) at slow_cold_passives_low<br>row supply_current_corners, measured on the schematic: 59.1961 uA (no limit) at slow_cold_passives_low<br>row bias_corners, measured on the schematic: 4.7043 uA (no limit) at slow_cold_passives_low |
| whole circuit with the comparator | powerup | slow_hot | a failed run or an unmet row | powerup slow_hot: idd_avg=6.2822e-05, ib1_avg=-5.5809e-06, ib2_avg=-5.5809e-06, idd_ua=62.822, ibias_ua=5.5809, vdd_valid=8.8889e-07, supply_ok_rise=3.6855e-06, reset_ns=2796.6, code=31, settle_us=66.142, vref_v=1.2312<br>row powerup_settle, met on the schematic: 66.14181 us (at most 100) at slow_hot<br>row supply_current, met on the schematic: 62.8217 uA (at most 100) at slow_hot<br>row bias_typical, missed on the schematic: 5.5809 uA (at least 4.75, at most 5.25) at slow_hot<br>row powerup_reset_held, met on the schematic: 2796.58 ns (at least 0) at slow_hot<br>row supply_current_corners, measured on the schematic: 62.8217 uA (no limit) at slow_hot<br>row bias_corners, measured on the schematic: 5.5809 uA (no limit) at slow_hot |
| whole circuit with the comparator | powerup | fast_hot_low | a failed run or an unmet row | powerup fast_hot_low: idd_avg=8.3169e-05, ib1_avg=-7.2203e-06, ib2_avg=-7.2203e-06, idd_ua=83.169, ibias_ua=7.2203, vdd_valid=8.8889e-07, supply_ok_rise=4.5917e-06, reset_ns=3702.8, code=31, settle_us=65.088, vref_v=1.2329<br>row powerup_settle, met on the schematic: 65.08826 us (at most 100) at fast_hot_low<br>row supply_current, met on the schematic: 83.1695 uA (at most 100) at fast_hot_low<br>row bias_typical, missed on the schematic: 7.22026 uA (at least 4.75, at most 5.25) at fast_hot_low<br>row powerup_reset_held, met on the schematic: 3702.81 ns (at least 0) at fast_hot_low<br>row supply_current_corners, measured on the schematic: 83.1695 uA (no limit) at fast_hot_low<br>row bias_corners, measured on the schematic: 7.22026 uA (no limit) at fast_hot_low |
| whole circuit with the comparator | powerup | fast_hot_passives_high | a failed run or an unmet row | powerup fast_hot_passives_high: idd_avg=6.3001e-05, ib1_avg=-5.595e-06, ib2_avg=-5.595e-06, idd_ua=63.001, ibias_ua=5.595, vdd_valid=8.8889e-07, supply_ok_rise=5.8348e-06, reset_ns=4945.9, code=31, settle_us=66.993, vref_v=1.2321<br>row powerup_settle, met on the schematic: 66.99307 us (at most 100) at fast_hot_passives_high<br>row supply_current, met on the schematic: 63.0006 uA (at most 100) at fast_hot_passives_high<br>row bias_typical, missed on the schematic: 5.59501 uA (at least 4.75, at most 5.25) at fast_hot_passives_high<br>row powerup_reset_held, met on the schematic: 4945.9 ns (at least 0) at fast_hot_passives_high<br>row supply_current_corners, measured on the schematic: 63.0006 uA (no limit) at fast_hot_passives_high<br>row bias_corners, measured on the schematic: 5.59501 uA (no limit) at fast_hot_passives_high |
| whole circuit with the comparator | powerup | fast_cold | a failed run or an unmet row | powerup fast_cold: idd_avg=6.2863e-05, ib1_avg=-4.7405e-06, ib2_avg=-4.7405e-06, idd_ua=62.863, ibias_ua=4.7405, vdd_valid=7.2727e-07, supply_ok_rise=4.4774e-06, reset_ns=3750.1, code=31, settle_us=65.531, vref_v=1.2279<br>row powerup_settle, met on the schematic: 65.53119 us (at most 100) at fast_cold<br>row supply_current, met on the schematic: 62.8633 uA (at most 100) at fast_cold<br>row bias_typical, missed on the schematic: 4.74053 uA (at least 4.75, at most 5.25) at fast_cold<br>row powerup_reset_held, met on the schematic: 3750.1 ns (at least 0) at fast_cold<br>row supply_current_corners, measured on the schematic: 62.8633 uA (no limit) at fast_cold<br>row bias_corners, measured on the schematic: 4.74053 uA (no limit) at fast_cold |
| whole circuit with the comparator | powerup | fs_hot_low | a failed run or an unmet row | powerup fs_hot_low: idd_avg=8.3942e-05, ib1_avg=-7.3597e-06, ib2_avg=-7.3597e-06, idd_ua=83.942, ibias_ua=7.3597, vdd_valid=8.8889e-07, supply_ok_rise=2.9988e-06, reset_ns=2109.9, code=31, settle_us=64.343, vref_v=1.2374<br>row powerup_settle, met on the schematic: 64.34349 us (at most 100) at fs_hot_low<br>row supply_current, met on the schematic: 83.942 uA (at most 100) at fs_hot_low<br>row bias_typical, missed on the schematic: 7.35969 uA (at least 4.75, at most 5.25) at fs_hot_low<br>row powerup_reset_held, met on the schematic: 2109.89 ns (at least 0) at fs_hot_low<br>row supply_current_corners, measured on the schematic: 83.942 uA (no limit) at fs_hot_low<br>row bias_corners, measured on the schematic: 7.35969 uA (no limit) at fs_hot_low |
