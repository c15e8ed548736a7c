* ----------------------------------------------------------------------------
* noise_white_40k.spice    ideal buffer with 40 kOhm in series with INP
* ----------------------------------------------------------------------------

* Four times the resistance of noise_white_10k.spice, twice its density.
* 4kTR at 27 C = 4 x 1.380649e-23 x 300.15 x 40k = 6.6305e-16 V^2/Hz
* vn_1k = sqrt(4kTR) = 25.750 nV/rtHz
* vn_int = sqrt(4kTR x (1 MHz - 10 Hz)) = 25.749 uV

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
rseries  INP    input  40k
eamp     OUT    VSS    input  INN  1e6
.ends multa_afe
