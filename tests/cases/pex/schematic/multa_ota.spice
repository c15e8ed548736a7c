* two-stage OTA of the pex cases, with two cap_cmim units
.subckt multa_ota INP INN OUT IBIAS VDD VSS
XLOAD_M1 N1 N1 VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XLOAD_M2 N2 N1 VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XPAIR_MA N1 INN TAIL VSS sg13_hv_nmos w=10u l=2u ng=1
XPAIR_MB N2 INP TAIL VSS sg13_hv_nmos w=10u l=2u ng=1
XBIAS_M1 TAIL IBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1
XBIAS_M2 IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1
XBIAS_M3 OUT IBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1
XM3_M1 OUT N2 VDD VDD sg13_hv_pmos w=10u l=1u ng=1
XRZ_R1 N2 CZ VSS rppd w=1u l=15.5u
XCC_CA1 CZ OUT cap_cmim w=10u l=10u
XCC_CA2 CZ OUT cap_cmim w=10u l=10u
.ends multa_ota
