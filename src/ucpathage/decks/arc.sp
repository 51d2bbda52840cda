* ucpathage arc row ${cell} ${related} to ${pin} at ${corner}, slew ${slew}
* ---------------------------------------------------------------------------
* arc.sp    one table row of one arc, both output edges
* ---------------------------------------------------------------------------

* models of process ${process}
${models}

.include ${netlist}
.temp ${temp}

* the input rises at lead, holds, then falls and holds again
.param lead=${lead} ramp=${ramp} hold=${hold} cload=${cload}

* supplies and side inputs
${supplies}

Vin IN 0 pwl(0 0 {lead} 0 {lead+ramp} ${vdd} {lead+ramp+hold} ${vdd} {lead+2*ramp+hold} 0)
Xcell ${ports} ${cell}
Cload OUT 0 {cload}

.control
set wr_singlescale
set wr_vecnames
${runs}
.endc
.end
