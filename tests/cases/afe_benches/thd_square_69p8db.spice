* ----------------------------------------------------------------------------
* thd_square_69p8db.spice    ideal OTA with square-law distortion, THD -69.8 dB
* ----------------------------------------------------------------------------

* eamp holds INN at INP = vdd/2. With u = v(source) - vdd/2 on the bench's
* 100 kOhm and y = v(OUT) - vdd/2 on its 200 kOhm, the currents into INN meet
* bsquare's in u / 100k + y / 200k = k y^2, so y = -2 u + a y^2 with
* a = 200k x k. For u = U sin(wt) this gives
*   y = -2 U sin(wt) + 2 a U^2 (1 - cos(2 wt)) + O(a^2 U^3)
* so HD2 = a U, and the third harmonic of 2 (a U)^2 adds under 1e-4 dB.
* k = 3.2359 nA/V^2, U = 0.5 V: a U = 3.2359e-4, THD = -69.80 dB

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
eamp     OUT  VSS  INP  INN  1e6
bsquare  INN  VSS  i = 3.2359366e-9 * (V(OUT) - V(INP))^2
.ends multa_afe
