* ----------------------------------------------------------------------------
* garbled_line.spice    capacitor line with no value
* ----------------------------------------------------------------------------

.subckt multa_ota INP INN OUT IBIAS VDD VSS
Cw0 n1 VSS 1f
Cw1 n2 VSS
.ends multa_ota
