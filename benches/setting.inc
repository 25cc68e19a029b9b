* integration setting of the whole-converter benches
* The latch regenerates from microvolts that the truncation-error control cannot see, so a step
* longer than its time constant (130 to 280 ps) rings it about balance. A sine on its own
* capacitor holds the step down from every rising clock edge that fires the comparator, and the
* loose truncation tolerance keeps the steps long everywhere else. The window ends 16.25 ns after the
* edge, past the extracted core's slowest decision (11 ns at ss_cold), on a whole number of periods.
* Above 0 C the sine has a 0.625 ns period (a step near 80 ps) and fades once the latch nodes have
* split by a few hundred millivolts, so the fine step lasts only until the decision. Cold, where the
* latch decides last and the fade would hold the fine step longest, a 1.25 ns sine through the whole
* window costs less, and the tighter reference confirms both where each is used.
* xcomparator_xp and xcomparator_xn are the latch nodes as the extracted core names them.
.option xtrtol=7
bstep_hold step_hold 0 v=((time - 10n) - floor((time - 10n)/62.5n)*62.5n < 16.25n && v(comp_en) > 0.5*vdd)
+ ? (temper < 0 ? sin(6.283185307*time/1.25n)
+ : sin(6.283185307*time/0.625n) * exp(-((v(xadc.xcore.xcomparator_xp) - v(xadc.xcore.xcomparator_xn))/0.15)^2)) : 0
cstep_hold step_hold 0 1p
