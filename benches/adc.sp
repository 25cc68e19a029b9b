* adc: wake-up, the eight-level DC sweep and the full-scale ends, and the active current
.include converter.inc
.model bench d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/adc.vvp"] delay=2n

.control
* keep the analog truncation tolerance: the bridges and d_cosim are digital, and ngspice would otherwise cut trtol to 1
set xtrtol=7
save i(vsup) i(vrefp) i(vrefn) i(vcm) v(comp)
tran 2n 16.5u
* four whole conversions after the first data-ready, at 1 MS/s
meas tran supply avg i(vsup) from=7u to=11u
meas tran positive avg i(vrefp) from=7u to=11u
meas tran negative avg i(vrefn) from=7u to=11u
meas tran common avg i(vcm) from=7u to=11u
let active = (abs(supply) + abs(positive) + abs(negative) + abs(common)) * 1e6
echo "active_ua = $&active"
.endc
.end
