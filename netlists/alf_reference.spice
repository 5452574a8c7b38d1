* ==============================================================================
* alf_reference.spice : trimmed SC reference voltage VRP = IR x RR
* ==============================================================================
* A high trim bit switches its leg into the diode, which lowers IR and so
* raises the frequency. VRN is VSS. The cascode gates of the trim mirror sit
* on IREF, above the bias resistor that IREF crosses on its way to G.

.subckt alf_reference IREF T0 T1 T2 VRP VDD VSS
* trim mirror
XRB1     IREF  RB1   VSS   sky130_fd_pr__res_high_po_0p69  l={reference_bias_length}
XRB2     RB1   RB2   VSS   sky130_fd_pr__res_high_po_0p69  l={reference_bias_length}
XRB3     RB2   G     VSS   sky130_fd_pr__res_high_po_0p69  l={reference_bias_length}
XTRIM    G     D0    LEG1  LEG2  LEG3  MOUT  VSS  VSS  alf_mirror_n
XC0      G     IREF  D0    VSS  sky130_fd_pr__nfet_01v8_lvt  w={reference_cascode_w}  l={reference_cascode_l}  m=8
XC1      L1    IREF  LEG1  VSS  sky130_fd_pr__nfet_01v8_lvt  w={reference_cascode_w}  l={reference_cascode_l}  m=1
XC2      L2    IREF  LEG2  VSS  sky130_fd_pr__nfet_01v8_lvt  w={reference_cascode_w}  l={reference_cascode_l}  m=2
XC3      L3    IREF  LEG3  VSS  sky130_fd_pr__nfet_01v8_lvt  w={reference_cascode_w}  l={reference_cascode_l}  m=4
XCO      PG    IREF  MOUT  VSS  sky130_fd_pr__nfet_01v8_lvt  w={reference_cascode_w}  l={reference_cascode_l}  m=8
XT0      L1    T0    G     VSS  sky130_fd_pr__nfet_01v8_lvt  w={reference_switch_w}   l={reference_switch_l}
XT1      L2    T1    G     VSS  sky130_fd_pr__nfet_01v8_lvt  w={reference_switch_w}   l={reference_switch_l}
XT2      L3    T2    G     VSS  sky130_fd_pr__nfet_01v8_lvt  w={reference_switch_w}   l={reference_switch_l}

* PMOS mirror
XPD      DD    PG    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w={reference_mirror_w}          l={reference_mirror_l}          m={reference_mirror_nf}
XPDC     PG    PG    DD    VDD  sky130_fd_pr__pfet_01v8_lvt  w={reference_mirror_cascode_w}  l={reference_mirror_cascode_l}  m={reference_mirror_nf}
XPR      DR    PG    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w={reference_mirror_w}          l={reference_mirror_l}          m={reference_direct_nf}
XPRC     RP    PG    DR    VDD  sky130_fd_pr__pfet_01v8_lvt  w={reference_mirror_cascode_w}  l={reference_mirror_cascode_l}  m={reference_direct_nf}
XPS      DS    PG    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w={reference_mirror_w}          l={reference_mirror_l}          m={reference_share_nf}
XPSC     GF    PG    DS    VDD  sky130_fd_pr__pfet_01v8_lvt  w={reference_mirror_cascode_w}  l={reference_mirror_cascode_l}  m={reference_share_nf}
XPF      DF    PG    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w={reference_mirror_w}          l={reference_mirror_l}          m={reference_feed_nf}
XPFC     X     PG    DF    VDD  sky130_fd_pr__pfet_01v8_lvt  w={reference_mirror_cascode_w}  l={reference_mirror_cascode_l}  m={reference_feed_nf}
XPL      VRP   PG    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w={reference_load_w}            l={reference_load_l}

* replica
XMR      GF    GF    RP    VSS  sky130_fd_pr__nfet_01v8_lvt  w={reference_replica_w}  l={reference_replica_l}  m={reference_replica_nf}
XRR      RP    VSS   VSS   alf_res_hpo

* flipped voltage follower
XMO      X     GF    VRP   VSS  sky130_fd_pr__nfet_01v8_lvt  w={reference_replica_w}  l={reference_replica_l}  m={reference_output_nf}
XMS      VRP   X     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={reference_shunt_w}    l={reference_shunt_l}    m={reference_shunt_nf}
XDECAP   VRP   VSS   sky130_fd_pr__cap_mim_m3_1  w={reference_decap_side}  l={reference_decap_side}  m={reference_decap_count}

* start-up kick
XKS      K     PG    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w={reference_sense_w}  l={reference_sense_l}
XKH      K     VDD   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={reference_hold_w}   l={reference_hold_l}
XKK      G     K     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w={reference_kick_w}   l={reference_kick_l}
.ends
