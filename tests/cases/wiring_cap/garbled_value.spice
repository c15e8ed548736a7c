* ----------------------------------------------------------------------------
* garbled_value.spice    capacitor value with two decimal points
* ----------------------------------------------------------------------------

.subckt multa_ota INP INN OUT IBIAS VDD VSS
Cw0 n1 VSS 1f
Cw1 n2 VSS 1.2.3f
.ends multa_ota
