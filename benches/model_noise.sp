* model bench: comparator input-referred noise, with and without the aux gates' tap resistors,
* an estimate from a linear noise analysis
.include ../cells/comparator.spice

* ngspice refuses a noise analysis under KLU
.options sparse

.param edge=100p step=0.78m

Vsupply vdd 0 {vdd}
Vcm vcm 0 {vcm}

* noise copy, evaluating. The integration nodes and latch outputs are held at
* their integration-phase levels through inductors that open at every noise
* frequency, so the copy integrates as it does before the latch regenerates.
Ibias vdd vbn 5u
XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsignal inp vcm dc 0 ac 1
Rauxp vcm auxp 40k
Rauxn vcm auxn 40k
Cauxp auxp 0 0.25p
Cauxn auxn 0 0.25p
xnoise vdd 0 inp vcm auxp auxn vdd vbn comp comparator
Cload comp 0 20f
Vhold hold 0 {vdd-0.3}
Lholdp hold xnoise.sp 1e9
Lholdn hold xnoise.sn 1e9
Loutp vdd xnoise.xp 1e9
Loutn vdd xnoise.xn 1e9

* timing copy, one evaluation, to find how long the integration lasts
Ibiastime vdd vbntime 5u
XMbiastime vbntime vbntime 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vinptime inptime 0 {vcm+step/2}
Vinntime inntime 0 {vcm-step/2}
Rauxptime vcm auxptime 40k
Rauxntime vcm auxntime 40k
Cauxptime auxptime 0 0.25p
Cauxntime auxntime 0 0.25p
Vclock clock_source 0 pulse(0 {vdd} 20n {edge} {edge} 31.25n 62.5n)
Rclock clock_source clk 100
xtime vdd 0 inptime inntime auxptime auxntime clk vbntime comptime comparator
Cloadtime comptime 0 20f

* start the output latches decided, not metastable
.nodeset v(comp)=0 v(xnoise.compb)={vdd} v(comptime)=0 v(xtime.compb)={vdd}

.save v(vdd) v(clk) v(xtime.xp) v(xtime.xn)

.control
set num_threads=1

* integration time: clock edge to the latch outputs' mean 150 mV below the supply.
* The hold inductors are shorted for this run, because at 1e9 H they stall the
* transient time step.
alter lholdp = 1e-9
alter lholdn = 1e-9
alter loutp = 1e-9
alter loutn = 1e-9
tran 10p 40n
let supply = v(vdd)[0]
let middle = supply / 2
let threshold = supply - 0.15
let outputs = (v(xtime.xp) + v(xtime.xn)) / 2
meas tran clock_edge when v(clk)=$&middle rise=1
meas tran regeneration when outputs=$&threshold fall=1
let integration_ns = 1e9 * (regeneration - clock_edge)
set integration = "$&integration_ns"

* Input-referred density from 1 kHz, weighted by the integrator's sinc^2 response, whose
* equivalent noise bandwidth for a white density is 1/(2*T). The first run holds every source;
* the second silences the tap resistors, so it leaves the comparator's own noise.
alter lholdp = 1e9
alter lholdn = 1e9
alter loutp = 1e9
alter loutn = 1e9
save all
foreach noisy 1 0
  alter rauxp noisy=$noisy
  alter rauxn noisy=$noisy
  noise v(xnoise.sp, xnoise.sn) vsignal dec 40 1k 20g
  if $noisy = 1
    setplot noise1
  else
    setplot noise3
  end
  let frequency_hz = real(frequency)
  let density = real(inoise_spectrum)
  let argument = pi * frequency_hz * $integration * 1e-9
  let weight = (sin(argument) / argument)^2
  let weighted = density * density * weight
  let count = length(frequency_hz)
  let last = count - 1
  let before = last - 1
  let width = frequency_hz[1,$&last] - frequency_hz[0,$&before]
  let height = (weighted[1,$&last] + weighted[0,$&before]) / 2
  let variance = mean(width * height) * (count - 1)
  let noise_uv = 1e6 * sqrt(variance)
  if $noisy = 1
    echo "noise_total_uv = $&noise_uv"
  else
    echo "noise_comparator_uv = $&noise_uv"
  end
end

echo "integration_ns = $integration"
rusage trantime
.endc

.end
