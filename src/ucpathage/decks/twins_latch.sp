* ucpathage twins of ${cell} ${related} to ${pin} at ${corner}, slew ${slew}, load ${load}
* ---------------------------------------------------------------------------
* twins_latch.sp    latch instances on one enable and one data source
* ---------------------------------------------------------------------------

* models of process ${process}
${models}

${subcircuits}
.temp ${temp}

* the enable closes at close, opens at open and closes again at reclose, each
* edge espan between its slew thresholds, and the data moves at data
.param close=${close} open=${open} reclose=${reclose} espan=${espan}
.param data=${data} dspan=${dspan} drise=1 dstart=0 dend=${vdd} cload=${cload}

* supplies
${supplies}

* the enable's three edges in series over -vdd, as in the latch's row decks
Vclose   ENABLE E1 ${close_pwl}
Vopen    E1     E2 ${open_pwl}
Vreclose E2     E3 ${reclose_pwl}
Voffset  E3     0  ${offset}

* data
Vdata DATA 0 ${data_pwl}

* one instance a netlist, each into its own equal load
${instances}

.control
set wr_singlescale
set wr_vecnames
${runs}
.endc
.end
