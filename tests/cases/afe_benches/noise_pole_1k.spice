* ----------------------------------------------------------------------------
* noise_pole_1k.spice    input noise of 100 kOhm filtered by a 1 kHz pole
* ----------------------------------------------------------------------------

* rnoise and cnoise in parallel carry no current, and enoise adds the voltage
* across them in series with INP. Their pole lies outside the signal path,
* so the input noise keeps the pole: S(f) = 4kTR / (1 + (f / fp)^2) with
* 4kTR = 1.6576e-15 V^2/Hz at 27 C and fp = 1 / (2 pi R C) = 1 kHz.
* vn_1k = sqrt(4kTR / 2) = 28.789 nV/rtHz
* vn_int = sqrt(4kTR fp (atan(1000) - atan(0.01))) = 1.6080 uV
* The density at 10 kHz is 4.051 nV/rtHz and at 900 Hz 30.26 nV/rtHz.

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
rnoise   noise  VSS    100k
cnoise   noise  VSS    1.591549n
enoise   input  INP    noise  VSS  1
eamp     OUT    VSS    input  INN  1e6
.ends multa_afe
