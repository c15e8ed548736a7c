* ----------------------------------------------------------------------------
* cut_short.spice    file that ends inside the subcircuit, with no .ends
* ----------------------------------------------------------------------------

.subckt multa_ota INP INN OUT IBIAS VDD VSS
X0 n1 INN tail VSS sg13_hv_nmos w=10u l=2u
Cw0 n1 VSS 1f
Cw1 n2 VSS 3f
