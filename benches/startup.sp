junctionref start-up from the zero-current and the full-current state
.include $ROOT/cells/junctionref_analog.spice

* supply ramp
vsup vdd 0 pwl(0 0 1u {vdd})

* controller levels at mid code, each through 1 kOhm
rlo lo 0 1k
rhi hi vdd 1k

* two macros, one for each starting state
xzero vdd 0 vref_zero ib1_zero ib2_zero lo lo lo lo lo hi lo lo lo
+ sok_zero cok_zero cmp_zero junctionref_analog
xfull vdd 0 vref_full ib1_full ib2_full lo lo lo lo lo hi lo lo lo
+ sok_full cok_full cmp_full junctionref_analog

* Clamps hold each pg through the ramp and let go at 1.2 us. Below the PMOS
* threshold the pg capacitor to vdd keeps xzero's pg at vdd.
vclamp_p gate_p 0 pwl(0 0 1.2u 0 1.21u {vdd})
vclamp_n gate_n 0 pwl(0 {vdd} 1.2u {vdd} 1.21u 0)
xclamp_p xzero.pg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xclamp_n xfull.pg gate_n 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loads
cl_zero vref_zero 0 10p
cl_full vref_full 0 10p
xl1_zero ib1_zero ib1_zero vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2_zero ib2_zero ib2_zero vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1_full ib1_full ib1_full vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2_full ib2_full ib2_full vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save v(vdd) v(vref_zero) v(vref_full) v(xzero.pg) v(xfull.pg) v(sok_zero) v(cok_zero) v(sok_full) v(cok_full)
.control
tran 10n 60u 0 20n

* pg just before the clamps let go
meas tran pg_zero_held_v find v(xzero.pg) at=1.19u
meas tran pg_full_held_v find v(xfull.pg) at=1.19u

* detector levels at the end
meas tran supply_ok_zero_v find v(sok_zero) at=60u
meas tran core_ok_zero_v find v(cok_zero) at=60u
meas tran supply_ok_full_v find v(sok_full) at=60u
meas tran core_ok_full_v find v(cok_full) at=60u

set wr_vecnames
set wr_singlescale
let vref_zero = v(vref_zero)
let vref_full = v(vref_full)
wrdata startup.data vref_zero vref_full
.endc
.end
