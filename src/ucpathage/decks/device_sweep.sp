* ucpathage device ${kind} ${model} W=${width} L=${length} at ${temp} C
* ---------------------------------------------------------------------------
* device_sweep.sp    one transistor with a source on every terminal
* ---------------------------------------------------------------------------

* models of process ${process}
${models}

.temp ${temp}

* Sources are in the device's own polarity. A PMOS gets them reversed, so its
* nodes sit at the negated values and -i(v) is the device's current either way.
Vd ${drain_nodes} dc 0
Vg ${gate_nodes} dc 0 pwl(${gate_ramp})
Vs s 0 0
Vb ${bulk_nodes} dc 0 pwl(${bulk_ramp})
Xdevice d g s b ${model} w=${width} l=${length}

.control
set wr_singlescale
set wr_vecnames
set appendwrite

* The sweep goes to a binary rawfile, because writing and reading it as text
* took about a quarter of a session.
set filetype=binary
save v(d) v(g) v(b) i(vd) i(vg) i(vb) ${asked}
${runs}
.endc
.end
