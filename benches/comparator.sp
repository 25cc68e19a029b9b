* comparator decision time, supply current and kickback
.include ../cells/comparator.spice

.param period=62.5n half=31.25n start=5n edge=100p
.param step=0.78m big=10m
.param t1={start+period} t2={start+2*period} t3={start+3*period} t4={start+4*period} t5={start+5*period}

* supply, reference common mode and bias
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 1
Csupply vdd 0 100p
Vmeter vdd vdd_dut 0
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 10
Ccm vcm 0 10n
Ibias vdd vbn 5u
XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock, six evaluations then held low
Vclock clock_source 0 pwl(0 0
+ {start} 0 {start+edge} {vdd} {start+half} {vdd} {start+half+edge} 0
+ {t1} 0 {t1+edge} {vdd} {t1+half} {vdd} {t1+half+edge} 0
+ {t2} 0 {t2+edge} {vdd} {t2+half} {vdd} {t2+half+edge} 0
+ {t3} 0 {t3+edge} {vdd} {t3+half} {vdd} {t3+half+edge} 0
+ {t4} 0 {t4+edge} {vdd} {t4+half} {vdd} {t4+half+edge} 0
+ {t5} 0 {t5+edge} {vdd} {t5+half} {vdd} {t5+half+edge} 0)
Rclock clock_source clk 100

* input through the array capacitance, sign alternating from the second evaluation
Vinp inp_source 0 pwl(0 {vcm-big/2}
+ {t1-15n} {vcm-big/2} {t1-14n} {vcm+step/2}
+ {t2-15n} {vcm+step/2} {t2-14n} {vcm-step/2}
+ {t3-15n} {vcm-step/2} {t3-14n} {vcm+step/2}
+ {t4-15n} {vcm+step/2} {t4-14n} {vcm-step/2}
+ {t5-15n} {vcm-step/2} {t5-14n} {vcm+step/2})
Vinn inn_source 0 pwl(0 {vcm+big/2}
+ {t1-15n} {vcm+big/2} {t1-14n} {vcm-step/2}
+ {t2-15n} {vcm-step/2} {t2-14n} {vcm+step/2}
+ {t3-15n} {vcm+step/2} {t3-14n} {vcm-step/2}
+ {t4-15n} {vcm-step/2} {t4-14n} {vcm+step/2}
+ {t5-15n} {vcm+step/2} {t5-14n} {vcm-step/2})
Rinp inp_source inp_bottom 100
Rinn inn_source inn_bottom 100
Carrayp inp_bottom inp 4.3p
Carrayn inn_bottom inn 4.3p

* the top plates float in conversion, so a large resistor only sets their DC level
Rtopp inp inp_source 1G
Rtopn inn inn_source 1G

* trim inputs at zero code offset
Rauxp vcm auxp 40k
Rauxn vcm auxn 40k
Cauxp auxp 0 0.25p
Cauxn auxn 0 0.25p

xdut vdd_dut 0 inp inn auxp auxn clk vbn comp comparator
Cload comp 0 20f

* power-down copy: bias and clock low
Vmeteroff vdd vdd_off 0
xoff vdd_off 0 vcm vcm vcm vcm 0 0 comp_off comparator
Cloadoff comp_off 0 20f

.tran 10p 2.6u
.save v(vdd_source) v(clk) v(comp) v(auxp) v(auxn) i(vmeter) i(vmeteroff)

.control
set num_threads=1
run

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

* supply current over four full evaluations, scaled by 11/16 for the sequencer's gating
let cycle_start = clock3 - 2 * 62.5e-9
meas tran current_total avg i(vmeter) from=$&cycle_start to=$&clock5
let current_ua = 1e6 * current_total * 11 / 16

* idle with the clock held low, and power-down leakage
let reset_start = clock5 + 2.1e-6
let reset_stop = clock5 + 2.2e-6
meas tran idle_total avg i(vmeter) from=$&reset_start to=$&reset_stop
meas tran off_total avg i(vmeteroff) from=$&reset_start to=$&reset_stop
let idle_na = 1e9 * idle_total
let powerdown_na = 1e9 * off_total

* differential trim-gate disturbance 62 ns after the last decision, clock held low
let kick_time = comp5 + 62e-9
meas tran kick_p find v(auxp) at=$&kick_time
meas tran kick_n find v(auxn) at=$&kick_time
let kickback_uv = 1e6 * abs(kick_p - kick_n)

echo "decision_ns = $&decision_ns"
echo "current_ua = $&current_ua"
echo "kickback_uv = $&kickback_uv"
echo "idle_na = $&idle_na"
echo "powerdown_na = $&powerdown_na"
rusage trantime
.endc

.end
