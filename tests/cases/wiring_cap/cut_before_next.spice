* ----------------------------------------------------------------------------
* cut_before_next.spice    subcircuit without .ends, followed by another
* ----------------------------------------------------------------------------

.subckt multa_ota INP INN OUT IBIAS VDD VSS
Cw0 n1 VSS 1f
Cw1 n2 VSS 3f

.subckt multa_bias IBIAS VDD VSS
Cw0 ng VSS 2f
.ends multa_bias
