* cycle: the same inputs converted after two wake-ups with power-down between
.include converter.inc
.include setting.inc
.model bench d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cycle.vvp"] delay=4.5n

.control
set num_threads=1
save v(comp)
tran 4n 14.4u
rusage traniter tranpoints rejected trantime
.endc
.end
