* ==============================================================================
* alf_finger_n.spice : lvt nfet finger row with end dummies
* ==============================================================================
* The dummies share the end source regions and hold their gates on the body.

.subckt alf_finger_n D G S B
XM       D  G  S  B  sky130_fd_pr__nfet_01v8_lvt  w={W}  l={L}  m={NF}
XDUMMY   S  B  S  B  sky130_fd_pr__nfet_01v8_lvt  w={W}  l={L}  m=2
.ends
