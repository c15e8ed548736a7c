* ----------------------------------------------------------------------------
* noise_white_125c.spice    noise_white_10k.spice simulated at 125 C
* ----------------------------------------------------------------------------

* The temperature is set here as signoff sets it for a corner, so a bench
* that holds its own temperature reads the 27 C density of 12.875 nV/rtHz.
* 4kTR at 125 C = 4 x 1.380649e-23 x 398.15 x 10k = 2.1988e-16 V^2/Hz
* vn_1k = sqrt(4kTR) = 14.828 nV/rtHz
* vn_int = sqrt(4kTR x (1 MHz - 10 Hz)) = 14.828 uV

.temp 125

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
rseries  INP    input  10k
eamp     OUT    VSS    input  INN  1e6
.ends multa_afe
