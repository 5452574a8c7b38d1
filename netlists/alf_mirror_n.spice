* ==============================================================================
* alf_mirror_n.spice : interdigitated lvt nfet mirror with weighted legs
* ==============================================================================
* Every leg has its own drain, the reference leg's too, so that a cascode
* outside can hold all of them at one drain voltage. Legs 1 to 3 are the
* trim legs of 1, 2 and 4 units and leg 4 is the output.

.subckt alf_mirror_n G D0 D1 D2 D3 D4 S B
XREF     D0  G  S  B  sky130_fd_pr__nfet_01v8_lvt  w={W}  l={L}  m={M0}
XLEG1    D1  G  S  B  sky130_fd_pr__nfet_01v8_lvt  w={W}  l={L}  m={M1}
XLEG2    D2  G  S  B  sky130_fd_pr__nfet_01v8_lvt  w={W}  l={L}  m={M2}
XLEG3    D3  G  S  B  sky130_fd_pr__nfet_01v8_lvt  w={W}  l={L}  m={M3}
XLEG4    D4  G  S  B  sky130_fd_pr__nfet_01v8_lvt  w={W}  l={L}  m={M4}
XDUMMY   S   B  S  B  sky130_fd_pr__nfet_01v8_lvt  w={W}  l={L}  m=2
.ends
