* ucpathage twins of ${cell} ${related} to ${pin} at ${corner}, slew ${slew}, load ${load}
* ---------------------------------------------------------------------------
* twins.sp    instances of one cell on one input, sharing every time point
* ---------------------------------------------------------------------------

* models of process ${process}
${models}

${subcircuits}
.temp ${temp}

* the input leaves vstart at lead and crosses its slew thresholds a span apart
.param lead=${lead} span=${span} rise=1 cload=${cload} vstart=0 vend=${vdd}

* supplies and side inputs
${supplies}

* driver edge ${edge}
Vin IN 0 ${pwl}

* one instance a netlist, each into its own equal load
${instances}

.control
set wr_singlescale
set wr_vecnames
${runs}
.endc
.end
