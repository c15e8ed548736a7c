* ----------------------------------------------------------------------------
* range_slope_inside.spice    DC slope 6 dB down at 2.80 V, gain at 3.00 V
* ----------------------------------------------------------------------------

* range_0p30_3p00.spice with a second load, bdc, that only DC reaches,
* through the 1 GH ldc. It adds g0 a exp((v - 2.80) / w) to the conductance
* at DC, so the slope of the DC sweep falls 6 dB at 2.80 V, while at 1 Hz
* ldc leaves under 2e-4 of g0 in the branch and the gain still falls 6 dB at
* 0.30 V and 3.00 V. The first probe of the high side then lies 20 steps
* inside the edge.

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
.param g0 = 1u
.param a = 0.995262
.param w = 0.05
.param low = 0.30
.param high = 3.00
.param early = 2.80

gstage  VSS  OUT  INP  INN  1m
cout    OUT  VSS  1.591549n
bload   OUT  VSS  i = g0 * ((V(OUT) - 1.65)
+                 + a * w * (exp((V(OUT) - high) / w) - exp((1.65 - high) / w))
+                 - a * w * (exp((low - V(OUT)) / w) - exp((low - 1.65) / w)))
ldc     OUT  dc   1g
bdc     dc   VSS  i = g0 * a * w * (exp((V(dc) - early) / w) - exp((1.65 - early) / w))
.ends multa_afe
