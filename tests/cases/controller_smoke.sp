controller smoke run through d_cosim

.param vdd=1.8
.param null_code=41.3
.include $ROOT/benches/controller.spice

vsupply vdd 0 {vdd}

* Clock and controls through 1 kOhm
vclock clock_source 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
rclock clock_source clk 1k
vsupply_ok supply_ok_source 0 PWL(0 0 1u 0 2u {vdd})
rsupply_ok supply_ok_source supply_ok 1k
vcore_ok core_ok_source 0 PWL(0 0 8.2u 0 8.25u {vdd})
rcore_ok core_ok_source core_ok 1k

* Comparator model
* The correction is the code read back from the trim lines, less half a step while hold is high.
bcomparator cmp_source 0 V = {vdd} * u({null_code} - (v(trim0) + 2*v(trim1) + 4*v(trim2)
+ + 8*v(trim3) + 16*v(trim4) + 32*v(trim5) - 0.5*v(hold)) / {vdd})
rcomparator cmp_source cmp 1k

xcontroller vdd 0 clk supply_ok core_ok cmp trim0 trim1 trim2 trim3 trim4 trim5 hold short strobe done
+ controller

.control
set num_threads=1
tran 10n 60u

* Measure at half of the 1.8 V supply
meas tran done_time when v(done)=0.9 rise=1
meas tran hold_fall when v(hold)=0.9 fall=1
meas tran short_fall when v(short)=0.9 fall=1
meas tran trim0_final find v(trim0) at=60u
meas tran trim1_final find v(trim1) at=60u
meas tran trim2_final find v(trim2) at=60u
meas tran trim3_final find v(trim3) at=60u
meas tran trim4_final find v(trim4) at=60u
meas tran trim5_final find v(trim5) at=60u

* Read back the code
let code = (trim0_final gt 0.9) + 2*(trim1_final gt 0.9) + 4*(trim2_final gt 0.9)
+ + 8*(trim3_final gt 0.9) + 16*(trim4_final gt 0.9) + 32*(trim5_final gt 0.9)
let expected_code = 41
let done_us = done_time * 1e6
let failures = 0

* Expect done 40 cycles after the first clock edge that sees core_ok
if abs(done_us - 47.5) gt 0.05
  let failures = failures + 1
end
if code ne expected_code
  let failures = failures + 1
end
if abs(short_fall - hold_fall - 1e-6) gt 10e-9
  let failures = failures + 1
end
echo done_us = $&done_us
echo code = $&code
echo expected_code = $&expected_code
echo smoke_failures = $&failures
.endc
.end
