* trimdac: aux tap difference at every code 0 to 63, and the flip points at codes 0, 31, 32 and 63,
* with the real sampler, array and common mode in front of the comparator
.include converter.inc
.include setting.inc
.model bench d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trimdac.vvp"] delay=4.5n
baux auxdiff 0 v=v(xadc.xcore.auxp)-v(xadc.xcore.auxn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(auxdiff) v(comp)
tran 4n 15.9u
wrdata trimdac_taps.txt v(auxdiff)
rusage traniter tranpoints rejected trantime
.endc
.end
