* comparator decision time and supply current, on the drawn core's extracted netlist

.param period=62.5n half=31.25n start=5n edge=100p
.param step=0.78m big=10m
.param t1={start+period} t2={start+2*period} t3={start+3*period}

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

* clock, four evaluations
Vclock clock_source 0 pwl(0 0
+ {start} 0 {start+edge} {vdd} {start+half} {vdd} {start+half+edge} 0
+ {t1} 0 {t1+edge} {vdd} {t1+half} {vdd} {t1+half+edge} 0
+ {t2} 0 {t2+edge} {vdd} {t2+half} {vdd} {t2+half+edge} 0
+ {t3} 0 {t3+edge} {vdd} {t3+half} {vdd} {t3+half+edge} 0)
Rclock clock_source clk 100

* Input 0.5 LSB either side of the flip point, which the control section bisects first with the
* pattern off. The pattern starts 10 mV below the flip and alternates from the second evaluation.
Vcentre centre 0 0
Von pattern_on 0 0
Vpattern pattern 0 pwl(0 {-big}
+ {t1-15n} {-big} {t1-14n} {step}
+ {t2-15n} {step} {t2-14n} {-step}
+ {t3-15n} {-step} {t3-14n} {step})
Binp inp_source 0 V = v(cm_source) + (v(centre) + v(pattern_on) * v(pattern)) / 2
Binn inn_source 0 V = v(cm_source) - (v(centre) + v(pattern_on) * v(pattern)) / 2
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

* flip point: the second decision in a bisection over 4 mV either side of code 32's tap difference,
* 0.03 mV wide after eight runs
op
let taps = v(xdut.auxp) - v(xdut.auxn)
let lower = taps - 4e-3
let upper = taps + 4e-3
let half_supply = v(vdd_source) / 2
set half_supply = "$&half_supply"
set low = "$&lower"
set high = "$&upper"
set bracketed = 1
set trial = "$low"
set first = -1
set checked = 0
repeat 10
  alter vcentre dc = $trial
  tran 50p 84n
  meas tran level find v(comp) at=83n
  let decided = level gt $half_supply
  set decided = "$&decided"
  if $first < 0
    set first = "$decided"
    set trial = "$high"
  else
    if $checked = 0
      set checked = 1
      if $decided = $first
        set bracketed = 0
        echo "Error: the flip point lies more than 4 mV from code 32's tap difference"
        break
      end
    else
      if $decided = $first
        set low = "$trial"
      else
        set high = "$trial"
      end
    end
  end
  if $checked = 1
    let middle = ($low + $high) / 2
    set trial = "$&middle"
  end
end
let flip = ($low + $high) / 2
let flip_mv = 1e3 * flip
echo "flip_mv = $&flip_mv"
set flip = "$&flip"

* decisions for 0.5 LSB either side of the flip
alter vcentre dc = $flip
alter von dc = 1
tran 10p 270n
let middle = v(vdd_source)[0] / 2
meas tran clock1 when v(clk)=$&middle rise=2
meas tran clock2 when v(clk)=$&middle rise=3
meas tran clock3 when v(clk)=$&middle rise=4
let window1 = clock1 + 20e-9
let window2 = clock2 + 20e-9
let window3 = clock3 + 20e-9
meas tran comp1 when v(comp)=$&middle rise=1 from=$&clock1 to=$&window1
meas tran comp2 when v(comp)=$&middle fall=1 from=$&clock2 to=$&window2
meas tran comp3 when v(comp)=$&middle rise=1 from=$&clock3 to=$&window3
let decision1 = comp1 - clock1
let decision2 = comp2 - clock2
let decision3 = comp3 - clock3
let decision_ns = 1e9 * max(decision1, max(decision2, decision3))

* supply current over two full evaluations, scaled by 11/16 for the sequencer's gating
meas tran current_total avg i(vmeter) from=$&clock1 to=$&clock3
let current_ua = 1e6 * current_total * 11 / 16

if $bracketed = 1
  echo "decision_ns = $&decision_ns"
  echo "current_ua = $&current_ua"
end
rusage trantime
.endc

.end
