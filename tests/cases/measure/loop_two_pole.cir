* Two-pole loop with a Middlebrook probe

* Loop gain is 1000 with poles at 1 kHz and 1 MHz once the 1k output resistance
* drives the 10k input, so the phase margin is 51.90 degrees at 786.2 kHz.
.param pi = 3.14159265358979
.param gain_open = 1100
.param pole_one = 1k
.param pole_two = 1meg
.param r_one = 1.1meg
.param r_two = 1k

* Amplifier macro with an inverting first stage
.subckt two_pole in out
g1 n1 0 in 0 {gain_open/r_one}
r1 n1 0 {r_one}
c1 n1 0 {1/(2*pi*pole_one*r_one)}
g2 0 n2 n1 0 {1/r_two}
r2 n2 0 {r_two}
c2 n2 0 {1/(2*pi*pole_two*r_two)}
e3 n3 0 n2 0 1
rout n3 out 1k
.ends

* Voltage injection between the return and forward sides
xamp_v fwd_v ret_v two_pole
rin_v fwd_v 0 10k
vinj fwd_v ret_v dc 0 ac 1

* Current injection into the joined node, with a 0 V ammeter on each side
* Both ammeters point around the loop, from the return side toward the forward
* side, so Ti = -i(vret)/i(vfwd). Here Tv = 1.1 T + 0.1 and Ti = 11 T + 10.
xamp_i fwd_i ret_i two_pole
rin_i fwd_i 0 10k
vret ret_i node_i dc 0
vfwd node_i fwd_i dc 0
iinj 0 node_i dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10 100meg
let vf = v(fwd_v)
let vr = v(ret_v)
let if = i(vfwd)
let ir = i(vret)
wrdata loop_two_pole.data vf vr if ir
.endc
.end
