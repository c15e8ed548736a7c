* ----------------------------------------------------------------------------
* defined_twice.spice    the subcircuit written twice, as by two appended runs
* ----------------------------------------------------------------------------

.subckt multa_ota INP INN OUT IBIAS VDD VSS
Cw0 n1 VSS 1f
Cw1 n2 VSS 3f
.ends multa_ota

.subckt multa_ota INP INN OUT IBIAS VDD VSS
Cw0 n1 VSS 1f
Cw1 n2 VSS 3f
.ends multa_ota
