* ucpathage test deck, call of an undefined subcircuit
* ---------------------------------------------------------------------------
* ngspice_error.sp    source of ngspice_error.log
* ---------------------------------------------------------------------------

V1 in 0 1.8
Xmissing in out 0 no_such_cell
R1 out 0 1k

.control
op
print v(out)
.endc
.end
