* ----------------------------------------------------------------------------
* stray_ends.spice    .ends with no subcircuit open
* ----------------------------------------------------------------------------

.subckt multa_ota INP INN OUT IBIAS VDD VSS
Cw0 n1 VSS 1f
Cw1 n2 VSS 3f
.ends multa_ota
.ends multa_ota
