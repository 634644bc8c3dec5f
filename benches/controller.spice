* Calibration controller through d_cosim

.subckt controller vdd vss clk supply_ok core_ok cmp trim0 trim1 trim2 trim3 trim4 trim5 hold short strobe done

* Input bridges
ainputs [%vd(cmp vss) %vd(core_ok vss) %vd(supply_ok vss) %vd(clk vss)]
+ [cmp_d core_d supply_d clk_d] input_bridge
.model input_bridge adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
+ rise_delay=1e-10 fall_delay=1e-10

* Verilated controller
* The vector order is MSB first, so cmp leads the inputs and done leads the outputs.
acal [cmp_d core_d supply_d clk_d]
+ [done_d strobe_d short_d hold_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] cal_model
.model cal_model d_cosim simulation="$ROOT/build/cosim/junctionref_cal_cosim.so" delay=1e-10

* Output bridges
aoutputs [done_d strobe_d short_d hold_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [%vd(done_v vss) %vd(strobe_v vss) %vd(short_v vss) %vd(hold_v vss) %vd(trim5_v vss)
+ %vd(trim4_v vss) %vd(trim3_v vss) %vd(trim2_v vss) %vd(trim1_v vss) %vd(trim0_v vss)] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1e-15 t_rise=1e-9 t_fall=1e-9

* Output drivers
rdone done_v done 100
rstrobe strobe_v strobe 100
rshort short_v short 100
rhold hold_v hold 100
rtrim5 trim5_v trim5 100
rtrim4 trim4_v trim4 100
rtrim3 trim3_v trim3 100
rtrim2 trim2_v trim2 100
rtrim1 trim1_v trim1 100
rtrim0 trim0_v trim0 100

.ends controller
