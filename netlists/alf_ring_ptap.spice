* ==============================================================================
* alf_ring_ptap.spice : closed p+ substrate tap ring
* ==============================================================================

.subckt alf_ring_ptap B
.ends
