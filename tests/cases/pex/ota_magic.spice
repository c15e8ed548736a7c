* multa_ota of the pex cases, in the form of signoff's Magic netlist
* N1 10 fF, N2 20 fF, CZ 5 fF, OUT 40 fF, 77 fF in all
.subckt multa_ota INP INN OUT IBIAS VDD VSS
X0 n1 n1 VDD VDD sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u pre_layout=0
X1 n2 n1 VDD VDD sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u pre_layout=0
X2 cz OUT cap_cmim l=10u w=10u
X3 cz OUT cap_cmim l=10u w=10u
Cw0 n1 VDD 6e-15
Cw1 n1 n2 2e-15
Cw2 n1 tail 2e-15
Cw3 n2 VDD 12e-15
Cw4 n2 OUT 5e-15
Cw5 n2 cz 1e-15
Cw6 cz VSS 4e-15
Cw7 OUT VSS 30e-15
Cw8 OUT IBIAS 5e-15
Cw9 INP INN 3e-15
Cw10 tail VSS 7e-15
.ends multa_ota
