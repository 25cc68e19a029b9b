* trimdac: aux tap difference at every code 0 to 63, and the flip points at codes 0, 31, 32 and 63,
* with the real sampler, array and common mode in front of the comparator
.include converter.inc
.model bench d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trimdac.vvp"] delay=2n
baux auxdiff 0 v=v(xadc.xcore.auxp)-v(xadc.xcore.auxn)

.control
set num_threads=1
* ngspice's truncation tolerance of 1 with XSPICE parts in the deck: at 7 the step grew over the
* latch's regeneration and trapezoidal ringing held it balanced for the whole evaluation
set wr_singlescale
set wr_vecnames
save v(auxdiff) v(comp)
tran 5n 11u
wrdata trimdac_taps.txt v(auxdiff)
.endc
.end
