* ----------------------------------------------------------------------------
* offset_false_point.spice    ideal OTA drawing 11 mA from the supply
* ----------------------------------------------------------------------------

* The 300 ohm load draws 11 mA at 3.3 V, just past the bench's bound of
* 10 mA, as a false operating point would.

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
voffset  shifted  INP  1.5m
eamp     OUT      VSS  shifted  INN  1e9
rload    VDD      VSS  300
.ends multa_afe
