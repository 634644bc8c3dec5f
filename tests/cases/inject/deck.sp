pair with a shift
.include $ROOT/cells/junctionref_analog.spice
*@ shift xdut.xpair pair g=gate_b $OFFSET
*@ shift xdut.xpair pair d=drain_b off
.control
*@ alter
.endc
.end
