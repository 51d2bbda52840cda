* ucpathage test deck, measure trigger above the ramp
* ---------------------------------------------------------------------------
* ngspice_failed_measure.sp    source of ngspice_failed_measure.log
* ---------------------------------------------------------------------------

* the ramp ends at 1.0 V, so the 1.5 V trigger is never reached
V1 in 0 pwl(0 0 1n 1.0)
R1 in out 1k
C1 out 0 1p

.control
tran 10p 5n
meas tran t_rise trig v(out) val=1.5 rise=1 targ v(out) val=1.6 rise=1
.endc
.end
