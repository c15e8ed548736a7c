* ----------------------------------------------------------------------------
* noise_white_10k.spice    ideal buffer with 10 kOhm in series with INP
* ----------------------------------------------------------------------------

* No current flows in rseries, so its thermal noise is the input noise.
* 4kTR at 27 C = 4 x 1.380649e-23 x 300.15 x 10k = 1.6576e-16 V^2/Hz
* vn_1k = sqrt(4kTR) = 12.875 nV/rtHz
* vn_int = sqrt(4kTR x (1 MHz - 10 Hz)) = 12.875 uV

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
rseries  INP    input  10k
eamp     OUT    VSS    input  INN  1e6
.ends multa_afe
