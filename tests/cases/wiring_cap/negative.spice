* ----------------------------------------------------------------------------
* negative.spice    capacitor of a negative value
* ----------------------------------------------------------------------------

.subckt multa_ota INP INN OUT IBIAS VDD VSS
Cw0 n1 VSS 1f
Cw1 n2 VSS -0.2f
.ends multa_ota
