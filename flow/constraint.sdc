# Calibration controller constraints

set clock_period 1000.0
set inputs [list cmp supply_ok core_ok]
set asynchronous [list supply_ok core_ok]

# Clock at 1 MHz
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load as in the analog top
# The data inputs come through sky130_fd_sc_hd__buf_1 cells of the analog top,
# and the clock gets the same weak drive. Each output drives one such buffer
# about 100 um away beside the macro.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Budget the ports at a fifth of the period
# The comparator output changes only after a strobe that this block launches,
# so 1 ns of its regeneration time stands as its earliest change.
set_input_delay -clock clk -max [expr {0.2 * $clock_period}] [get_ports $inputs]
set_input_delay -clock clk -min 1.0 [get_ports $inputs]
set_output_delay -clock clk -max [expr {0.2 * $clock_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Asynchronous supply_ok and core_ok enter through two-stage synchronisers
# inside, so only their setup and recovery bound is kept.
set_false_path -hold -from [get_ports $asynchronous]

# Derate cells and nets by 5%, early and late
# The derate sits here rather than in the final timing session, so that the
# flow's repairs see it too.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
