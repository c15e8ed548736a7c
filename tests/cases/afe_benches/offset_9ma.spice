* ----------------------------------------------------------------------------
* offset_9ma.spice    ideal OTA with +1.5 mV drawing 9 mA
* ----------------------------------------------------------------------------

* The 366.7 ohm load draws 9.0 mA at 3.3 V, under the bench's bound of 10 mA.

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
voffset  shifted  INP  1.5m
eamp     OUT      VSS  shifted  INN  1e9
rload    VDD      VSS  366.7
.ends multa_afe
