* ----------------------------------------------------------------------------
* cmrr_flat.spice    flat gains, 94 dB of common-mode rejection
* ----------------------------------------------------------------------------

* The differential stage gives Ad = gm R = 1e4 and the common-mode stage,
* which each input drives with half of gcm, Acm = gcm Rcm = 0.2, both without
* a pole. The run on INP alone reads Ad + Acm / 2.
*
* cmrr_dc_db  = 20 log 10000.1 - 20 log 0.2 = 80.0001 + 13.9794 = 93.9795 dB
* cmrr_10k_db = 93.9795 dB

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
gfirst   0       first   INP  INN  1m
rfirst   first   0       10meg

gcmp     0       common  INP  0    0.5u
gcmn     0       common  INN  0    0.5u
rcommon  common  0       200k

bout     OUT     0       v = V(first) + V(common)
.ends multa_afe
