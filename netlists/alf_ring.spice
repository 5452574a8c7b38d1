* ==============================================================================
* alf_ring.spice : starved pseudo-differential ring with clock phases
* ==============================================================================
* VGP is node S itself, the gate of the PMOS bias diode.

* ------------------------------------------------------------------------------
* Ring stage
* ------------------------------------------------------------------------------

.subckt alf_ring_stage INA INB OUTA OUTB VGN VGP VDD VSS
XSN      SN    VGN  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w={ring_starve_wn}  l={ring_l}  m={ring_starve_nf}
XSP      SP    VGP  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w={ring_starve_wp}  l={ring_l}  m={ring_starve_nf}
XNA      OUTA  INA  SN   VSS  sky130_fd_pr__nfet_01v8_lvt  w={ring_wn}         l={ring_l}
XNB      OUTB  INB  SN   VSS  sky130_fd_pr__nfet_01v8_lvt  w={ring_wn}         l={ring_l}
XPA      OUTA  INA  SP   VDD  sky130_fd_pr__pfet_01v8_lvt  w={ring_wp}         l={ring_l}
XPB      OUTB  INB  SP   VDD  sky130_fd_pr__pfet_01v8_lvt  w={ring_wp}         l={ring_l}
XKEEP    OUTA  OUTB SN   VSS  alf_xpair_n
.ends

* ------------------------------------------------------------------------------
* Clock phases
* ------------------------------------------------------------------------------

.subckt alf_clock_nand A B OUT VDD VSS
XNA      OUT   A    MID  VSS  sky130_fd_pr__nfet_01v8_lvt  w={clock_nand_wn}  l={ring_l}
XNB      MID   B    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w={clock_nand_wn}  l={ring_l}
XPA      OUT   A    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w={clock_nand_wp}  l={ring_l}
XPB      OUT   B    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w={clock_nand_wp}  l={ring_l}
.ends

* The two NAND gates form a latch, so their outputs are never low together
* and the gap between the phases is one NAND delay. The feedback is taken
* before the driver chains, whose load would slow the latch, and the chains
* are equal, so the gap survives them.
.subckt alf_clock_phases INA INB P1 P2 VDD VSS
* input inverters and latch
XIAN     A     INB  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w={clock_input_wn}      l={ring_l}
XIAP     A     INB  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w={clock_input_wp}      l={ring_l}
XIBN     B     INA  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w={clock_input_wn}      l={ring_l}
XIBP     B     INA  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w={clock_input_wp}      l={ring_l}
XLAN     A     B    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w={clock_latch_wn}      l={ring_l}
XLAP     A     B    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w={clock_latch_wp}      l={ring_l}
XLBN     B     A    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w={clock_latch_wn}      l={ring_l}
XLBP     B     A    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w={clock_latch_wp}      l={ring_l}
XCN      C     B    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w={clock_second_wn}     l={ring_l}
XCP      C     B    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w={clock_second_wp}     l={ring_l}
XDN      D     A    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w={clock_second_wn}     l={ring_l}
XDP      D     A    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w={clock_second_wp}     l={ring_l}

* non-overlap latch
XNAND1   C     N2   N1   VDD  VSS  alf_clock_nand
XNAND2   D     N1   N2   VDD  VSS  alf_clock_nand

* phase 1 drivers
XB1N     E1    N1   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w={clock_buffer_wn}     l={ring_l}
XB1P     E1    N1   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w={clock_buffer_wp}     l={ring_l}
XQ1N     F1    E1   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w={clock_predriver_wn}  l={ring_l}
XQ1P     F1    E1   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w={clock_predriver_wp}  l={ring_l}
XD1N     P1    F1   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w={clock_driver_wn}     l={ring_l}
XD1P     P1    F1   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w={clock_driver_wp}     l={ring_l}

* phase 2 drivers
XB2N     E2    N2   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w={clock_buffer_wn}     l={ring_l}
XB2P     E2    N2   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w={clock_buffer_wp}     l={ring_l}
XQ2N     F2    E2   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w={clock_predriver_wn}  l={ring_l}
XQ2P     F2    E2   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w={clock_predriver_wp}  l={ring_l}
XD2N     P2    F2   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w={clock_driver_wn}     l={ring_l}
XD2P     P2    F2   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w={clock_driver_wp}     l={ring_l}
.ends

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

.subckt alf_ring S VGN R1A R1B R2A R2B R3A R3B P1 P2 VDD VSS
* bias diode, held copy and NMOS diode
XDP      DIODE_DRAIN  S    VDD          VDD          sky130_fd_pr__pfet_01v8_lvt  w={ring_starve_wp}  l={ring_l}  m={ring_diode_nf}
XDC      S            S    DIODE_DRAIN  DIODE_DRAIN  sky130_fd_pr__pfet_01v8_lvt  w={ring_starve_wp}  l={ring_l}  m={ring_cascode_nf}
XCP      COPY_DRAIN   S    VDD          VDD          sky130_fd_pr__pfet_01v8_lvt  w={ring_starve_wp}  l={ring_l}  m={ring_diode_nf}
XCC      VGN          S    COPY_DRAIN   COPY_DRAIN   sky130_fd_pr__pfet_01v8_lvt  w={ring_starve_wp}  l={ring_l}  m={ring_cascode_nf}
XDN      VGN          VGN  VSS          VSS          sky130_fd_pr__nfet_01v8_lvt  w={ring_starve_wn}  l={ring_l}  m={ring_diode_nf}

* stages and clock phases
X1       R3A   R3B  R1A  R1B  VGN  S  VDD  VSS  alf_ring_stage
X2       R1A   R1B  R2A  R2B  VGN  S  VDD  VSS  alf_ring_stage
X3       R2A   R2B  R3A  R3B  VGN  S  VDD  VSS  alf_ring_stage
XPHASES  R3A   R3B  P1   P2   VDD  VSS  alf_clock_phases
.ends
