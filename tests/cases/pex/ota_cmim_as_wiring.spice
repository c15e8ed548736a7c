*********************************************************
*** NGSPICE file of the pex cases, in the form of KLayout-PEX 0.6.12
*** without --blackbox true: no cap_cmim, and the two units as one 304.8 fF wire
*********************************************************

.SUBCKT multa_ota CZ INN OUT IBIAS N2 INP TAIL N1 VDD VSS \$12
X$1 N1 N1 VDD VDD sg13_hv_pmos w=1e-05 l=2e-06 as=3.4e-12 ad=3.4e-12
+ ps=2.068e-05 pd=2.068e-05
X$2 N2 N1 VDD VDD sg13_hv_pmos w=1e-05 l=2e-06 as=3.4e-12 ad=3.4e-12
+ ps=2.068e-05 pd=2.068e-05
X$3 N1 INN TAIL VSS sg13_hv_nmos w=1e-05 l=2e-06 as=3.4e-12 ad=3.4e-12
+ ps=2.068e-05 pd=2.068e-05
X$4 N2 INP TAIL VSS sg13_hv_nmos w=1e-05 l=2e-06 as=3.4e-12 ad=3.4e-12
+ ps=2.068e-05 pd=2.068e-05
X$5 TAIL IBIAS VSS VSS sg13_hv_nmos w=1e-05 l=1e-06 as=3.4e-12 ad=3.4e-12
+ ps=2.068e-05 pd=2.068e-05
X$6 IBIAS IBIAS VSS VSS sg13_hv_nmos w=1e-05 l=1e-06 as=3.4e-12 ad=3.4e-12
+ ps=2.068e-05 pd=2.068e-05
X$7 OUT IBIAS VSS VSS sg13_hv_nmos w=1e-05 l=1e-06 as=3.4e-12 ad=3.4e-12
+ ps=2.068e-05 pd=2.068e-05
X$8 OUT N2 VDD VDD sg13_hv_pmos w=1e-05 l=1e-06 as=3.4e-12 ad=3.4e-12
+ ps=2.068e-05 pd=2.068e-05
X$9 CZ N2 VSS rppd w=1e-06 l=1.55e-05 ps=0 b=0 m=1
Cext_1 N1 VDD 4f
Cext_2 N1 N2 1.5f
Cext_3 N1 TAIL 1.5f
Cext_4 N2 VDD 14f
Cext_5 N2 OUT 6f
Cext_6 CZ N2 0.5f
Cext_7 N2 VSS 2f
Cext_8 CZ VSS 3.5f
Cext_9 CZ VSS 1f
Cext_10 OUT VSS 20f
Cext_11 OUT VSS 6f
Cext_12 IBIAS OUT 4f
Cext_13 \$12 VSS 0.2f
Cext_14 INN INP 2f
Cext_15 CZ OUT 304.8f
.ENDS multa_ota
