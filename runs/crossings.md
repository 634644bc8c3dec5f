# Crossings

Revision 5d4158a with uncommitted changes, the bandgap core from its extracted netlist and the other blocks from their schematics, as the configuration gives them, nominal devices (no mismatch samples), run on 2026-12-26 by `make crossings`, which runs `signoff sim runs/crossings.toml BENCH --corner CORNER --samples 0` for each pair below. The corners are in the configuration named. The result is signoff sim's exit status, read as met where the only rows missed are those that the specification holds at tt alone (bias_typical, psrr_typical, supply_current).

| Block | Bench | Corner | Result | Figures and rows |
|---|---|---|---|---|
| bgr_core | pair | slow_cold_high | met | pair slow_cold_high: offset_mv=0 |
| bgr_core | pair | slow_cold_passives_low | met | pair slow_cold_passives_low: offset_mv=-2.2737e-10 |
| bgr_core | pair | slow_hot | met | pair slow_hot: offset_mv=-2.2737e-10 |
| bgr_core | pair | fast_hot_low | met | pair fast_hot_low: offset_mv=0 |
| bgr_core | pair | fast_hot_passives_high | met | pair fast_hot_passives_high: offset_mv=0 |
| bgr_core | pair | fast_cold | met | pair fast_cold: offset_mv=0 |
| bgr_core | pair | fs_hot_low | met | pair fs_hot_low: offset_mv=-2.2737e-10 |
| bgr_core | pair | sf_cold_low | met | pair sf_cold_low: offset_mv=0 |
| error_amp | trim | slow_cold_high | met | trim slow_cold_high: vin_0_mv=21.559, vin_32_mv=0.12401, vin_63_mv=-20.68, span_low_mv=21.435, span_high_mv=20.804, range_mv=20.804<br>row trim_range, met on the schematic: 20.8037 mV (at least 16) at slow_cold_high |
| error_amp | trim | slow_cold_passives_low | met | trim slow_cold_passives_low: vin_0_mv=21.226, vin_32_mv=0.10636, vin_63_mv=-20.404, span_low_mv=21.119, span_high_mv=20.511, range_mv=20.511<br>row trim_range, met on the schematic: 20.5108 mV (at least 16) at slow_cold_passives_low |
| error_amp | trim | slow_hot | met | trim slow_hot: vin_0_mv=21.982, vin_32_mv=0.084337, vin_63_mv=-21.628, span_low_mv=21.897, span_high_mv=21.712, range_mv=21.712<br>row trim_range, met on the schematic: 21.7125 mV (at least 16) at slow_hot |
| error_amp | trim | fast_hot_low | met | trim fast_hot_low: vin_0_mv=22.04, vin_32_mv=0.24411, vin_63_mv=-21.205, span_low_mv=21.796, span_high_mv=21.449, range_mv=21.449<br>row trim_range, met on the schematic: 21.4487 mV (at least 16) at fast_hot_low |
| error_amp | trim | fast_hot_passives_high | met | trim fast_hot_passives_high: vin_0_mv=21.427, vin_32_mv=0.33736, vin_63_mv=-20.284, span_low_mv=21.09, span_high_mv=20.622, range_mv=20.622<br>row trim_range, met on the schematic: 20.6216 mV (at least 16) at fast_hot_passives_high |
| error_amp | trim | fast_cold | met | trim fast_cold: vin_0_mv=21.26, vin_32_mv=0.1498, vin_63_mv=-20.335, span_low_mv=21.11, span_high_mv=20.485, range_mv=20.485<br>row trim_range, met on the schematic: 20.4845 mV (at least 16) at fast_cold |
| error_amp | trim | fs_hot_low | met | trim fs_hot_low: vin_0_mv=24.41, vin_32_mv=0.062036, vin_63_mv=-24.696, span_low_mv=24.348, span_high_mv=24.758, range_mv=24.348<br>row trim_range, met on the schematic: 24.348 mV (at least 16) at fs_hot_low |
| error_amp | trim | sf_cold_low | met | trim sf_cold_low: vin_0_mv=19.53, vin_32_mv=0.15052, vin_63_mv=-18.665, span_low_mv=19.379, span_high_mv=18.816, range_mv=18.816<br>row trim_range, met on the schematic: 18.8159 mV (at least 16) at sf_cold_low |
| startup | startup | slow_cold_high | met | startup slow_cold_high: start_us=11.714..26.635, lead_zero_us=93.286, lead_full_us=12.114, start_high_us=35.289<br>row startup, met: 26.63498 us (at most 100) at slow_cold_high; 2 values from 11.714 to 26.635<br>row startup_high, met: 35.28915 us (at most 100) at slow_cold_high<br>row startup_kick, met: 93.28551 us (at least 10) at slow_cold_high<br>row startup_push, met: 12.11414 us (at least 2) at slow_cold_high |
| startup | startup | slow_cold_passives_low | met | startup slow_cold_passives_low: start_us=11.172..13.585, lead_zero_us=93.828, lead_full_us=4.7926, start_high_us=18.662<br>row startup, met: 13.58546 us (at most 100) at slow_cold_passives_low; 2 values from 11.172 to 13.585<br>row startup_high, met: 18.66211 us (at most 100) at slow_cold_passives_low<br>row startup_kick, met: 93.82754 us (at least 10) at slow_cold_passives_low<br>row startup_push, met: 4.792586 us (at least 2) at slow_cold_passives_low |
| startup | startup | slow_hot | met | startup slow_hot: start_us=12.623..18.778, lead_zero_us=92.377, lead_full_us=26.121, start_high_us=67.85<br>row startup, met: 18.77838 us (at most 100) at slow_hot; 2 values from 12.623 to 18.778<br>row startup_high, met: 67.84971 us (at most 100) at slow_hot<br>row startup_kick, met: 92.37691 us (at least 10) at slow_hot<br>row startup_push, met: 26.12081 us (at least 2) at slow_hot |
| startup | startup | fast_hot_low | met | startup fast_hot_low: start_us=10.29..14.597, lead_zero_us=31.985, lead_full_us=17.892, start_high_us=9.9887<br>row startup, met: 14.59741 us (at most 100) at fast_hot_low; 2 values from 10.29 to 14.597<br>row startup_high, met: 9.988669 us (at most 100) at fast_hot_low<br>row startup_kick, met: 31.98464 us (at least 10) at fast_hot_low<br>row startup_push, met: 17.89164 us (at least 2) at fast_hot_low |
| startup | startup | fast_hot_passives_high | met | startup fast_hot_passives_high: start_us=14.884..18.226, lead_zero_us=58.686, lead_full_us=33.49, start_high_us=27.057<br>row startup, met: 18.22596 us (at most 100) at fast_hot_passives_high; 2 values from 14.884 to 18.226<br>row startup_high, met: 27.05691 us (at most 100) at fast_hot_passives_high<br>row startup_kick, met: 58.68597 us (at least 10) at fast_hot_passives_high<br>row startup_push, met: 33.49041 us (at least 2) at fast_hot_passives_high |
| startup | startup | fast_cold | met | startup fast_cold: start_us=10.41..21.045, lead_zero_us=94.59, lead_full_us=6.8006, start_high_us=24.335<br>row startup, met: 21.0454 us (at most 100) at fast_cold; 2 values from 10.41 to 21.045<br>row startup_high, met: 24.33525 us (at most 100) at fast_cold<br>row startup_kick, met: 94.59048 us (at least 10) at fast_cold<br>row startup_push, met: 6.80064 us (at least 2) at fast_cold |
| startup | startup | fs_hot_low | met | startup fs_hot_low: start_us=9.9696..13.309, lead_zero_us=51.112, lead_full_us=21.943, start_high_us=8.7387<br>row startup, met: 13.3089 us (at most 100) at fs_hot_low; 2 values from 9.9696 to 13.309<br>row startup_high, met: 8.738703 us (at most 100) at fs_hot_low<br>row startup_kick, met: 51.11235 us (at least 10) at fs_hot_low<br>row startup_push, met: 21.94273 us (at least 2) at fs_hot_low |
| startup | startup | sf_cold_low | met | startup sf_cold_low: start_us=10.881..24.302, lead_zero_us=80.698, lead_full_us=7.492, start_high_us=13.134<br>row startup, met: 24.30203 us (at most 100) at sf_cold_low; 2 values from 10.881 to 24.302<br>row startup_high, met: 13.13393 us (at most 100) at sf_cold_low<br>row startup_kick, met: 80.69797 us (at least 10) at sf_cold_low<br>row startup_push, met: 7.492045 us (at least 2) at sf_cold_low |
| bias | followers | slow_cold_high | met | followers slow_cold_high: vref_op_v=1.2012, floor_overshoot_pct=8.5078e-12, floor_settle_ns=138.93, trim_overshoot_pct=0.0014857, trim_settle_ns=192<br>row floor_loop_overshoot, met on the schematic: 8.507831e-12 % (at most 10) at slow_cold_high<br>row trim_loop_overshoot, met on the schematic: 0.001485724 % (at most 10) at slow_cold_high |
| bias | followers | slow_cold_passives_low | met | followers slow_cold_passives_low: vref_op_v=1.1955, floor_overshoot_pct=0, floor_settle_ns=155, trim_overshoot_pct=0.0029801, trim_settle_ns=242<br>row floor_loop_overshoot, met on the schematic: 0 % (at most 10) at slow_cold_passives_low<br>row trim_loop_overshoot, met on the schematic: 0.00298007 % (at most 10) at slow_cold_passives_low |
| bias | followers | slow_hot | met | followers slow_hot: vref_op_v=1.202, floor_overshoot_pct=4.1119e-07, floor_settle_ns=252, trim_overshoot_pct=7.1625e-05, trim_settle_ns=232<br>row floor_loop_overshoot, met on the schematic: 4.111937e-07 % (at most 10) at slow_hot<br>row trim_loop_overshoot, met on the schematic: 7.162481e-05 % (at most 10) at slow_hot |
| bias | followers | fast_hot_low | met | followers fast_hot_low: vref_op_v=1.1945, floor_overshoot_pct=1.2897e-11, floor_settle_ns=152, trim_overshoot_pct=0.00032126, trim_settle_ns=152<br>row floor_loop_overshoot, met on the schematic: 1.289737e-11 % (at most 10) at fast_hot_low<br>row trim_loop_overshoot, met on the schematic: 0.000321264 % (at most 10) at fast_hot_low |
| bias | followers | fast_hot_passives_high | met | followers fast_hot_passives_high: vref_op_v=1.202, floor_overshoot_pct=1.0485e-11, floor_settle_ns=242, trim_overshoot_pct=9.3746e-05, trim_settle_ns=222<br>row floor_loop_overshoot, met on the schematic: 1.048455e-11 % (at most 10) at fast_hot_passives_high<br>row trim_loop_overshoot, met on the schematic: 9.374585e-05 % (at most 10) at fast_hot_passives_high |
| bias | followers | fast_cold | met | followers fast_cold: vref_op_v=1.1957, floor_overshoot_pct=9.798e-07, floor_settle_ns=92, trim_overshoot_pct=0.0028556, trim_settle_ns=132<br>row floor_loop_overshoot, met on the schematic: 9.797958e-07 % (at most 10) at fast_cold<br>row trim_loop_overshoot, met on the schematic: 0.002855575 % (at most 10) at fast_cold |
| bias | followers | fs_hot_low | met | followers fs_hot_low: vref_op_v=1.1975, floor_overshoot_pct=0, floor_settle_ns=166.09, trim_overshoot_pct=0.0008419, trim_settle_ns=152<br>row floor_loop_overshoot, met on the schematic: 0 % (at most 10) at fs_hot_low<br>row trim_loop_overshoot, met on the schematic: 0.0008418997 % (at most 10) at fs_hot_low |
| bias | followers | sf_cold_low | met | followers sf_cold_low: vref_op_v=1.1983, floor_overshoot_pct=6.0847e-12, floor_settle_ns=202, trim_overshoot_pct=0.00079772, trim_settle_ns=212<br>row floor_loop_overshoot, met on the schematic: 6.084729e-12 % (at most 10) at sf_cold_low<br>row trim_loop_overshoot, met on the schematic: 0.000797721 % (at most 10) at sf_cold_low |
| bias | compliance | slow_cold_high | met | compliance slow_cold_high: vref_op_v=1.2012, vref_shift_mv=0.0012146, deviation_pct=0.22463<br>row bias_compliance, met on the schematic: 0.2246298 % (at most 1) at slow_cold_high |
| bias | compliance | slow_cold_passives_low | met | compliance slow_cold_passives_low: vref_op_v=1.1955, vref_shift_mv=0.0011716, deviation_pct=0.12038<br>row bias_compliance, met on the schematic: 0.12038 % (at most 1) at slow_cold_passives_low |
| bias | compliance | slow_hot | met | compliance slow_hot: vref_op_v=1.202, vref_shift_mv=0.0041402, deviation_pct=0.14943<br>row bias_compliance, met on the schematic: 0.149428 % (at most 1) at slow_hot |
| bias | compliance | fast_hot_low | met | compliance fast_hot_low: vref_op_v=1.1945, vref_shift_mv=0.0034541, deviation_pct=0.19348<br>row bias_compliance, met on the schematic: 0.1934814 % (at most 1) at fast_hot_low |
| bias | compliance | fast_hot_passives_high | met | compliance fast_hot_passives_high: vref_op_v=1.202, vref_shift_mv=0.0011739, deviation_pct=0.14918<br>row bias_compliance, met on the schematic: 0.1491829 % (at most 1) at fast_hot_passives_high |
| bias | compliance | fast_cold | met | compliance fast_cold: vref_op_v=1.1957, vref_shift_mv=0.0014621, deviation_pct=0.23079<br>row bias_compliance, met on the schematic: 0.2307894 % (at most 1) at fast_cold |
| bias | compliance | fs_hot_low | met | compliance fs_hot_low: vref_op_v=1.1975, vref_shift_mv=0.0020161, deviation_pct=0.22658..0.22658<br>row bias_compliance, met on the schematic: 0.2265818 % (at most 1) at fs_hot_low; 2 values from 0.22658 to 0.22658 |
| bias | compliance | sf_cold_low | met | compliance sf_cold_low: vref_op_v=1.1983, vref_shift_mv=0.0048601, deviation_pct=0.17011..0.17011<br>row bias_compliance, met on the schematic: 0.1701087 % (at most 1) at sf_cold_low; 2 values from 0.17011 to 0.17011 |
| error_amp | drift | slow_cold_high | met | drift slow_cold_high: drift_mv=0.047362<br>row amplifier_drift, met: 0.047362 mV (at most 0.1) at slow_cold_high |
| error_amp | drift | slow_cold_passives_low | a failed run or an unmet row | drift slow_cold_passives_low: drift_mv=0.11942<br>row amplifier_drift, missed: 0.119423 mV (at most 0.1) at slow_cold_passives_low |
| error_amp | drift | slow_hot | met | drift slow_hot: drift_mv=0.050496<br>row amplifier_drift, met: 0.050496 mV (at most 0.1) at slow_hot |
| error_amp | drift | fast_hot_low | met | drift fast_hot_low: drift_mv=0.065571<br>row amplifier_drift, met: 0.065571 mV (at most 0.1) at fast_hot_low |
| error_amp | drift | fast_hot_passives_high | a failed run or an unmet row | drift fast_hot_passives_high: drift_mv=0.12084<br>row amplifier_drift, missed: 0.1208415 mV (at most 0.1) at fast_hot_passives_high |
| error_amp | drift | fast_cold | met | drift fast_cold: drift_mv=0.06465<br>row amplifier_drift, met: 0.06465 mV (at most 0.1) at fast_cold |
| error_amp | drift | fs_hot_low | a failed run or an unmet row | drift fs_hot_low: drift_mv=0.25897<br>row amplifier_drift, missed: 0.258967 mV (at most 0.1) at fs_hot_low |
| error_amp | drift | sf_cold_low | met | drift sf_cold_low: drift_mv=0.037049<br>row amplifier_drift, met: 0.037049 mV (at most 0.1) at sf_cold_low |
| whole circuit with the comparator | powerup | slow_cold_high | met, but for bias_typical, held at tt alone | powerup slow_cold_high: idd_avg=4.8039e-05, ib1_avg=-3.6013e-06, ib2_avg=-3.6013e-06, idd_ua=48.039, ibias_ua=3.6013, code=32, settle_us=77.506, done_error_mv=0.0016589, vref_v=1.2012, reset_ns=4330.7<br>row powerup_settle, met on the schematic: 77.5057 us (at most 100) at slow_cold_high<br>row supply_current, met on the schematic: 48.0392 uA (at most 100) at slow_cold_high<br>row bias_typical, missed on the schematic: 3.60126 uA (at least 4.75, at most 5.25) at slow_cold_high<br>row powerup_done_error, met on the schematic: 0.001658928 mV (at most 2) at slow_cold_high<br>row powerup_reset_held, met on the schematic: 4330.719 ns (at least 0) at slow_cold_high<br>row supply_current_corners, measured on the schematic: 48.0392 uA (no limit) at slow_cold_high<br>row bias_corners, measured on the schematic: 3.60126 uA (no limit) at slow_cold_high |
| whole circuit with the comparator | powerup | slow_cold_passives_low | met, but for bias_typical, held at tt alone | powerup slow_cold_passives_low: idd_avg=5.9201e-05, ib1_avg=-4.7413e-06, ib2_avg=-4.7413e-06, idd_ua=59.201, ibias_ua=4.7413, code=32, settle_us=76.506, done_error_mv=1.81e-05, vref_v=1.1955, reset_ns=5677.1<br>row powerup_settle, met on the schematic: 76.5057 us (at most 100) at slow_cold_passives_low<br>row supply_current, met on the schematic: 59.2008 uA (at most 100) at slow_cold_passives_low<br>row bias_typical, missed on the schematic: 4.74129 uA (at least 4.75, at most 5.25) at slow_cold_passives_low<br>row powerup_done_error, met on the schematic: 1.81e-05 mV (at most 2) at slow_cold_passives_low<br>row powerup_reset_held, met on the schematic: 5677.145 ns (at least 0) at slow_cold_passives_low<br>row supply_current_corners, measured on the schematic: 59.2008 uA (no limit) at slow_cold_passives_low<br>row bias_corners, measured on the schematic: 4.74129 uA (no limit) at slow_cold_passives_low |
| whole circuit with the comparator | powerup | slow_hot | met, but for bias_typical, held at tt alone | powerup slow_hot: idd_avg=6.4582e-05, ib1_avg=-5.8704e-06, ib2_avg=-5.8704e-06, idd_ua=64.582, ibias_ua=5.8704, code=32, settle_us=76.506, done_error_mv=0.0045743, vref_v=1.202, reset_ns=3048.3<br>row powerup_settle, met on the schematic: 76.5057 us (at most 100) at slow_hot<br>row supply_current, met on the schematic: 64.5821 uA (at most 100) at slow_hot<br>row bias_typical, missed on the schematic: 5.87045 uA (at least 4.75, at most 5.25) at slow_hot<br>row powerup_done_error, met on the schematic: 0.004574284 mV (at most 2) at slow_hot<br>row powerup_reset_held, met on the schematic: 3048.261 ns (at least 0) at slow_hot<br>row supply_current_corners, measured on the schematic: 64.5821 uA (no limit) at slow_hot<br>row bias_corners, measured on the schematic: 5.87045 uA (no limit) at slow_hot |
| whole circuit with the comparator | powerup | fast_hot_low | met, but for bias_typical, held at tt alone | powerup fast_hot_low: idd_avg=8.494e-05, ib1_avg=-7.7015e-06, ib2_avg=-7.7015e-06, idd_ua=84.94, ibias_ua=7.7015, code=32, settle_us=75.506, done_error_mv=3.88e-05, vref_v=1.1944, reset_ns=3762.6<br>row powerup_settle, met on the schematic: 75.5057 us (at most 100) at fast_hot_low<br>row supply_current, met on the schematic: 84.9397 uA (at most 100) at fast_hot_low<br>row bias_typical, missed on the schematic: 7.70152 uA (at least 4.75, at most 5.25) at fast_hot_low<br>row powerup_done_error, met on the schematic: 3.88e-05 mV (at most 2) at fast_hot_low<br>row powerup_reset_held, met on the schematic: 3762.634 ns (at least 0) at fast_hot_low<br>row supply_current_corners, measured on the schematic: 84.9397 uA (no limit) at fast_hot_low<br>row bias_corners, measured on the schematic: 7.70152 uA (no limit) at fast_hot_low |
| whole circuit with the comparator | powerup | fast_hot_passives_high | met, but for bias_typical, held at tt alone | powerup fast_hot_passives_high: idd_avg=6.4498e-05, ib1_avg=-5.8356e-06, ib2_avg=-5.8356e-06, idd_ua=64.498, ibias_ua=5.8356, code=32, settle_us=77.506, done_error_mv=0.001578, vref_v=1.202, reset_ns=4464.2<br>row powerup_settle, met on the schematic: 77.5057 us (at most 100) at fast_hot_passives_high<br>row supply_current, met on the schematic: 64.4978 uA (at most 100) at fast_hot_passives_high<br>row bias_typical, missed on the schematic: 5.83561 uA (at least 4.75, at most 5.25) at fast_hot_passives_high<br>row powerup_done_error, met on the schematic: 0.001578006 mV (at most 2) at fast_hot_passives_high<br>row powerup_reset_held, met on the schematic: 4464.209 ns (at least 0) at fast_hot_passives_high<br>row supply_current_corners, measured on the schematic: 64.4978 uA (no limit) at fast_hot_passives_high<br>row bias_corners, measured on the schematic: 5.83561 uA (no limit) at fast_hot_passives_high |
| whole circuit with the comparator | powerup | fast_cold | met, but for bias_typical, held at tt alone | powerup fast_cold: idd_avg=6.2447e-05, ib1_avg=-4.7163e-06, ib2_avg=-4.7163e-06, idd_ua=62.447, ibias_ua=4.7163, code=32, settle_us=75.506, done_error_mv=2.63e-05, vref_v=1.1957, reset_ns=3999.7<br>row powerup_settle, met on the schematic: 75.5057 us (at most 100) at fast_cold<br>row supply_current, met on the schematic: 62.4468 uA (at most 100) at fast_cold<br>row bias_typical, missed on the schematic: 4.7163 uA (at least 4.75, at most 5.25) at fast_cold<br>row powerup_done_error, met on the schematic: 2.63e-05 mV (at most 2) at fast_cold<br>row powerup_reset_held, met on the schematic: 3999.741 ns (at least 0) at fast_cold<br>row supply_current_corners, measured on the schematic: 62.4468 uA (no limit) at fast_cold<br>row bias_corners, measured on the schematic: 4.7163 uA (no limit) at fast_cold |
| whole circuit with the comparator | powerup | fs_hot_low | met, but for bias_typical, held at tt alone | powerup fs_hot_low: idd_avg=8.5452e-05, ib1_avg=-7.7527e-06, ib2_avg=-7.7527e-06, idd_ua=85.453, ibias_ua=7.7527, code=32, settle_us=74.506, done_error_mv=9.3662e-05, vref_v=1.1975, reset_ns=2122.4<br>row powerup_settle, met on the schematic: 74.5057 us (at most 100) at fs_hot_low<br>row supply_current, met on the schematic: 85.4525 uA (at most 100) at fs_hot_low<br>row bias_typical, missed on the schematic: 7.75269 uA (at least 4.75, at most 5.25) at fs_hot_low<br>row powerup_done_error, met on the schematic: 9.36622e-05 mV (at most 2) at fs_hot_low<br>row powerup_reset_held, met on the schematic: 2122.377 ns (at least 0) at fs_hot_low<br>row supply_current_corners, measured on the schematic: 85.4525 uA (no limit) at fs_hot_low<br>row bias_corners, measured on the schematic: 7.75269 uA (no limit) at fs_hot_low |
| whole circuit with the comparator | powerup | sf_cold_low | met, but for bias_typical, held at tt alone | powerup sf_cold_low: idd_avg=4.4562e-05, ib1_avg=-3.5916e-06, ib2_avg=-3.5916e-06, idd_ua=44.562, ibias_ua=3.5916, code=32, settle_us=89.506, done_error_mv=0.0020613, vref_v=1.1983, reset_ns=16853<br>row powerup_settle, met on the schematic: 89.5057 us (at most 100) at sf_cold_low<br>row supply_current, met on the schematic: 44.5623 uA (at most 100) at sf_cold_low<br>row bias_typical, missed on the schematic: 3.59159 uA (at least 4.75, at most 5.25) at sf_cold_low<br>row powerup_done_error, met on the schematic: 0.002061311 mV (at most 2) at sf_cold_low<br>row powerup_reset_held, met on the schematic: 16852.64 ns (at least 0) at sf_cold_low<br>row supply_current_corners, measured on the schematic: 44.5623 uA (no limit) at sf_cold_low<br>row bias_corners, measured on the schematic: 3.59159 uA (no limit) at sf_cold_low |
| analog macro at mid code | psrr | slow_cold_high | met | psrr slow_cold_high: vref_op_v=1.2012, pg_op_v=0.7508, psrr_db=71.264, zout_kohm=107.87<br>row psrr, met on the schematic: 71.2644 dB (at least 40) at slow_cold_high<br>row psrr_typical, met on the schematic: 71.2644 dB (at least 50) at slow_cold_high<br>row vref_output_impedance, measured on the schematic: 107.873 kOhm (no limit) at slow_cold_high |
| analog macro at mid code | psrr | slow_cold_passives_low | met | psrr slow_cold_passives_low: vref_op_v=1.1955, pg_op_v=0.37395, psrr_db=64.387, zout_kohm=80.64<br>row psrr, met on the schematic: 64.387 dB (at least 40) at slow_cold_passives_low<br>row psrr_typical, met on the schematic: 64.387 dB (at least 50) at slow_cold_passives_low<br>row vref_output_impedance, measured on the schematic: 80.6396 kOhm (no limit) at slow_cold_passives_low |
| analog macro at mid code | psrr | slow_hot | met | psrr slow_hot: vref_op_v=1.202, pg_op_v=0.60491, psrr_db=75.998, zout_kohm=115.51<br>row psrr, met on the schematic: 75.9975 dB (at least 40) at slow_hot<br>row psrr_typical, met on the schematic: 75.9975 dB (at least 50) at slow_hot<br>row vref_output_impedance, measured on the schematic: 115.509 kOhm (no limit) at slow_hot |
| analog macro at mid code | psrr | fast_hot_low | met | psrr fast_hot_low: vref_op_v=1.1945, pg_op_v=0.59976, psrr_db=69.342, zout_kohm=87.29<br>row psrr, met on the schematic: 69.3422 dB (at least 40) at fast_hot_low<br>row psrr_typical, met on the schematic: 69.3422 dB (at least 50) at fast_hot_low<br>row vref_output_impedance, measured on the schematic: 87.2903 kOhm (no limit) at fast_hot_low |
| analog macro at mid code | psrr | fast_hot_passives_high | met | psrr fast_hot_passives_high: vref_op_v=1.202, pg_op_v=0.6274, psrr_db=66.448, zout_kohm=116.39<br>row psrr, met on the schematic: 66.4479 dB (at least 40) at fast_hot_passives_high<br>row psrr_typical, met on the schematic: 66.4479 dB (at least 50) at fast_hot_passives_high<br>row vref_output_impedance, measured on the schematic: 116.388 kOhm (no limit) at fast_hot_passives_high |
| analog macro at mid code | psrr | fast_cold | met | psrr fast_cold: vref_op_v=1.1957, pg_op_v=0.75581, psrr_db=70.564, zout_kohm=81.59<br>row psrr, met on the schematic: 70.5639 dB (at least 40) at fast_cold<br>row psrr_typical, met on the schematic: 70.5639 dB (at least 50) at fast_cold<br>row vref_output_impedance, measured on the schematic: 81.5895 kOhm (no limit) at fast_cold |
| analog macro at mid code | psrr | fs_hot_low | met | psrr fs_hot_low: vref_op_v=1.1975, pg_op_v=0.62664, psrr_db=75.153, zout_kohm=86.912<br>row psrr, met on the schematic: 75.1525 dB (at least 40) at fs_hot_low<br>row psrr_typical, met on the schematic: 75.1525 dB (at least 50) at fs_hot_low<br>row vref_output_impedance, measured on the schematic: 86.9122 kOhm (no limit) at fs_hot_low |
| analog macro at mid code | psrr | sf_cold_low | met | psrr sf_cold_low: vref_op_v=1.1983, pg_op_v=0.36337, psrr_db=63.43, zout_kohm=107.84<br>row psrr, met on the schematic: 63.4298 dB (at least 40) at sf_cold_low<br>row psrr_typical, met on the schematic: 63.4298 dB (at least 50) at sf_cold_low<br>row vref_output_impedance, measured on the schematic: 107.839 kOhm (no limit) at sf_cold_low |
