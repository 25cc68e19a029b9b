* override: the offset at the searched code, then at forced codes one step above and below
.include converter.inc
.model bench d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/override.vvp"] delay=2n

.control
* keep the analog truncation tolerance: the bridges and d_cosim are digital, and ngspice would otherwise cut trtol to 1
set xtrtol=7
save v(comp)
tran 2n 11.6u
.endc
.end
