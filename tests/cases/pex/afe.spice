*********************************************************
*** NGSPICE file of the pex cases, in the form of KLayout-PEX 0.6.12
*** from a flat copy whose inner labels of XOTA and XBIAS read INSTANCE.NET
*** XOTA: N1 7 fF, N2 24 fF, CZ 5 fF, OUT 36 fF, 76.2 fF in all
*********************************************************

.SUBCKT multa_afe INP INN OUT VDD VSS NGATE|XBIAS.NG PGATE IBIAS XOTA.N1 XOTA.N2
+ XOTA.CZ XOTA.TAIL XBIAS.X \$17
X$1 PGATE PGATE VDD VDD sg13_hv_pmos w=1e-05 l=2e-06 as=3.4e-12 ad=3.4e-12
+ ps=2.068e-05 pd=2.068e-05
X$2 NGATE|XBIAS.NG PGATE VDD VDD sg13_hv_pmos w=1e-05 l=2e-06 as=3.4e-12 ad=3.4e-12
+ ps=2.068e-05 pd=2.068e-05
X$3 IBIAS PGATE VDD VDD sg13_hv_pmos w=1e-05 l=2e-06 as=3.4e-12 ad=3.4e-12
+ ps=2.068e-05 pd=2.068e-05
X$4 PGATE NGATE|XBIAS.NG XBIAS.X VSS sg13_hv_nmos w=1e-05 l=1e-06 as=3.4e-12 ad=3.4e-12
+ ps=2.068e-05 pd=2.068e-05
X$5 NGATE|XBIAS.NG NGATE|XBIAS.NG VSS VSS sg13_hv_nmos w=1e-05 l=1e-06 as=3.4e-12 ad=3.4e-12
+ ps=2.068e-05 pd=2.068e-05
X$6 XBIAS.X VSS VSS rppd w=1e-06 l=1.96e-05 ps=0 b=0 m=1
X$7 XOTA.N1 XOTA.N1 VDD VDD sg13_hv_pmos w=1e-05 l=2e-06 as=3.4e-12 ad=3.4e-12
+ ps=2.068e-05 pd=2.068e-05
X$8 XOTA.N2 XOTA.N1 VDD VDD sg13_hv_pmos w=1e-05 l=2e-06 as=3.4e-12 ad=3.4e-12
+ ps=2.068e-05 pd=2.068e-05
X$9 XOTA.N1 INN XOTA.TAIL VSS sg13_hv_nmos w=1e-05 l=2e-06 as=3.4e-12 ad=3.4e-12
+ ps=2.068e-05 pd=2.068e-05
X$10 XOTA.N2 INP XOTA.TAIL VSS sg13_hv_nmos w=1e-05 l=2e-06 as=3.4e-12 ad=3.4e-12
+ ps=2.068e-05 pd=2.068e-05
X$11 XOTA.TAIL IBIAS VSS VSS sg13_hv_nmos w=1e-05 l=1e-06 as=3.4e-12 ad=3.4e-12
+ ps=2.068e-05 pd=2.068e-05
X$12 IBIAS IBIAS VSS VSS sg13_hv_nmos w=1e-05 l=1e-06 as=3.4e-12 ad=3.4e-12
+ ps=2.068e-05 pd=2.068e-05
X$13 OUT IBIAS VSS VSS sg13_hv_nmos w=1e-05 l=1e-06 as=3.4e-12 ad=3.4e-12
+ ps=2.068e-05 pd=2.068e-05
X$14 OUT XOTA.N2 VDD VDD sg13_hv_pmos w=1e-05 l=1e-06 as=3.4e-12 ad=3.4e-12
+ ps=2.068e-05 pd=2.068e-05
X$15 XOTA.CZ XOTA.N2 VSS rppd w=1e-06 l=1.55e-05 ps=0 b=0 m=1
X$16 XOTA.CZ OUT cap_cmim w=1e-05 l=1e-05 m=1
X$17 XOTA.CZ OUT cap_cmim w=1e-05 l=1e-05 m=1
Cext_1 XOTA.N1 VDD 4f
Cext_2 XOTA.N1 XOTA.N2 1.5f
Cext_3 XOTA.N1 XOTA.TAIL 1.5f
Cext_4 XOTA.N2 VDD 14f
Cext_5 XOTA.N2 OUT 6f
Cext_6 XOTA.CZ XOTA.N2 0.5f
Cext_7 XOTA.N2 VSS 2f
Cext_8 XOTA.CZ VSS 3.5f
Cext_9 XOTA.CZ VSS 1f
Cext_10 OUT VSS 20f
Cext_11 OUT VSS 6f
Cext_12 IBIAS OUT 4f
Cext_13 \$17 VSS 0.2f
Cext_14 INN INP 2f
Cext_15 NGATE|XBIAS.NG PGATE 3f
Cext_16 XBIAS.X VSS 2f
Cext_17 IBIAS VSS 5f
.ENDS multa_afe
