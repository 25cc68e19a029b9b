* trim: the wake-up's search, then the offset at the searched code
.include converter.inc
.include setting.inc
.model bench d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim.vvp"] delay=4.5n

.control
set num_threads=1
save v(comp)
tran 4n 5.2u
rusage traniter tranpoints rejected trantime
.endc
.end
