* ucpathage fanout-of-four chain of ${cell} at ${corner}
* ---------------------------------------------------------------------------
* fo4.sp    inverter chain, each stage loaded by four inputs
* ---------------------------------------------------------------------------

* models of process ${process}
${models}

${subcircuit}
.temp ${temp}

* N0 leaves vstart at lead and reaches vend a ramp later
.param lead=${lead} ramp=${ramp} vstart=0 vend=${vdd}

* supplies
${supplies}

Vin N0 0 pwl(0 {vstart} {lead} {vstart} {lead+ramp} {vend})

* chain N0 to N4, each of N1 to N4 loaded by four inputs
${instances}

.control
set wr_singlescale
set wr_vecnames
${runs}
.endc
.end
