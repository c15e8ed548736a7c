* ----------------------------------------------------------------------------
* noise_pole_10hz.spice    input noise of 1 MOhm filtered by a 10 Hz pole
* ----------------------------------------------------------------------------

* As noise_pole_1k.spice, with most of the noise power near the lower edge
* of the band: 4kTR = 1.6576e-14 V^2/Hz at 27 C and fp = 10 Hz.
* vn_1k = sqrt(4kTR / (1 + 100^2)) = 1.2874 nV/rtHz
* vn_int = sqrt(4kTR fp (atan(1e5) - atan(1))) = 0.36081 uV
* Taken from 1 Hz the integral would be 0.4938 uV, and from 100 Hz 0.1285 uV.

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
rnoise   noise  VSS    1meg
cnoise   noise  VSS    15.91549n
enoise   input  INP    noise  VSS  1
eamp     OUT    VSS    input  INN  1e6
.ends multa_afe
