* ==============================================================================
* alf_pair_abba_n.spice : ABBA common-centroid lvt nfet pair
* ==============================================================================
* The dummies share the end source regions and hold their gates on the body.

.subckt alf_pair_abba_n DA DB GA GB S B
XA       DA  GA  S  B  sky130_fd_pr__nfet_01v8_lvt  w={W}  l={L}  m={NF}
XB       DB  GB  S  B  sky130_fd_pr__nfet_01v8_lvt  w={W}  l={L}  m={NF}
XDUMMY   S   B   S  B  sky130_fd_pr__nfet_01v8_lvt  w={W}  l={L}  m=2
.ends
