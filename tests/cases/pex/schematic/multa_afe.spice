* top cell of the pex cases
.subckt multa_afe INP INN OUT VDD VSS
XBIAS IBIAS PGATE NGATE VDD VSS multa_bias
XOTA INP INN OUT IBIAS VDD VSS multa_ota
.ends multa_afe
