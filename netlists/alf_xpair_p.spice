* ==============================================================================
* alf_xpair_p.spice : cross-coupled lvt pfet keeper pair
* ==============================================================================
* The dummies share the end source regions and hold their gates on the body.

.subckt alf_xpair_p DA DB S B
XA       DA  DB  S  B  sky130_fd_pr__pfet_01v8_lvt  w={W}  l={L}  m={NF}
XB       DB  DA  S  B  sky130_fd_pr__pfet_01v8_lvt  w={W}  l={L}  m={NF}
XDUMMY   S   B   S  B  sky130_fd_pr__pfet_01v8_lvt  w={W}  l={L}  m=2
.ends
