* ----------------------------------------------------------------------------
* unequal.spice    two nets of unequal wiring capacitance
* ----------------------------------------------------------------------------

* n1 = 1.0 fF and n2 = 7.0 fF, with no capacitor between them

.subckt multa_ota INP INN OUT IBIAS VDD VSS
X0 n1 INN tail VSS sg13_hv_nmos w=10u l=2u
X1 n2 INP tail VSS sg13_hv_nmos w=10u l=2u
Cw0 n1 VSS 1f
Cw1 n2 VSS 3f
Cw2 n2 VDD 4f
.ends multa_ota
