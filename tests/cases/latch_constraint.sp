* second simulation of the latch at one constraint point, ${label}
* ---------------------------------------------------------------------------
* latch_constraint.sp    one .meas run, apart from the project's latch decks
* ---------------------------------------------------------------------------

* models of process tt
${models}

.include ${netlist}
.temp 25

* supplies
VVPWR VPWR 0 1.8
VVPB  VPB  0 1.8
VVGND VGND 0 0
VVNB  VNB  0 0

* data and enable, each the driver edge that the sample names for its pin; the
* enable's closing, opening and closing edges lie in series over -1.8 V, so that
* a pulse narrower than its edges is a runt
Vd       D       0  pwl(${data})
Vclose   SLEEP_B E1 pwl(${enable})
Vopen    E1      E2 pwl(${opening})
Vreclose E2      E3 pwl(${reclosing})
Voffset  E3      0  -1.8
Xlatch D SLEEP_B VGND VNB VPB VPWR Q sky130_fd_sc_hd__lpflow_inputisolatch_1
Cq Q 0 ${load}

.tran ${step} ${stop} 0 ${step}

* the data's and Q's 50 % crossings, how far Q strays and where it ends
.meas tran data_at when v(d)=0.9 ${cross}=1
.meas tran q_at when v(q)=0.9 ${cross}=1
.meas tran q_high max v(q)
.meas tran q_low min v(q)
.meas tran q_end find v(q) at=${end}
.end
