* Divider with a curved temperature coefficient for the tempco measurement

* The top resistor is 10k (1 - 1e-4 dT + 2e-6 dT^2) with dT = T - 27, so VREF
* peaks at 52 C. Both 52 C and 27 C fall between sweep points.
vsupply supply 0 dc 2.4
rtop supply out 10k tc1=-1e-4 tc2=2e-6
rbottom out 0 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp -40 125 5
let vref = v(out)
wrdata tempco_divider.data vref
.endc
.end
