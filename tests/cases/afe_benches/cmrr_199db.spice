* ----------------------------------------------------------------------------
* cmrr_199db.spice    rejection of 199 dB, just inside the bench's floor
* ----------------------------------------------------------------------------

* Ad = gm R = 1e4 and Acm = gcm Rcm = 1.12e-6, both flat, which is over the
* bench's floor of 1e-10 Ad. At 1 Hz the holding lifts INN over INP by
* 2.53e-14 of the common-mode signal, which takes 1e4 x 2.53e-14 = 2.5e-10
* from the common-mode output.
*
* cmrr_dc_db  = 20 log 1e4 - 20 log (1.12e-6 - 2.5e-10) = 199.0156 + 0.0020 = 199.018 dB
* cmrr_10k_db = 20 log 1e4 - 20 log 1.12e-6 = 200 - 0.9844 = 199.016 dB

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
gfirst   0       first   INP  INN  1m
rfirst   first   0       10meg

gcmp     0       common  INP  0    0.5u
gcmn     0       common  INN  0    0.5u
rcommon  common  0       1.12

bout     OUT     0       v = V(first) + V(common)
.ends multa_afe
