* ucpathage latch ${kind} of ${cell} at ${corner}
* ---------------------------------------------------------------------------
* latch.sp    latch runs, the state set before each measured edge
* ---------------------------------------------------------------------------

* models of process ${process}
${models}

.include ${netlist}
.temp ${temp}

* the enable closes at close, opens at open and closes again at reclose, each
* edge espan between its slew thresholds, and the data moves at data
.param close=${close} open=${open} reclose=${reclose} espan=${espan}
.param data=${data} dspan=${dspan} drise=1 dstart=0 dend=${vdd} cload=${cload}

* supplies
${supplies}

* The enable is three single edges in series over an offset of -vdd, so that
* a pulse narrower than its edges is a runt, as on a real net.
Vclose   ENABLE E1 ${close_pwl}
Vopen    E1     E2 ${open_pwl}
Vreclose E2     E3 ${reclose_pwl}
Voffset  E3     0  ${offset}

* data
Vdata DATA 0 ${data_pwl}
Xcell ${ports} ${cell}
Cload OUT 0 {cload}

.control
set wr_singlescale
set wr_vecnames
${runs}
.endc
.end
