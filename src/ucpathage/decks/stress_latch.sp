* ucpathage stress of ${cell}, ${toggle} clocked with D opposite to Q, at ${corner}
* ---------------------------------------------------------------------------
* stress_latch.sp    latch under its enable vector, one transient a cycle
* ---------------------------------------------------------------------------

* models of process ${process}
${models}

.include ${netlist}
.temp ${temp}
.param cload=${cload}

* supplies
${supplies}

* The enable closes, the data moves, the enable opens, and so again the
* other way, each edge a ramp of the mission's slew, one window apart.
Venable ENABLE 0 ${enable_pwl}
Vdata   DATA   0 ${data_pwl}

* zero-volt breakpoints that keep the steps fine while the cell switches
${grid}
Xcell ${ports} ${cell}
Cload OUT 0 {cload}

.control
set wr_singlescale
set wr_vecnames

* Times of tens of microseconds need all their digits, since the steps near an
* edge are fractions of a picosecond.
set numdgt=15

${runs}
.endc
.end
