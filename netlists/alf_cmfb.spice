* ==============================================================================
* alf_cmfb.spice : common-mode feedback of the OTA
* ==============================================================================
* VCMIN is a copy of the control pair's gate-source voltage, stacked on a
* drop across the Rin tile. The OTA's folding sinks mirror the current of
* the VCMSENSE side, so a high common mode pulls the outputs down.

.subckt alf_cmfb VOP VON VCMFB VCMSENSE VCMREF IB VDD VSS
* bias
XBIAS    IB     IB     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={ota_sink_w}          l={ota_sink_l}
XFEED    BP     IB     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={ota_sink_w}          l={ota_sink_l}
XDIODE   BP     BP     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w={ota_source_w}        l={ota_source_l}        m={ota_bias_nf}

* reference level
XSOURCE  VCMIN  BP     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w={cmfb_level_w}        l={ota_source_l}
XRREF    VCMIN  RD     VSS   alf_res_hpo
XREPLICA RD     RD     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={control_w}           l={control_l}

* followers and averaging
XFOLLOW  SP     SN     VCMREF  VOP  VON  VCMIN  VDD  VSS  alf_follower_nvt
XBIASP   SP     IB     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={follower_bias_w}     l={ota_sink_l}
XBIASN   SN     IB     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={follower_bias_w}     l={ota_sink_l}
XBIASR   VCMREF IB     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={follower_bias_w}     l={ota_sink_l}
XAVGP    SP     VCMSENSE  VSS  alf_res_hpo
XAVGN    SN     VCMSENSE  VSS  alf_res_hpo
XBYPP    SP     VCMSENSE  sky130_fd_pr__cap_mim_m3_1  w={cmfb_bypass_side}  l={cmfb_bypass_side}
XBYPN    SN     VCMSENSE  sky130_fd_pr__cap_mim_m3_1  w={cmfb_bypass_side}  l={cmfb_bypass_side}

* error amplifier
XPAIR    DA     DB     VCMSENSE  VCMREF  TAIL  VSS  alf_pair_abba_n
XTAIL    TAIL   IB     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={cmfb_tail_w}         l={ota_sink_l}
XLOADA   DA     DA     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w={cmfb_diode_w}        l={cmfb_diode_l}        m={cmfb_diode_nf}
XLOADB   DB     DB     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w={cmfb_diode_w}        l={cmfb_diode_l}        m={cmfb_diode_nf}

* output to the folding sinks
XMIRROR  VCMFB  DA     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w={cmfb_diode_w}        l={cmfb_diode_l}        m={cmfb_diode_nf}
XOUT     VCMFB  VCMFB  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={ota_sink_w}          l={ota_sink_l}
.ends
