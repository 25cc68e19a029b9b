* converge: wake-up, the first three codes of one level and the offset at the searched code,
* with the tighter reference
.include converter.inc
.include reference.inc
.model bench d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/converge.vvp"] delay=4.5n

.control
set num_threads=1
save v(comp)
tran 4n 8.4u
rusage traniter tranpoints rejected trantime
.endc
.end
