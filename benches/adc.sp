* adc: wake-up, the eight-level DC sweep and the full-scale ends, and the active current
.include converter.inc
.include setting.inc
.model bench d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/adc.vvp"] delay=4.5n

.control
set num_threads=1
save i(vsup) i(vrefp) i(vrefn) i(vcm) v(comp)
tran 4n 16.3u
* four whole conversions after the first data-ready, at 1 MS/s
meas tran supply avg i(vsup) from=6.5u to=10.5u
meas tran positive avg i(vrefp) from=6.5u to=10.5u
meas tran negative avg i(vrefn) from=6.5u to=10.5u
meas tran common avg i(vcm) from=6.5u to=10.5u
let active = (abs(supply) + abs(positive) + abs(negative) + abs(common)) * 1e6
echo "active_ua = $&active"
rusage traniter tranpoints rejected trantime
.endc
.end
