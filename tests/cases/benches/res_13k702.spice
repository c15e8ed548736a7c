* ----------------------------------------------------------------------------
* res_13k702.spice    ideal resistor array of 13.702 kohm, 15 % low
* ----------------------------------------------------------------------------

.subckt prim_res A B VSS
rab  A  B  13.702k
.ends prim_res
