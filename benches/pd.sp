* pd: supply and reference current of sar_analog in power-down, bias inside, clock running
.option klu
.include ../cells/sar_analog.spice
vsup vdd 0 {vdd}
vrefp refp_s 0 {vrefp}
rrefp refp_s vrefp 10
crefp vrefp 0 10n
vrefn refn_s 0 {vrefn}
rrefn refn_s vrefn 10
crefn vrefn 0 10n
vcm cm_s 0 {vcm}
rcm cm_s vcm 10
ccm vcm 0 10n
vclk clk_s 0 pulse(0 {vdd} 10n 200p 200p 31.05n 62.5n)
rclk clk_s clk 50

* power-down values of the sequencer's outputs, through 100 ohm
vhigh high_s 0 {vdd}
rhigh high_s high 100
vlow low_s 0 0
rlow low_s low 100

* input at +0.7 V differential, 100 ohm a side
vinp inp_s 0 {vcm + 0.35}
vinn inn_s 0 {vcm - 0.35}
rinp inp_s vinp 100
rinn inn_s vinn 100

xadc vdd 0 vrefp vrefn vcm vinp vinn clk high high high low
+ low low low low low low low low low low low low low low low low low low
+ high low low low low low comp sar_analog
ccomp comp 0 10f

.control
set num_threads=1
save i(vsup) i(vrefp) i(vrefn) i(vcm)
tran 5n 3u
* after a microsecond to settle, two microseconds of 32 clock cycles each
meas tran supply avg i(vsup) from=1u to=3u
meas tran positive avg i(vrefp) from=1u to=3u
meas tran negative avg i(vrefn) from=1u to=3u
meas tran common avg i(vcm) from=1u to=3u
let total = (abs(supply) + abs(positive) + abs(negative) + abs(common)) * 1e6
echo "current_ua = $&total"
rusage trantime
.endc
.end
