* ----------------------------------------------------------------------------
* noise_negative.spice    buffer whose series resistor has negative noise
* ----------------------------------------------------------------------------

* A negative resistance gives a negative thermal noise power, as a fully-on
* switch does in some transistor models, and ngspice gives its density as nan.

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
rseries  INP    input  -10k
eamp     OUT    VSS    input  INN  1e6
.ends multa_afe
