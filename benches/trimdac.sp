* trimdac: aux tap difference at every code 0 to 63, and the flip points at codes 0, 31, 32 and 63,
* with the real sampler, array and common mode in front of the comparator
.include converter.inc
.model bench d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trimdac.vvp"] delay=2n
baux auxdiff 0 v=v(xadc.xcore.auxp)-v(xadc.xcore.auxn)

.control
* keep the analog truncation tolerance: the bridges and d_cosim are digital, and ngspice would otherwise cut trtol to 1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(auxdiff) v(comp)
tran 2n 17.3u
wrdata trimdac_taps.txt v(auxdiff)
.endc
.end
