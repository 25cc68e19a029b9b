* cycle: the same inputs converted after two wake-ups with power-down between
.include converter.inc
.model bench d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cycle.vvp"] delay=2n

.control
* keep the analog truncation tolerance: the bridges and d_cosim are digital, and ngspice would otherwise cut trtol to 1
set xtrtol=7
save v(comp)
tran 2n 16.8u
.endc
.end
