* ----------------------------------------------------------------------------
* res_18k538.spice    ideal resistor array of 18.538 kohm, 15 % high
* ----------------------------------------------------------------------------

.subckt prim_res A B VSS
rab  A  B  18.538k
.ends prim_res
