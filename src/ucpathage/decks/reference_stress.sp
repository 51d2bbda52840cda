* ucpathage reference stress of ${model} W = ${width} um L = ${length} um
* ---------------------------------------------------------------------------
* reference_stress.sp    DC stress that calibrates the shift
* ---------------------------------------------------------------------------

* models of process ${process}
${models}

.temp ${temp}

Vd d 0 ${vds}
Vg g 0 ${vgs}
X1 d g 0 0 ${model} w=${width} l=${length}

.control
save all
save ${device}[id] ${device}[vdsat]
op
${lets}
print ${printed}
.endc
.end
