* ----------------------------------------------------------------------------
* cmrr_no_common.spice    amplifier without common-mode gain
* ----------------------------------------------------------------------------

* Ad = gm R = 1e4 and Acm = 0, so the common-mode run reads only the leak of
* the bench's holding, 2.5e-14 Ad at 1 Hz and less above. That lies under
* 1e-10 Ad, and both figures are void. OUT is an E source, from which the
* solver's default pivot threshold read 80 dB at 10 kHz.

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
gfirst   0       first   INP  INN  1m
rfirst   first   0       10meg
eout     OUT     0       first  0  1
.ends multa_afe
