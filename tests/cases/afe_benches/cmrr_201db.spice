* ----------------------------------------------------------------------------
* cmrr_201db.spice    rejection of 201 dB, just past the bench's floor
* ----------------------------------------------------------------------------

* Ad = gm R = 1e4 and Acm = gcm Rcm = 0.89e-6, both flat, a rejection of
* 201.01 dB, so the common-mode gain lies under the bench's floor of 1e-10 Ad
* and both figures are void.

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
gfirst   0       first   INP  INN  1m
rfirst   first   0       10meg

gcmp     0       common  INP  0    0.5u
gcmn     0       common  INN  0    0.5u
rcommon  common  0       0.89

bout     OUT     0       v = V(first) + V(common)
.ends multa_afe
