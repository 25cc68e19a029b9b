* converge: wake-up, the first three codes of one level and the offset at the searched code
.include converter.inc
.model bench d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/converge.vvp"] delay=2n

.control
set num_threads=1
save v(comp)
tran 5n 8.3u
.endc
.end
