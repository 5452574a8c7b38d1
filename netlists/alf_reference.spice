* ==============================================================================
* alf_reference.spice : trimmed SC reference voltage VRP = IR x RR
* ==============================================================================
* A high trim bit switches its leg into the diode, which lowers IR and so
* raises the frequency. VRN is VSS.

.subckt alf_reference IREF T0 T1 T2 VRP VDD VSS
* trim mirror
XTRIM    IREF  LEG1  LEG2  LEG3  PG    VSS  VSS  alf_mirror_n
XT0      LEG1  T0    IREF  VSS  sky130_fd_pr__nfet_01v8_lvt  w={reference_switch_w}   l={reference_switch_l}
XT1      LEG2  T1    IREF  VSS  sky130_fd_pr__nfet_01v8_lvt  w={reference_switch_w}   l={reference_switch_l}
XT2      LEG3  T2    IREF  VSS  sky130_fd_pr__nfet_01v8_lvt  w={reference_switch_w}   l={reference_switch_l}

* PMOS mirror
XPD      PG    PG    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w={reference_mirror_w}   l={reference_mirror_l}   m={reference_mirror_nf}
XPR      GF    PG    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w={reference_mirror_w}   l={reference_mirror_l}   m={reference_mirror_nf}
XPF      X     PG    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w={reference_mirror_w}   l={reference_mirror_l}   m={reference_feed_nf}

* replica
XMR      GF    GF    RP    VSS  sky130_fd_pr__nfet_01v8_lvt  w={reference_replica_w}  l={reference_replica_l}  m={reference_replica_nf}
XRR      RP    VSS   VSS   alf_res_hpo

* flipped voltage follower
XMO      X     GF    VRP   VSS  sky130_fd_pr__nfet_01v8_lvt  w={reference_replica_w}  l={reference_replica_l}  m={reference_output_nf}
XMS      VRP   X     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={reference_shunt_w}    l={reference_shunt_l}
XDECAP   VRP   VSS   sky130_fd_pr__cap_mim_m3_1  w={reference_decap_side}  l={reference_decap_side}  m={reference_decap_count}
.ends
