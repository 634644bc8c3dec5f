junctionref start-up from the zero-current and the full-current state
.include $ROOT/cells/junctionref_analog.spice

* Loosen the charge tolerance
* The kit's default of 1e-14 C makes the fF nodes of the logic buffers set the
* time step through the whole run.
.option chgtol=1e-13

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

* a third macro held at about twice the nominal current, where VREF sits near
* 1.6 V, the state that takes longest to leave
xhigh vdd 0 vref_high ib1_high ib2_high lo lo lo lo lo hi lo lo lo
+ sok_high cok_high cmp_high junctionref_analog

* The same two states with the start-up circuit's pg drivers shifted off by
* 2 V, a test condition. The macro must leave each state much later without them.
xzero_alone vdd 0 vref_zero_alone ib1_zero_alone ib2_zero_alone lo lo lo lo lo hi lo lo lo
+ sok_zero_alone cok_zero_alone cmp_zero_alone junctionref_analog
xfull_alone vdd 0 vref_full_alone ib1_full_alone ib2_full_alone lo lo lo lo lo hi lo lo lo
+ sok_full_alone cok_full_alone cmp_full_alone junctionref_analog
*@ shift xzero_alone.xstart startup d=pg off
*@ shift xfull_alone.xstart startup d=pg off

* Clamps hold each pg through the ramp and let go at 1.2 us. Below the PMOS
* threshold the pg capacitor to vdd keeps xzero's pg at vdd.
vclamp_p gate_p 0 pwl(0 0 1.2u 0 1.21u {vdd})
vclamp_n gate_n 0 pwl(0 {vdd} 1.2u {vdd} 1.21u 0)
xclamp_p xzero.pg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xclamp_n xfull.pg gate_n 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* A bank unit carrying 10 uA sets the level that holds xhigh's pg, buffered so
* that the clamp overrides the amplifier. The clamp lets go at 8 us, once the
* 10 pF on VREF has charged to the held level.
ihigh high_bias 0 10u
xhigh_bias high_bias high_bias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
ehigh high_level 0 high_bias 0 1
vclamp_high gate_high 0 pwl(0 {vdd} 8u {vdd} 8.01u 0)
xclamp_high xhigh.pg gate_high high_level 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xclamp_p_alone xzero_alone.pg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xclamp_n_alone xfull_alone.pg gate_n 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loads
cl_zero vref_zero 0 10p
cl_full vref_full 0 10p
cl_high vref_high 0 10p
cl_zero_alone vref_zero_alone 0 10p
cl_full_alone vref_full_alone 0 10p
xl1_zero ib1_zero ib1_zero vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2_zero ib2_zero ib2_zero vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1_full ib1_full ib1_full vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2_full ib2_full ib2_full vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1_high ib1_high ib1_high vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2_high ib2_high ib2_high vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1_zero_alone ib1_zero_alone ib1_zero_alone vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2_zero_alone ib2_zero_alone ib2_zero_alone vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1_full_alone ib1_full_alone ib1_full_alone vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2_full_alone ib2_full_alone ib2_full_alone vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save v(vdd) v(vref_zero) v(vref_full) v(xzero.pg) v(xfull.pg) v(sok_zero) v(cok_zero) v(sok_full) v(cok_full)
+ v(vref_zero_alone) v(vref_full_alone) v(vref_high) v(xhigh.pg)
.control
set num_threads=1

* shift the drivers off
*@ alter

* Run past the 100 us limit, so that a state never left reads as a bound above it
* A 250 ns step limit moved every start-up time by under 0.05 us from a 20 ns one
* at tt, for half the time.
tran 10n 105u 0 250n

* read pg just before the clamps let go
meas tran pg_zero_held_v find v(xzero.pg) at=1.19u
meas tran pg_full_held_v find v(xfull.pg) at=1.19u
meas tran vref_high_held_v find v(vref_high) at=7.99u

* read the detector levels at the end
meas tran supply_ok_zero_v find v(sok_zero) at=100u
meas tran core_ok_zero_v find v(cok_zero) at=100u
meas tran supply_ok_full_v find v(sok_full) at=100u
meas tran core_ok_full_v find v(cok_full) at=100u

set wr_vecnames
set wr_singlescale
let vref_zero = v(vref_zero)
let vref_full = v(vref_full)
let vref_zero_alone = v(vref_zero_alone)
let vref_full_alone = v(vref_full_alone)
let vref_high = v(vref_high)
wrdata startup.data vref_zero vref_full vref_zero_alone vref_full_alone vref_high
.endc
.end
