* ==============================================================================
* alf_res_hpo.spice : series res_high_po segments with end dummies
* ==============================================================================
* The segment lines come from the tile generator, one for each of the N
* segments. The dummies have both heads on B.

.subckt alf_res_hpo PLUS MINUS B
{SEGMENTS}
XDUMMY1  B      B      B  {MODEL}  l={SEGMENT_LENGTH}
XDUMMY2  B      B      B  {MODEL}  l={SEGMENT_LENGTH}
.ends
