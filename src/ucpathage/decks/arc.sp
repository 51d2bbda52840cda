* ucpathage arc row ${cell} ${related} to ${pin} at ${corner}, slew ${slew}
* ---------------------------------------------------------------------------
* arc.sp    one table row of one arc, one input edge a run
* ---------------------------------------------------------------------------

* models of process ${process}
${models}

.include ${netlist}
.temp ${temp}

* the input leaves vstart at lead and crosses its slew thresholds a span apart
.param lead=${lead} span=${span} rise=1 cload=${cload} vstart=0 vend=${vdd}

* supplies and side inputs
${supplies}

* driver edge ${edge}
Vin IN 0 ${pwl}
Xcell ${ports} ${cell}
Cload OUT 0 {cload}

.control
set wr_singlescale
set wr_vecnames
${runs}
.endc
.end
