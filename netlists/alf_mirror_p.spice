* ==============================================================================
* alf_mirror_p.spice : interdigitated lvt pfet mirror with weighted legs
* ==============================================================================
* The reference leg is diode-connected.

.subckt alf_mirror_p G D1 D2 D3 S B
XREF     G   G  S  B  sky130_fd_pr__pfet_01v8_lvt  w={W}  l={L}  m={M0}
XLEG1    D1  G  S  B  sky130_fd_pr__pfet_01v8_lvt  w={W}  l={L}  m={M1}
XLEG2    D2  G  S  B  sky130_fd_pr__pfet_01v8_lvt  w={W}  l={L}  m={M2}
XLEG3    D3  G  S  B  sky130_fd_pr__pfet_01v8_lvt  w={W}  l={L}  m={M3}
XDUMMY   S   B  S  B  sky130_fd_pr__pfet_01v8_lvt  w={W}  l={L}  m=2
.ends
