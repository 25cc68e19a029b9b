* trim: offsets at codes 31 and 32, +0.7 V converted and power-down, then the offset at the searched code
.include converter.inc
.model bench d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim.vvp"] delay=2n

.control
set num_threads=1
* ngspice's truncation tolerance of 1 with XSPICE parts in the deck: at 7 the step grew over the
* latch's regeneration and trapezoidal ringing held it balanced for the whole evaluation
save v(comp)
tran 5n 11.1u
.endc
.end
