junctionref supply rejection at mid code
.include $ROOT/cells/junctionref_analog.spice

* supply with a small-signal source
vsup vdd 0 dc {vdd} ac 1

* controller levels at mid code
vlo lo 0 0
vhi hi 0 {vdd}

* macro
xdut vdd 0 vref ib1 ib2 lo lo lo lo lo hi lo lo lo supply_ok core_ok cmp junctionref_analog

* loads, and a test current into VREF for its output impedance
cl vref 0 10p
itest 0 vref dc 0 ac 0
xl1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save v(vdd) v(vref) v(supply_ok) v(core_ok) v(xdut.pg)
.control

* Check the operating point. A core that did not start, or one in another
* state, has core_ok low or VREF out of its window, and its supply gain would
* mean nothing.
op
let vref_op = v(vref)
let pg_op = v(xdut.pg)
let core_ok_op = v(core_ok)
let half = v(vdd) / 2
echo "vref_op_v = $&vref_op"
echo "pg_op_v = $&pg_op"
if core_ok_op < half
  echo "error: core_ok is low at the operating point"
  quit 1
end
if vref_op < 1.14
  echo "error: VREF is $&vref_op V at the operating point, below its window"
  quit 1
end
if vref_op > 1.26
  echo "error: VREF is $&vref_op V at the operating point, above its window"
  quit 1
end

* Take the supply gain at 10 Hz, well below the loop's corner.
ac lin 1 10 10
let gain = mag(v(vref))
let psrr_db = -20 * log10(gain)
echo "psrr_db = $&psrr_db"

* take VREF's output impedance at 10 Hz with the supply quiet
alter @vsup[acmag] = 0
alter @itest[acmag] = 1
ac lin 1 10 10
let zout_kohm = mag(v(vref)) / 1e3
echo "zout_kohm = $&zout_kohm"
alter @itest[acmag] = 0
alter @vsup[acmag] = 1

* sweep the supply gain for the datasheet
ac dec 10 1 100meg
let psrr_curve = -20 * log10(mag(v(vref)))
set wr_vecnames
set wr_singlescale
wrdata psrr.data psrr_curve
.endc
.end
