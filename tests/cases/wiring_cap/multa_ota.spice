* ----------------------------------------------------------------------------
* multa_ota.spice    extracted form with hand-summed wiring capacitance
* ----------------------------------------------------------------------------

* Inner nets in lower case and an OUT split into pieces, as signoff writes
* them. Only C lines count, the cap_cmim X lines do not.
*
* n1   Cw0 + Cw1                     = 3.0 + 0.5                     = 3.50 fF
* n2   Cw1 + Cw2 + Cw3 + Cw4         = 0.5 + 1.2 + 2.5 + 0.4         = 4.60 fF
* cz   Cw5 + Cw6                     = 4.0 + 0.75                    = 4.75 fF
* out  Cw6 + Cw7 + Cw8 + Cw9         = 0.75 + 12.5 + 2.0 + 0.1       = 15.35 fF
*
* Cw1 couples n1 to n2 and Cw6 cz to OUT, so each counts in both sums. Cw9
* joins two pieces of OUT and counts once. Cw10 and Cw11 touch no named net.

.subckt multa_ota INP INN OUT IBIAS VDD VSS
X0 n1 INN tail VSS sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u
+ pre_layout=0
X1 n2 INP tail VSS sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u pre_layout=0
X2 out__label2xt0 n2 VDD VDD sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X3 cz OUT cap_cmim l=10u w=10u
Cw0 n1 VSS 3e-15
Cw1 n1 n2 0.5f
Cw2 n2 VSS 1.2f
Cw3 n2
+ VSS 2.5e-15
Cw4 n2 INN 400a
Cw5 cz VSS 4.0F
Cw6 cz OUT 7.5e-16
Cw7 OUT VSS 12.5f
Cw8 out__label2xt0 VSS 2f
Cw9 OUT out__label2xn0 0.1f
Cw10 INP VSS 9f
Cw11 INN tail 1.5E-15
.ends multa_ota
