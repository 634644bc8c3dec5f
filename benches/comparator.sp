comparator decision, kickback and supply current

.param cm=0.45 dv=0.5m

* supplies
vsupply vdd 0 {vdd}
vlogic logic 0 {vdd}

* strobe driver
* Four decisions of alternating sign, 1 us high and 3 us low so that the
* amplifier node settles over five time constants, then six at 1 MHz.
vclock clock 0 pwl(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0
+ 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0 9u 0 9.002u {vdd} 10u {vdd} 10.002u 0
+ 13u 0 13.002u {vdd} 14u {vdd} 14.002u 0
+ 17u 0 17.002u {vdd} 17.5u {vdd} 17.502u 0 18u 0 18.002u {vdd} 18.5u {vdd} 18.502u 0
+ 19u 0 19.002u {vdd} 19.5u {vdd} 19.502u 0 20u 0 20.002u {vdd} 20.5u {vdd} 20.502u 0
+ 21u 0 21.002u {vdd} 21.5u {vdd} 21.502u 0 22u 0 22.002u {vdd} 22.5u {vdd} 22.502u 0)
rclock clock clock_in 1k
xdrive_n1 clock_b clock_in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdrive_p1 clock_b clock_in logic logic sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_n2 strobe clock_b 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdrive_p2 strobe clock_b logic logic sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier output model
vbias bias 0 pwl(0 {cm+dv} 2u {cm+dv} 2.01u {cm-dv} 6u {cm-dv} 6.01u {cm+dv}
+ 10u {cm+dv} 10.01u {cm-dv})
ramp bias inp 2meg
camp inp 0 300f

* held pg node
cpg inn 0 5p
.ic v(inn)={cm} v(cmp)=0

* device under test
xdut vdd 0 inp inn strobe cmp comparator

* controller input load
xload_n cmp_b cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xload_p cmp_b cmp logic logic sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(strobe) v(cmp) v(inp) v(inn) i(vsupply)

.control
set num_threads=1
tran 0.1n 23u 0 2n

* Measure the resolution after each strobe edge
let half = vdd/2
meas tran fall_neg trig v(strobe) val=half rise=2 targ v(cmp) val=half fall=1
meas tran rise_pos trig v(strobe) val=half rise=3 targ v(cmp) val=half rise=2
meas tran fall_neg2 trig v(strobe) val=half rise=4 targ v(cmp) val=half fall=2
let resolve_pos_ns = rise_pos*1e9
let resolve_neg_ns = max(fall_neg, fall_neg2)*1e9
let resolve_ns = max(resolve_pos_ns, resolve_neg_ns)

* Read the held decisions before each next strobe
meas tran held1 find v(cmp) at=4.9u
meas tran held2 find v(cmp) at=8.9u
meas tran held3 find v(cmp) at=12.9u
meas tran held4 find v(cmp) at=16.9u
meas tran held5 find v(cmp) at=22.9u
let wrong = (held1 < half) + (held2 > half) + (held3 < half) + (held4 > half) + (held5 > half)

* Measure the kickback during the third decision
meas tran pg_before find v(inn) at=8.99u
meas tran pg_max max v(inn) from=9u to=10.5u
meas tran pg_min min v(inn) from=9u to=10.5u
meas tran pg_after find v(inn) at=12.99u
meas tran amp_before find v(inp) at=8.99u
meas tran amp_max max v(inp) from=9u to=10.5u
meas tran amp_min min v(inp) from=9u to=10.5u
let kick_mv = max(abs(pg_max - pg_before), abs(pg_min - pg_before))*1e3
let kick_step_mv = (pg_after - pg_before)*1e3
let kick_amp_mv = max(abs(amp_max - amp_before), abs(amp_min - amp_before))*1e3

* supply current
let isupply = -i(vsupply)
meas tran istatic avg isupply from=3.5u to=4.9u
meas tran iclocked avg isupply from=16.99u to=22.99u
let istatic_ua = istatic*1e6
let iavg_ua = iclocked*1e6

print resolve_ns resolve_pos_ns resolve_neg_ns wrong kick_mv kick_step_mv kick_amp_mv istatic_ua iavg_ua
.endc

.end
