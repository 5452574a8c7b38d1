* ==============================================================================
* alf_follower_nvt.spice : three matched native source followers
* ==============================================================================
* The followers share the drain D. The dummies sit in the end regions of D
* and hold their gates on the body.

.subckt alf_follower_nvt S1 S2 S3 G1 G2 G3 D B
XF1      D  G1  S1  B  sky130_fd_pr__nfet_03v3_nvt  w={W}  l={L}  m={NF}
XF2      D  G2  S2  B  sky130_fd_pr__nfet_03v3_nvt  w={W}  l={L}  m={NF}
XF3      D  G3  S3  B  sky130_fd_pr__nfet_03v3_nvt  w={W}  l={L}  m={NF}
XDUMMY   D  B   D   B  sky130_fd_pr__nfet_03v3_nvt  w={W}  l={L}  m=2
.ends
