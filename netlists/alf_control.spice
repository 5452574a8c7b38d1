* ==============================================================================
* alf_control.spice : control stage steering the ring current
* ==============================================================================
* S is the drain and gate of the ring's PMOS bias diode. IS rises as VOP
* rises above VON. The pair's other drain returns its share of IT to VDD.

.subckt alf_control VOP VON S IB VDD VSS
* bias, tail and floor
XBIAS    IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={control_tail_w}   l={control_tail_l}
XTAIL    TAIL  IB    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={control_tail_w}   l={control_tail_l}  m={control_tail_nf}
XFLOOR   S     IB    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={control_floor_w}  l={control_tail_l}

* pair
XA       S     VOP   TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt  w={control_w}        l={control_l}       m={control_nf}
XB       VDD   VON   TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt  w={control_w}        l={control_l}       m={control_nf}
.ends
