* integration setting of the whole-converter benches
* The latch regenerates from microvolts that the truncation-error control cannot see, so a step
* longer than its time constant (130 to 280 ps) rings it about balance. A sine on its own
* capacitor, for 16.25 ns after every rising clock edge that fires the comparator, holds the step
* near 165 ps there, and the loose truncation tolerance keeps the steps long everywhere else. The
* extracted core decides in up to 11 ns at ss_cold. The period divides the window and the clock
* period, so the sine starts and ends at zero.
.option xtrtol=7
bstep_hold step_hold 0 v=((time - 10n) - floor((time - 10n)/62.5n)*62.5n < 16.25n && v(comp_en) > 0.5*vdd) ? sin(6.283185307*time/1.25n) : 0
cstep_hold step_hold 0 1p
