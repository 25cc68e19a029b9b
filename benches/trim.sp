* trim: offsets at codes 31 and 32, +0.7 V converted and power-down, then the offset at the searched code
.include converter.inc
.model bench d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim.vvp"] delay=2n

.control
* keep the analog truncation tolerance: the bridges and d_cosim are digital, and ngspice would otherwise cut trtol to 1
set xtrtol=7
save v(comp)
tran 2n 13.6u
.endc
.end
