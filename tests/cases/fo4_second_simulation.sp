* ucpathage fanout-of-four second simulation of lpflow_clkinvkapwr_8 at tt_n40C_0v60
* ---------------------------------------------------------------------------
* fo4_second_simulation.sp    hand-written chain, both edges in one run
* ---------------------------------------------------------------------------

${models}

.include ${netlist}
.temp -40

VKAPWR KAPWR 0 0.6
VVPWR  VPWR  0 0.6
VVPB   VPB   0 0.6
VVGND  VGND  0 0
VVNB   VNB   0 0

* 10 ps edges, each followed by a 128 us hold
Vin N0 0 pwl(0 0 10p 0 20p 0.6 128.02u 0.6 128.03u 0)

XS1   N0 KAPWR VGND VNB VPB VPWR N1   sky130_fd_sc_hd__lpflow_clkinvkapwr_8
XL1a  N1 KAPWR VGND VNB VPB VPWR N1a  sky130_fd_sc_hd__lpflow_clkinvkapwr_8
XL1b  N1 KAPWR VGND VNB VPB VPWR N1b  sky130_fd_sc_hd__lpflow_clkinvkapwr_8
XL1c  N1 KAPWR VGND VNB VPB VPWR N1c  sky130_fd_sc_hd__lpflow_clkinvkapwr_8
XS2   N1 KAPWR VGND VNB VPB VPWR N2   sky130_fd_sc_hd__lpflow_clkinvkapwr_8
XL2a  N2 KAPWR VGND VNB VPB VPWR N2a  sky130_fd_sc_hd__lpflow_clkinvkapwr_8
XL2b  N2 KAPWR VGND VNB VPB VPWR N2b  sky130_fd_sc_hd__lpflow_clkinvkapwr_8
XL2c  N2 KAPWR VGND VNB VPB VPWR N2c  sky130_fd_sc_hd__lpflow_clkinvkapwr_8
XS3   N2 KAPWR VGND VNB VPB VPWR N3   sky130_fd_sc_hd__lpflow_clkinvkapwr_8
XL3a  N3 KAPWR VGND VNB VPB VPWR N3a  sky130_fd_sc_hd__lpflow_clkinvkapwr_8
XL3b  N3 KAPWR VGND VNB VPB VPWR N3b  sky130_fd_sc_hd__lpflow_clkinvkapwr_8
XL3c  N3 KAPWR VGND VNB VPB VPWR N3c  sky130_fd_sc_hd__lpflow_clkinvkapwr_8
XS4   N3 KAPWR VGND VNB VPB VPWR N4   sky130_fd_sc_hd__lpflow_clkinvkapwr_8
XL4a  N4 KAPWR VGND VNB VPB VPWR N4a  sky130_fd_sc_hd__lpflow_clkinvkapwr_8
XL4b  N4 KAPWR VGND VNB VPB VPWR N4b  sky130_fd_sc_hd__lpflow_clkinvkapwr_8
XL4c  N4 KAPWR VGND VNB VPB VPWR N4c  sky130_fd_sc_hd__lpflow_clkinvkapwr_8
XL4d  N4 KAPWR VGND VNB VPB VPWR N4d  sky130_fd_sc_hd__lpflow_clkinvkapwr_8

.tran 50n 256.05u 0 50n

* third stage, N2 to N3, at half the supply
.meas tran stage_fall trig v(N2) val=0.3 rise=1 targ v(N3) val=0.3 fall=1
.meas tran stage_rise trig v(N2) val=0.3 fall=1 targ v(N3) val=0.3 rise=1

.end
