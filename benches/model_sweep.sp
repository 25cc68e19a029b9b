* model bench: one wake-up and the eight sweep levels on transistors
.include converter.inc
.include setting.inc
* The model bench adds .model bench (the compiled tester, with or without +override_code) and
* .csparam stop_time, which ends the run just after the eighth data-ready.

.control
set num_threads=1
save v(comp)
tran 4n $&stop_time
rusage traniter tranpoints rejected trantime
.endc
.end
