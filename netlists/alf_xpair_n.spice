* ==============================================================================
* alf_xpair_n.spice : cross-coupled lvt nfet keeper pair
* ==============================================================================
* The dummies share the end source regions and hold their gates on the body.

.subckt alf_xpair_n DA DB S B
XA       DA  DB  S  B  sky130_fd_pr__nfet_01v8_lvt  w={W}  l={L}  m={NF}
XB       DB  DA  S  B  sky130_fd_pr__nfet_01v8_lvt  w={W}  l={L}  m={NF}
XDUMMY   S   B   S  B  sky130_fd_pr__nfet_01v8_lvt  w={W}  l={L}  m=2
.ends
