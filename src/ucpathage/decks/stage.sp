* ucpathage stage ${driver} ${related} into ${receiver} ${pin} at ${corner}, slew ${slew}
* ---------------------------------------------------------------------------
* stage.sp    one driver into a real pin and into capacitors
* ---------------------------------------------------------------------------

* models of process ${process}
${models}

${includes}
.temp ${temp}

* supplies and side inputs
${sources}

* driver edge ${edge}, rising, held, then falling and held again
Vin IN 0 ${pwl}

* driver into the real pin, whose cell drives its middle index load
Xdriver_pin ${driver_pin_ports} ${driver}
Xreceiver ${receiver_ports} ${receiver}
Cload LOAD 0 ${cload}

* the same driver into the written rise and fall capacitance
Xdriver_rise ${driver_rise_ports} ${driver}
Crise CRISE 0 ${cap_rise}
Xdriver_fall ${driver_fall_ports} ${driver}
Cfall CFALL 0 ${cap_fall}

.control
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} 0 ${step}
wrdata ${name}.dat v(in) v(pin) v(load) v(crise) v(cfall)
.endc
.end
