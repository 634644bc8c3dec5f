* controller stand-in that names the project root
.model cal_model d_cosim simulation="$ROOT/build/cosim/stub.so"
