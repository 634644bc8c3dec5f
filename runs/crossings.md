# Crossings

Revision 35e5fea with uncommitted changes, schematic, nominal devices (no mismatch samples), run on 2026-12-25 by `make crossings`, which runs `signoff sim runs/crossings.toml BENCH --corner CORNER --samples 0` for each pair below. The corners are in the configuration named. The result is signoff sim's exit status. The power-up also prints the row bias_typical, which the specification holds at the typical corner only, so at these corners it can read missed without a fault.

| Block | Bench | Corner | Result | Figures and rows |
|---|---|---|---|---|
| bgr_core | pair | slow_cold_high | met | pair slow_cold_high: offset_mv=-1.1369e-10 |
| bgr_core | pair | slow_cold_passives_low | met | pair slow_cold_passives_low: offset_mv=-2.2737e-10 |
| bgr_core | pair | slow_hot | met | pair slow_hot: offset_mv=-2.2737e-10 |
| bgr_core | pair | fast_hot_low | met | pair fast_hot_low: offset_mv=2.2737e-10 |
| bgr_core | pair | fast_hot_passives_high | met | pair fast_hot_passives_high: offset_mv=0 |
| bgr_core | pair | fast_cold | met | pair fast_cold: offset_mv=2.2737e-10 |
| bgr_core | pair | fs_hot_low | met | pair fs_hot_low: offset_mv=2.2737e-10 |
| error_amp | trim | slow_cold_high | met | trim slow_cold_high: vin_0_mv=22.079, vin_32_mv=-0.56696, vin_63_mv=-22.613, span_low_mv=22.646, span_high_mv=22.046, range_mv=22.046<br>row trim_range, met on the schematic: 22.0462 mV (at least 16) at slow_cold_high |
| error_amp | trim | slow_cold_passives_low | met | trim slow_cold_passives_low: vin_0_mv=20.971, vin_32_mv=-0.51588, vin_63_mv=-21.438, span_low_mv=21.487, span_high_mv=20.922, range_mv=20.922<br>row trim_range, met on the schematic: 20.9225 mV (at least 16) at slow_cold_passives_low |
| error_amp | trim | slow_hot | met | trim slow_hot: vin_0_mv=19.221, vin_32_mv=-0.62389, vin_63_mv=-20.285, span_low_mv=19.845, span_high_mv=19.661, range_mv=19.661<br>row trim_range, met on the schematic: 19.6608 mV (at least 16) at slow_hot |
| error_amp | trim | fast_hot_low | met | trim fast_hot_low: vin_0_mv=21.784, vin_32_mv=-0.70049, vin_63_mv=-22.888, span_low_mv=22.484, span_high_mv=22.187, range_mv=22.187<br>row trim_range, met on the schematic: 22.1872 mV (at least 16) at fast_hot_low |
| error_amp | trim | fast_hot_passives_high | met | trim fast_hot_passives_high: vin_0_mv=21.486, vin_32_mv=-0.6441, vin_63_mv=-22.343, span_low_mv=22.13, span_high_mv=21.699, range_mv=21.699<br>row trim_range, met on the schematic: 21.6992 mV (at least 16) at fast_hot_passives_high |
| error_amp | trim | fast_cold | a failed run or an unmet row | trim fast_cold: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/trim_fast_cold/spec/trim/fast_cold/run.log<br>row trim_range, not measured: 1 of 1 runs gave no value: at fast_cold, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see build/crossings/trim_fast_cold/spec/trim/fast_cold/run.log |
| error_amp | trim | fs_hot_low | met | trim fs_hot_low: vin_0_mv=23.354, vin_32_mv=-1.0985, vin_63_mv=-26.058, span_low_mv=24.453, span_high_mv=24.959, range_mv=24.453<br>row trim_range, met on the schematic: 24.4528 mV (at least 16) at fs_hot_low |
| startup | startup | slow_cold_high | met | startup slow_cold_high: start_us=11.643..32.79, lead_zero_us=24.811, lead_full_us=16.292<br>row startup, met: 32.79013 us (at most 100) at slow_cold_high; 2 values from 11.643 to 32.79<br>row startup_kick, met: 24.81078 us (at least 10) at slow_cold_high<br>row startup_push, met: 16.29239 us (at least 2) at slow_cold_high |
| startup | startup | slow_cold_passives_low | met | startup slow_cold_passives_low: start_us=8.8594..14.479, lead_zero_us=87.96, lead_full_us=5.2242<br>row startup, met: 14.4788 us (at most 100) at slow_cold_passives_low; 2 values from 8.8594 to 14.479<br>row startup_kick, met: 87.95969 us (at least 10) at slow_cold_passives_low<br>row startup_push, met: 5.224195 us (at least 2) at slow_cold_passives_low |
| startup | startup | slow_hot | met | startup slow_hot: start_us=11.842..20.546, lead_zero_us=40.476, lead_full_us=28.101<br>row startup, met: 20.54553 us (at most 100) at slow_hot; 2 values from 11.842 to 20.546<br>row startup_kick, met: 40.4756 us (at least 10) at slow_hot<br>row startup_push, met: 28.10067 us (at least 2) at slow_hot |
| startup | startup | fast_hot_low | met | startup fast_hot_low: start_us=9.88..15.015, lead_zero_us=24.521, lead_full_us=12.156<br>row startup, met: 15.01541 us (at most 100) at fast_hot_low; 2 values from 9.88 to 15.015<br>row startup_kick, met: 24.52085 us (at least 10) at fast_hot_low<br>row startup_push, met: 12.15603 us (at least 2) at fast_hot_low |
| startup | startup | fast_hot_passives_high | met | startup fast_hot_passives_high: start_us=13.956..19.919, lead_zero_us=40.377, lead_full_us=20.503<br>row startup, met: 19.91894 us (at most 100) at fast_hot_passives_high; 2 values from 13.956 to 19.919<br>row startup_kick, met: 40.3774 us (at least 10) at fast_hot_passives_high<br>row startup_push, met: 20.50308 us (at least 2) at fast_hot_passives_high |
| startup | startup | fast_cold | met | startup fast_cold: start_us=8.9645..25.312, lead_zero_us=13.524, lead_full_us=5.2445<br>row startup, met: 25.31221 us (at most 100) at fast_cold; 2 values from 8.9645 to 25.312<br>row startup_kick, met: 13.52351 us (at least 10) at fast_cold<br>row startup_push, met: 5.244486 us (at least 2) at fast_cold |
| startup | startup | fs_hot_low | met | startup fs_hot_low: start_us=9.0754..14.215, lead_zero_us=21.33, lead_full_us=10.54<br>row startup, met: 14.2155 us (at most 100) at fs_hot_low; 2 values from 9.0754 to 14.215<br>row startup_kick, met: 21.32978 us (at least 10) at fs_hot_low<br>row startup_push, met: 10.53968 us (at least 2) at fs_hot_low |
| bias | followers | slow_cold_high | met | followers slow_cold_high: vref_op_v=1.2395, floor_overshoot_pct=0, floor_settle_ns=142, trim_overshoot_pct=0.0029405, trim_settle_ns=192<br>row floor_loop_overshoot, met on the schematic: 0 % (at most 10) at slow_cold_high<br>row trim_loop_overshoot, met on the schematic: 0.002940481 % (at most 10) at slow_cold_high |
| bias | followers | slow_cold_passives_low | met | followers slow_cold_passives_low: vref_op_v=1.2384, floor_overshoot_pct=0, floor_settle_ns=152, trim_overshoot_pct=0.0047304, trim_settle_ns=242<br>row floor_loop_overshoot, met on the schematic: 0 % (at most 10) at slow_cold_passives_low<br>row trim_loop_overshoot, met on the schematic: 0.004730446 % (at most 10) at slow_cold_passives_low |
| bias | followers | slow_hot | met | followers slow_hot: vref_op_v=1.2407, floor_overshoot_pct=4.1119e-07, floor_settle_ns=252, trim_overshoot_pct=3.8884e-05, trim_settle_ns=232<br>row floor_loop_overshoot, met on the schematic: 4.111937e-07 % (at most 10) at slow_hot<br>row trim_loop_overshoot, met on the schematic: 3.888408e-05 % (at most 10) at slow_hot |
| bias | followers | fast_hot_low | met | followers fast_hot_low: vref_op_v=1.2434, floor_overshoot_pct=1.2897e-11, floor_settle_ns=152, trim_overshoot_pct=0.00061799, trim_settle_ns=152<br>row floor_loop_overshoot, met on the schematic: 1.289737e-11 % (at most 10) at fast_hot_low<br>row trim_loop_overshoot, met on the schematic: 0.0006179926 % (at most 10) at fast_hot_low |
| bias | followers | fast_hot_passives_high | met | followers fast_hot_passives_high: vref_op_v=1.2423, floor_overshoot_pct=1.0485e-11, floor_settle_ns=242, trim_overshoot_pct=0.00018948, trim_settle_ns=232<br>row floor_loop_overshoot, met on the schematic: 1.048455e-11 % (at most 10) at fast_hot_passives_high<br>row trim_loop_overshoot, met on the schematic: 0.0001894784 % (at most 10) at fast_hot_passives_high |
| bias | followers | fast_cold | met | followers fast_cold: vref_op_v=1.2392, floor_overshoot_pct=1.0878e-11, floor_settle_ns=88.032, trim_overshoot_pct=0.0074584, trim_settle_ns=122<br>row floor_loop_overshoot, met on the schematic: 1.087778e-11 % (at most 10) at fast_cold<br>row trim_loop_overshoot, met on the schematic: 0.007458435 % (at most 10) at fast_cold |
| bias | followers | fs_hot_low | met | followers fs_hot_low: vref_op_v=1.2488, floor_overshoot_pct=0, floor_settle_ns=171.02, trim_overshoot_pct=0.00068396, trim_settle_ns=152<br>row floor_loop_overshoot, met on the schematic: 0 % (at most 10) at fs_hot_low<br>row trim_loop_overshoot, met on the schematic: 0.0006839635 % (at most 10) at fs_hot_low |
| whole circuit with the comparator | powerup | slow_cold_high | a failed run or an unmet row | powerup slow_cold_high: idd_avg=4.8386e-05, ib1_avg=-3.6112e-06, ib2_avg=-3.6112e-06, idd_ua=48.386, ibias_ua=3.6113, vdd_valid=7.2727e-07, supply_ok_rise=5.3594e-07, reset_ns=-191.34, code=31, settle_us=67.462, vref_v=1.2327<br>row powerup_settle, met on the schematic: 67.46163 us (at most 100) at slow_cold_high<br>row supply_current, met on the schematic: 48.3858 uA (at most 100) at slow_cold_high<br>row bias_typical, missed on the schematic: 3.61125 uA (at least 4.75, at most 5.25) at slow_cold_high |
| whole circuit with the comparator | powerup | slow_cold_passives_low | a failed run or an unmet row | powerup slow_cold_passives_low: idd_avg=5.9686e-05, ib1_avg=-4.7376e-06, ib2_avg=-4.7376e-06, idd_ua=59.686, ibias_ua=4.7376, vdd_valid=8.8889e-07, supply_ok_rise=6.0933e-07, reset_ns=-279.56, code=31, settle_us=64.075, vref_v=1.232<br>row powerup_settle, met on the schematic: 64.07483 us (at most 100) at slow_cold_passives_low<br>row supply_current, met on the schematic: 59.6858 uA (at most 100) at slow_cold_passives_low<br>row bias_typical, missed on the schematic: 4.73764 uA (at least 4.75, at most 5.25) at slow_cold_passives_low |
| whole circuit with the comparator | powerup | slow_hot | a failed run or an unmet row | powerup slow_hot: idd_avg=6.3233e-05, ib1_avg=-5.6052e-06, ib2_avg=-5.6052e-06, idd_ua=63.233, ibias_ua=5.6052, vdd_valid=8.8889e-07, supply_ok_rise=5.1545e-07, reset_ns=-373.44, code=31, settle_us=67.767, vref_v=1.2346<br>row powerup_settle, met on the schematic: 67.76665 us (at most 100) at slow_hot<br>row supply_current, met on the schematic: 63.2325 uA (at most 100) at slow_hot<br>row bias_typical, missed on the schematic: 5.60515 uA (at least 4.75, at most 5.25) at slow_hot |
| whole circuit with the comparator | powerup | fast_hot_low | a failed run or an unmet row | powerup fast_hot_low: idd_avg=8.3727e-05, ib1_avg=-7.2491e-06, ib2_avg=-7.2491e-06, idd_ua=83.727, ibias_ua=7.2491, vdd_valid=8.8889e-07, supply_ok_rise=4.6496e-07, reset_ns=-423.93, code=31, settle_us=65.552, vref_v=1.2364<br>row powerup_settle, met on the schematic: 65.55169 us (at most 100) at fast_hot_low<br>row supply_current, met on the schematic: 83.7266 uA (at most 100) at fast_hot_low<br>row bias_typical, missed on the schematic: 7.24911 uA (at least 4.75, at most 5.25) at fast_hot_low |
| whole circuit with the comparator | powerup | fast_hot_passives_high | a failed run or an unmet row | powerup fast_hot_passives_high: idd_avg=6.342e-05, ib1_avg=-5.6202e-06, ib2_avg=-5.6202e-06, idd_ua=63.42, ibias_ua=5.6202, vdd_valid=8.8889e-07, supply_ok_rise=4.6596e-07, reset_ns=-422.93, code=31, settle_us=68.89, vref_v=1.2354<br>row powerup_settle, met on the schematic: 68.89026 us (at most 100) at fast_hot_passives_high<br>row supply_current, met on the schematic: 63.4196 uA (at most 100) at fast_hot_passives_high<br>row bias_typical, missed on the schematic: 5.62022 uA (at least 4.75, at most 5.25) at fast_hot_passives_high |
| whole circuit with the comparator | powerup | fast_cold | met | powerup fast_cold: idd_avg=6.3396e-05, ib1_avg=-4.78e-06, ib2_avg=-4.78e-06, idd_ua=63.396, ibias_ua=4.7801, vdd_valid=7.2727e-07, supply_ok_rise=4.5296e-07, reset_ns=-274.31, code=31, settle_us=64.788, vref_v=1.2313<br>row powerup_settle, met on the schematic: 64.7883 us (at most 100) at fast_cold<br>row supply_current, met on the schematic: 63.3964 uA (at most 100) at fast_cold<br>row bias_typical, met on the schematic: 4.78005 uA (at least 4.75, at most 5.25) at fast_cold |
| whole circuit with the comparator | powerup | fs_hot_low | a failed run or an unmet row | powerup fs_hot_low: idd_avg=8.3787e-05, ib1_avg=-7.3246e-06, ib2_avg=-7.3246e-06, idd_ua=83.787, ibias_ua=7.3246, vdd_valid=8.8889e-07, supply_ok_rise=4.6084e-07, reset_ns=-428.05, code=30, settle_us=64.149, vref_v=1.2335<br>row powerup_settle, met on the schematic: 64.14929 us (at most 100) at fs_hot_low<br>row supply_current, met on the schematic: 83.7874 uA (at most 100) at fs_hot_low<br>row bias_typical, missed on the schematic: 7.32458 uA (at least 4.75, at most 5.25) at fs_hot_low |
