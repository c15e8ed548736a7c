* ----------------------------------------------------------------------------
* cmrr_ad_pole.spice    differential gain with a pole, flat common-mode gain
* ----------------------------------------------------------------------------

* The differential stage gives Ad = gm R / (1 + j f / fd) with gm R = 1e4 and
* fd = 1 / (2 pi R C) = 1 kHz. The common-mode stage, which each input drives
* with half of gcm, gives Acm = gcm Rcm = 0.1 without a pole. The run on INP
* alone reads Ad + Acm / 2.
*
* At 1 Hz, |Ad| = 1e4 within 5e-7, so
* cmrr_dc_db  = 20 log 10000.05 - 20 log 0.1 = 80.0000 + 20 = 100.0000 dB
* At 10 kHz, |Ad| = 1e4 / sqrt(1 + 10^2), whose size Acm / 2 raises by 5 ppm, so
* cmrr_10k_db = 80 - 10 log 101 + 20 = 79.9568 dB
* which is 20.0432 dB below cmrr_dc_db.

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
gfirst   0       first   INP  INN  1m
rfirst   first   0       10meg
cfirst   first   0       15.91549p

gcmp     0       common  INP  0    0.5u
gcmn     0       common  INN  0    0.5u
rcommon  common  0       100k

bout     OUT     0       v = V(first) + V(common)
.ends multa_afe
