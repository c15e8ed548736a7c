* ----------------------------------------------------------------------------
* res_16k12.spice    ideal resistor array of 16.12 kohm
* ----------------------------------------------------------------------------

.subckt prim_res A B VSS
rab  A  B  16.12k
.ends prim_res
