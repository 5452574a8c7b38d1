* ==============================================================================
* alf_ring_ntap.spice : closed n+ tap ring in n-well
* ==============================================================================

.subckt alf_ring_ntap B
.ends
