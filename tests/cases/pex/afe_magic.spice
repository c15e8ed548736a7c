* multa_afe of the pex cases, in the form of signoff's Magic netlist
* xota: N1 10 fF, N2 20 fF, CZ 5 fF, OUT 40 fF, 88 fF in all
.subckt multa_afe INP INN OUT VDD VSS
X0 xota_n1 xota_n1 VDD VDD sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u pre_layout=0
X1 xota_cz OUT cap_cmim l=10u w=10u
X2 xota_cz OUT cap_cmim l=10u w=10u
Cw0 xota_n1 VDD 6e-15
Cw1 xota_n1 xota_n2 2e-15
Cw2 xota_n1 xota_tail 2e-15
Cw3 xota_n2 VDD 12e-15
Cw4 xota_n2 OUT 5e-15
Cw5 xota_n2 xota_cz 1e-15
Cw6 xota_cz VSS 4e-15
Cw7 OUT VSS 30e-15
Cw8 OUT ibias 5e-15
Cw9 INP INN 3e-15
Cw10 xota_tail VSS 7e-15
Cw11 pgate ngate 4e-15
Cw12 xbias_x VSS 3e-15
Cw13 ibias VSS 4e-15
.ends multa_afe
