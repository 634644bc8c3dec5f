* RC settling record for the power-up and start-up measurements

* VREF charges from 0 V toward 1.2 V with a 2 us time constant from 2 us, so it
* is within 2 mV of its final value at 14.79 us and enters 1.14 V at 7.99 us.
* VREF_FULL falls from 1.6 V toward 1.2 V from 2 us and enters 1.26 V at 5.79 us.
* DONE rises through 0.9 V at 10.005 us.
vzero src_zero 0 pwl(0 0 2u 0 2.001u 1.2)
rzero src_zero vref 2k
czero vref 0 1n

vfull src_full 0 pwl(0 1.6 2u 1.6 2.001u 1.2)
rfull src_full vref_full 2k
cfull vref_full 0 1n ic=1.6

vdone done 0 pwl(0 0 10u 0 10.01u 1.8)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50n 30u 0 50n uic
wrdata powerup_rc.data vref done vref_full
.endc
.end
