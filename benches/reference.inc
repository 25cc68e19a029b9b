* reference for the integration setting: reltol ten times tighter and the step near 12 ps for
* 16.5 ns after every rising clock edge that fires the comparator
.option reltol=1e-4
bstep_hold step_hold 0 v=((time - 10n) - floor((time - 10n)/62.5n)*62.5n < 16.5n && v(comp_en) > 0.5*vdd) ? sin(6.283185307*time/0.5n) : 0
cstep_hold step_hold 0 1p
