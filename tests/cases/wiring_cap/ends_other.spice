* ----------------------------------------------------------------------------
* ends_other.spice    subcircuit closed by the name of another
* ----------------------------------------------------------------------------

.subckt multa_ota INP INN OUT IBIAS VDD VSS
Cw0 n1 VSS 1f
Cw1 n2 VSS 3f
.ends multa_bias
