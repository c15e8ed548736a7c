* ----------------------------------------------------------------------------
* noise_slow_buffer.spice    10 kOhm at INP of a buffer closed at 100 kHz
* ----------------------------------------------------------------------------

* noise_white_10k.spice with a one-pole stage of A0 = gm R = 1000 and a pole
* at 1 / (2 pi R C) = 100 Hz, so the buffer's gain falls from 0.999 past
* 100.1 kHz. The input noise is still 4kTR = 1.6576e-16 V^2/Hz at 27 C.
* vn_1k = sqrt(4kTR) = 12.875 nV/rtHz
* vn_int = sqrt(4kTR x (1 MHz - 10 Hz)) = 12.875 uV
* rstage adds 0.13 nV/rtHz at the input, 0.005 % of the power. At OUT the
* noise integrates to 4.935 uV.

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
rseries  INP    input  10k
gstage   VSS    first  input  INN  1m
rstage   first  VSS    1meg
cstage   first  VSS    1.591549n
eout     OUT    VSS    first  VSS  1
.ends multa_afe
