* ==============================================================================
* alf_pair_abba_p.spice : ABBA common-centroid lvt pfet pair
* ==============================================================================
* The dummies share the end source regions and hold their gates on the body.

.subckt alf_pair_abba_p DA DB GA GB S B
XA       DA  GA  S  B  sky130_fd_pr__pfet_01v8_lvt  w={W}  l={L}  m={NF}
XB       DB  GB  S  B  sky130_fd_pr__pfet_01v8_lvt  w={W}  l={L}  m={NF}
XDUMMY   S   B   S  B  sky130_fd_pr__pfet_01v8_lvt  w={W}  l={L}  m=2
.ends
