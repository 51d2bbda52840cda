* ucpathage stress of ${cell}, ${toggle} toggling, at ${corner}
* ---------------------------------------------------------------------------
* stress.sp    cell under its stress vector, integrand formed in ngspice
* ---------------------------------------------------------------------------

* models of process ${process}
${models}

.include ${netlist}
.temp ${temp}

* the toggled input leaves vstart at lead and reaches vend a ramp later
.param lead=${lead} ramp=${ramp} cload=${cload} vstart=0 vend=${vdd}

* supplies and side inputs
${supplies}

Vin IN 0 pwl(0 {vstart} {lead} {vstart} {lead+ramp} {vend})

* zero-volt breakpoints that keep the steps fine while the stress is high
${grid}
Xcell ${ports} ${cell}
Cload OUT 0 {cload}

.control
set wr_singlescale
set wr_vecnames
${runs}
.endc
.end
