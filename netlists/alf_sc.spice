* ==============================================================================
* alf_sc.spice : ping-pong switched-capacitor frequency converter
* ==============================================================================
* While P1 is high, C1 charges between VRP and VRN and C2, charged in the
* half period before, moves its charge into XA and out of XB. P2 swaps
* their roles. The plate that was at VRP always lands on XA.

.subckt alf_sc XA XB VRP VRN P1 P2 VSS
* capacitors
XC1         T1    B1    sky130_fd_pr__cap_mim_m3_1  w={cap_feedback_side}  l={cap_feedback_side}
XC2         T2    B2    sky130_fd_pr__cap_mim_m3_1  w={cap_feedback_side}  l={cap_feedback_side}

* phase 1
XCHARGE1T   T1    P1    VRP   VSS  sky130_fd_pr__nfet_01v8_lvt  w={switch_w}  l={switch_l}
XCHARGE1B   B1    P1    VRN   VSS  sky130_fd_pr__nfet_01v8_lvt  w={switch_w}  l={switch_l}
XMOVE2T     T2    P1    XA    VSS  sky130_fd_pr__nfet_01v8_lvt  w={switch_w}  l={switch_l}
XMOVE2B     B2    P1    XB    VSS  sky130_fd_pr__nfet_01v8_lvt  w={switch_w}  l={switch_l}

* phase 2
XCHARGE2T   T2    P2    VRP   VSS  sky130_fd_pr__nfet_01v8_lvt  w={switch_w}  l={switch_l}
XCHARGE2B   B2    P2    VRN   VSS  sky130_fd_pr__nfet_01v8_lvt  w={switch_w}  l={switch_l}
XMOVE1T     T1    P2    XA    VSS  sky130_fd_pr__nfet_01v8_lvt  w={switch_w}  l={switch_l}
XMOVE1B     B1    P2    XB    VSS  sky130_fd_pr__nfet_01v8_lvt  w={switch_w}  l={switch_l}
.ends
