* cycle: the same inputs converted after two wake-ups with power-down between
.include converter.inc
.model bench d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cycle.vvp"] delay=2n

.control
set num_threads=1
* ngspice's truncation tolerance of 1 with XSPICE parts in the deck: at 7 the step grew over the
* latch's regeneration and trapezoidal ringing held it balanced for the whole evaluation
save v(comp)
tran 5n 16.3u
.endc
.end
