* comparator decision time, supply current and kickback, on the drawn core's extracted netlist

.param period=62.5n half=31.25n start=5n edge=100p
.param step=0.78m big=10m
.param t1={start+period} t2={start+2*period} t3={start+3*period} t4={start+4*period} t5={start+5*period}

* supply, references at their pins, bias
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 1
Csupply vdd 0 100p
Vmeter vdd vdd_dut 0
Vrefp refp_source 0 {vrefp}
Rrefp refp_source vrefp 10
Crefp vrefp 0 10n
Vrefn refn_source 0 {vrefn}
Rrefn refn_source vrefn 10
Crefn vrefn 0 10n
Vcm cm_source 0 {vcm}
Rcm cm_source vcm 10
Ccm vcm 0 10n
Ibias vdd vbn 5u
XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim code 32, each bit through 100 ohm
Vtrim5 trim5_drive 0 {vdd}
Rtrim5 trim5_drive trim5 100
Rtrim4 0 trim4 100
Rtrim3 0 trim3 100
Rtrim2 0 trim2 100
Rtrim1 0 trim1 100
Rtrim0 0 trim0 100

* clock, six evaluations
Vclock clock_source 0 pwl(0 0
+ {start} 0 {start+edge} {vdd} {start+half} {vdd} {start+half+edge} 0
+ {t1} 0 {t1+edge} {vdd} {t1+half} {vdd} {t1+half+edge} 0
+ {t2} 0 {t2+edge} {vdd} {t2+half} {vdd} {t2+half+edge} 0
+ {t3} 0 {t3+edge} {vdd} {t3+half} {vdd} {t3+half+edge} 0
+ {t4} 0 {t4+edge} {vdd} {t4+half} {vdd} {t4+half+edge} 0
+ {t5} 0 {t5+edge} {vdd} {t5+half} {vdd} {t5+half+edge} 0)
Rclock clock_source clk 100

* Input 0.5 LSB either side of the flip, which sits at code 32's aux difference of one fine unit.
* Vcentre takes the tap difference read at the operating point, and the sign alternates from the
* second evaluation.
Vcentre centre 0 0
Vpattern pattern 0 pwl(0 {-big}
+ {t1-15n} {-big} {t1-14n} {step}
+ {t2-15n} {step} {t2-14n} {-step}
+ {t3-15n} {-step} {t3-14n} {step}
+ {t4-15n} {step} {t4-14n} {-step}
+ {t5-15n} {-step} {t5-14n} {step})
Binp inp_source 0 V = v(cm_source) + (v(centre) + v(pattern)) / 2
Binn inn_source 0 V = v(cm_source) - (v(centre) + v(pattern)) / 2
Rinp inp_source inp_bottom 100
Rinn inn_source inn_bottom 100
Carrayp inp_bottom inp 4.3p
Carrayn inn_bottom inn 4.3p

* the top plates float in conversion, so a large resistor only sets their DC level
Rtopp inp inp_source 1G
Rtopn inn inn_source 1G

xdut vdd_dut 0 inp inn clk vbn vrefp vrefn vcm 0 trim5 trim4 trim3 trim2 trim1 trim0 comp core
Cload comp 0 20f

.save v(vdd_source) v(clk) v(comp) v(xdut.auxp) v(xdut.auxn) i(vmeter)

.control
set num_threads=1

* aux difference with the clock low
op
let centre = v(xdut.auxp) - v(xdut.auxn)
let centre_mv = 1e3 * centre
echo "centre_mv = $&centre_mv"
alter vcentre dc = $&centre

tran 10p 390n

* each decision must land in its own evaluation with the right sign
let middle = v(vdd_source)[0] / 2
meas tran clock3 when v(clk)=$&middle rise=4
meas tran clock4 when v(clk)=$&middle rise=5
meas tran clock5 when v(clk)=$&middle rise=6
let window3 = clock3 + 20e-9
let window4 = clock4 + 20e-9
let window5 = clock5 + 20e-9
meas tran comp3 when v(comp)=$&middle rise=1 from=$&clock3 to=$&window3
meas tran comp4 when v(comp)=$&middle fall=1 from=$&clock4 to=$&window4
meas tran comp5 when v(comp)=$&middle rise=1 from=$&clock5 to=$&window5
let decision3 = comp3 - clock3
let decision4 = comp4 - clock4
let decision5 = comp5 - clock5
let decision_ns = 1e9 * max(decision3, max(decision4, decision5))

* supply current over two full evaluations, scaled by 11/16 for the sequencer's gating
meas tran current_total avg i(vmeter) from=$&clock3 to=$&clock5
let current_ua = 1e6 * current_total * 11 / 16

* aux disturbance 62 ns after the last decision, against the tap difference
let kick_time = comp5 + 62e-9
meas tran kick_p find v(xdut.auxp) at=$&kick_time
meas tran kick_n find v(xdut.auxn) at=$&kick_time
let kickback_uv = 1e6 * abs(kick_p - kick_n - centre)

echo "decision_ns = $&decision_ns"
echo "current_ua = $&current_ua"
echo "kickback_uv = $&kickback_uv"
rusage trantime
.endc

.end
