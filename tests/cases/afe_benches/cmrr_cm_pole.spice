* ----------------------------------------------------------------------------
* cmrr_cm_pole.spice    flat differential gain, common-mode gain with a pole
* ----------------------------------------------------------------------------

* The differential stage gives Ad = gm R = 1e4 without a pole. The
* common-mode stage, which each input drives with half of gcm, gives
* Acm = gcm Rcm / (1 + j f / fc) with gcm Rcm = 1 and
* fc = 1 / (2 pi Rcm Ccm) = 1 kHz. The run on INP alone reads Ad + Acm / 2.
*
* At 1 Hz, |Acm| = 1 within 5e-7, so
* cmrr_dc_db  = 20 log 10000.5 - 20 log 1 = 80.0004 dB
* At 10 kHz, |Acm| = 1 / sqrt(1 + 10^2) and Acm / 2 adds 0.005 to Ad, so
* cmrr_10k_db = 20 log 10000.005 + 10 log 101 = 80.0000 + 20.0432 = 100.0432 dB
* which is 20.0428 dB above cmrr_dc_db.

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
gfirst   0       first   INP  INN  1m
rfirst   first   0       10meg

gcmp     0       common  INP  0    0.5u
gcmn     0       common  INN  0    0.5u
rcommon  common  0       1meg
ccommon  common  0       159.1549p

bout     OUT     0       v = V(first) + V(common)
.ends multa_afe
