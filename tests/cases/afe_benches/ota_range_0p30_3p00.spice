* ----------------------------------------------------------------------------
* ota_range_0p30_3p00.spice    bare OTA, 6 dB down at 0.30 V and 3.00 V
* ----------------------------------------------------------------------------

* range_0p30_3p00.spice on the ports of multa_ota, with rbias as the path of
* the bench's 10 uA into IBIAS.
*
* The stage drives OUT with gm (INP - INN) into a conductance of its own that
* rises towards each rail: g(v) = g0 (1 + a exp((v - 3.00) / w) + a exp((0.30 - v) / w)),
* the derivative of the current of bload. With a = 10^(6/20) - 1 = 0.995262
* and w = 50 mV, g(3.00) = g(0.30) = 1.995262 g0 while g(1.65) = g0 within
* 2e-12, so the gain gm / g is 60 dB at mid-rail and 54 dB at 0.30 V and
* 3.00 V exactly. cout puts the stage's pole at g / (2 pi cout) = 100 Hz and
* above, which leaves the gain at 1 Hz within 5e-5 of gm / g, while the gain
* at 1 MHz is the same at every level.

.subckt multa_ota INP INN OUT IBIAS VDD VSS
.param g0 = 1u
.param a = 0.995262
.param w = 0.05
.param low = 0.30
.param high = 3.00

gstage  VSS  OUT  INP  INN  1m
cout    OUT  VSS  1.591549n
bload   OUT  VSS  i = g0 * ((V(OUT) - 1.65)
+                 + a * w * (exp((V(OUT) - high) / w) - exp((1.65 - high) / w))
+                 - a * w * (exp((low - V(OUT)) / w) - exp((low - 1.65) / w)))
rbias   IBIAS  VSS  70k
.ends multa_ota
