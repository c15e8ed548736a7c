* reference of the pex cases
.subckt multa_bias IBIAS PG NG VDD VSS
XMIRROR_M1 PG PG VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XMIRROR_M2 NG PG VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XMIRROR_M3 IBIAS PG VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XCORE_M1 PG NG X VSS sg13_hv_nmos w=10u l=1u ng=1
XCORE_M2 NG NG VSS VSS sg13_hv_nmos w=10u l=1u ng=1
XRS_R1 X VSS VSS rppd w=1u l=19.6u
.ends multa_bias
