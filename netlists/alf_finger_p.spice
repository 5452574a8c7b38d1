* ==============================================================================
* alf_finger_p.spice : lvt pfet finger row with end dummies
* ==============================================================================
* The dummies share the end source regions and hold their gates on the body.

.subckt alf_finger_p D G S B
XM       D  G  S  B  sky130_fd_pr__pfet_01v8_lvt  w={W}  l={L}  m={NF}
XDUMMY   S  B  S  B  sky130_fd_pr__pfet_01v8_lvt  w={W}  l={L}  m=2
.ends
