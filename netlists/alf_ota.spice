* ==============================================================================
* alf_ota.spice : folded-cascode OTA with a PMOS input pair
* ==============================================================================
* VOP falls as XA rises. The CMFB sets the folding sinks through VCMFB.

.subckt alf_ota XA XB VOP VON VCMFB IB VDD VSS
* bias
XBIAS    IB     IB     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={ota_sink_w}          l={ota_sink_l}
XFEED    BP     IB     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={ota_sink_w}          l={ota_sink_l}
XDIODE   BP     BP     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w={ota_source_w}        l={ota_source_l}        m={ota_bias_nf}
XCASBS   VCASN  BP     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w={ota_source_w}        l={ota_source_l}        m={ota_cascode_bias_nf}
XCASBD   VCASN  VCASN  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={ota_cascode_bias_w}  l={ota_cascode_bias_l}

* input pair and tail
XTAIL    TAIL   BP     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w={ota_source_w}        l={ota_source_l}        m={ota_tail_nf}
XPAIR    FA     FB     XA    XB    TAIL  TAIL  alf_pair_abba_p

* folded cascode
XSINKA   FA     IB     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={ota_sink_w}          l={ota_sink_l}          m={ota_sink_nf}
XSINKB   FB     IB     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={ota_sink_w}          l={ota_sink_l}          m={ota_sink_nf}
XTRIMA   FA     VCMFB  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={ota_sink_w}          l={ota_sink_l}          m={ota_control_nf}
XTRIMB   FB     VCMFB  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={ota_sink_w}          l={ota_sink_l}          m={ota_control_nf}
XCASA    VOP    VCASN  FA    VSS  sky130_fd_pr__nfet_01v8_lvt  w={ota_cascode_w}       l={ota_cascode_l}       m={ota_cascode_nf}
XCASB    VON    VCASN  FB    VSS  sky130_fd_pr__nfet_01v8_lvt  w={ota_cascode_w}       l={ota_cascode_l}       m={ota_cascode_nf}
XLOADA   VOP    BP     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w={ota_source_w}        l={ota_source_l}        m={ota_load_nf}
XLOADB   VON    BP     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w={ota_source_w}        l={ota_source_l}        m={ota_load_nf}
.ends
