* adc: wake-up, the eight-level DC sweep and the full-scale ends, and the active current
.include converter.inc
.model bench d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/adc.vvp"] delay=2n

.control
set num_threads=1
* ngspice's truncation tolerance of 1 with XSPICE parts in the deck: at 7 the step grew over the
* latch's regeneration and trapezoidal ringing held it balanced for the whole evaluation
save i(vsup) i(vrefp) i(vrefn) i(vcm) v(comp)
tran 5n 16.3u
* four whole conversions after the first data-ready, at 1 MS/s
meas tran supply avg i(vsup) from=6.5u to=10.5u
meas tran positive avg i(vrefp) from=6.5u to=10.5u
meas tran negative avg i(vrefn) from=6.5u to=10.5u
meas tran common avg i(vcm) from=6.5u to=10.5u
let active = (abs(supply) + abs(positive) + abs(negative) + abs(common)) * 1e6
echo "active_ua = $&active"
.endc
.end
