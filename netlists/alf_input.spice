* ==============================================================================
* alf_input.spice : input resistors and summing-node currents
* ==============================================================================
* ICM pulls both summing nodes down from the envelope common mode, and IF
* leaves XA and enters XB. Nothing here depends on the OTA.

.subckt alf_input ENVP ENVN XA XB IB VDD VSS
* input resistors
XRA      ENVP  XA    VSS   alf_res_hpo
XRB      ENVN  XB    VSS   alf_res_hpo

* bias and common-mode sinks
XBIAS    IB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={input_w}           l={input_l}         m={input_bias_nf}
XCOMA    XA    IB    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={input_common_w}    l={input_l}
XCOMB    XB    IB    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={input_common_w}    l={input_l}

* feedback current
XSINK    XA    IB    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={input_feedback_w}  l={input_l}         m={input_bias_nf}
XCOPY    FP    IB    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w={input_feedback_w}  l={input_l}         m={input_bias_nf}
XDIODE   FP    FP    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w={input_source_w}    l={input_source_l}  m={input_source_nf}
XSOURCE  XB    FP    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w={input_source_w}    l={input_source_l}  m={input_source_nf}
.ends
