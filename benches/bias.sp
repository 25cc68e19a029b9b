* bias: start-up after power-down release and after a supply ramp, loaded by the core as in sar_analog
.include ../cells/sar_analog.spice
.option klu
* Trapezoidal integration rang about the settled current by 4% at every 2 ns point at sf_cold,
* which held it outside the 2% band for 3 us; Gear integration damps that.
.option method=gear

.param trelease=2u tramp=10u tstop=14u

* references at their pins, shared by both instances
vrefp refp_s 0 {vrefp}
rrefp refp_s vrefp 10
crefp vrefp 0 10n
vrefn refn_s 0 {vrefn}
rrefn refn_s vrefn 10
crefn vrefn 0 10n
vcm cm_s 0 {vcm}
rcm cm_s vcm 10
ccm vcm 0 10n

* Each instance is wired as in sar_analog: PD through the analog top's buffer, VBN over its 20 fF
* route into the core, whose comparator feeds its tail mirrors through its bias filter. The core's
* clock is idle and its trim code is 32.

* power-down released on a steady supply
vsup1 vdd1 0 {vdd}
vpd1 pd1s 0 pwl(0 {vdd} {trelease} {vdd} {trelease+200p} 0)
rpd1 pd1s pd1 100
xbuffer1 vdd1 0 pd1 pdi1 sar_analog_buffer
x1 vdd1 0 pdi1 vbn1 bias
cvbn1 vbn1 0 20f
xcore1 vdd1 0 vcm vcm 0 vbn1 vrefp vrefn vcm pdi1 vdd1 0 0 0 0 0 0 core

* supply ramp with power-down low
vsup2 vdd2 0 pwl(0 0 {tramp} {vdd})
vpd2 pd2s 0 0
rpd2 pd2s pd2 100
xbuffer2 vdd2 0 pd2 pdi2 sar_analog_buffer
x2 vdd2 0 pdi2 vbn2 bias
cvbn2 vbn2 0 20f
xcore2 vdd2 0 vcm vcm 0 vbn2 vrefp vrefn vcm pdi2 vdd2 0 0 0 0 0 0 core

* Readings. The bias current is that of a tail copy whose gate follows VBN through a unity source,
* and the comparator's tail current that of a copy at its filtered mirror gate, so neither adds load.
etail1 tail1_gate 0 vbn1 0 1
vtail1 vdd1 tail1 0
xtail1 tail1 tail1_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
etail2 tail2_gate 0 vbn2 0 1
vtail2 vdd2 tail2 0
xtail2 tail2 tail2_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
emirror1 mirror1_gate 0 xcore1.xcomparator.bias 0 1
vmirror1 vdd1 mirror1 0
xmirror1 mirror1 mirror1_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
emirror2 mirror2_gate 0 xcore2.xcomparator.bias 0 1
vmirror2 vdd2 mirror2 0
xmirror2 mirror2 mirror2_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Copies of M1, one M2, the kick device and the detector's pull-up at x1's own node voltages. The
* extracted netlist numbers its devices anew, so gm and the branch currents are read from these
* copies, which carry exactly their originals' currents while no mismatch is drawn.
evbloop vbloop_copy 0 x1.vbloop 0 1
evbp vbp_copy 0 x1.vbp 0 1
ers rs_copy 0 x1.rs 0 1
esense sense_copy 0 x1.sense 0 1
esup sup_copy 0 x1.sup 0 1
xm1copy vbloop_copy vbloop_copy 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2copy vbp_copy vbloop_copy rs_copy 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmstcopy vbp_copy sense_copy vbloop_copy 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsencopy sense_copy vbloop_copy sup_copy vdd1 sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
save i(vtail1) i(vtail2) i(vmirror1) i(vmirror2) v(vdd2) @m.xmstcopy.msky130_fd_pr__nfet_01v8[id] @m.xmsencopy.msky130_fd_pr__pfet_01v8[id] @m.xm1copy.msky130_fd_pr__nfet_01v8[gm] @m.xm2copy.msky130_fd_pr__nfet_01v8[gm] @m.xm2copy.msky130_fd_pr__nfet_01v8[id] v(x1.rs)
set wr_singlescale
set wr_vecnames
tran 2n 14u
let released = i(vtail1)
let ramped = i(vtail2)
let tail_released = i(vmirror1)
let tail_ramped = i(vmirror2)
wrdata bias_startup.txt released ramped tail_released tail_ramped v(vdd2)
let kick = @m.xmstcopy.msky130_fd_pr__nfet_01v8[id]
let detector = @m.xmsencopy.msky130_fd_pr__pfet_01v8[id]
let last = length(kick) - 1
let startup_branch_na = abs(kick[last]) * 1e9
let detector_na = abs(detector[last]) * 1e9
echo "startup_branch_na = $&startup_branch_na"
echo "detector_na = $&detector_na"
let gm1 = @m.xm1copy.msky130_fd_pr__nfet_01v8[gm]
let gm2 = 4 * @m.xm2copy.msky130_fd_pr__nfet_01v8[gm]
let rs = v(x1.rs) / (4 * @m.xm2copy.msky130_fd_pr__nfet_01v8[id])
let gain = gm2 / (1 + gm2 * rs) / gm1
let loop_gain = gain[last]
echo "loop_gain = $&loop_gain"
rusage trantime
.endc
.end
