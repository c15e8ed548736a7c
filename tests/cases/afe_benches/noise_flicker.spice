* ----------------------------------------------------------------------------
* noise_flicker.spice    input noise of 1 kOhm with flicker, corner 12 kHz
* ----------------------------------------------------------------------------

* ibias drives 100 uA through rnoise, whose model adds a current noise of
* KF I^AF / f = 2e-11 x (100 uA)^2 / f = 2e-19 / f A^2/Hz. enoise adds the
* voltage across rnoise in series with INP, which leaves the signal path
* flat, so S(f) = 4kTR + K / f with 4kTR = 1.6576e-17 V^2/Hz at 27 C and
* K = R^2 x 2e-19 = 2e-13 V^2. The two meet at 12.07 kHz.
* vn_1k = sqrt(4kTR + K / 1 kHz) = 14.717 nV/rtHz
* vn_int = sqrt(4kTR x (1 MHz - 10 Hz) + K ln(1e5)) = 4.3448 uV

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
ibias    VSS    noise  100u
rnoise   noise  VSS    1k  flicker
enoise   input  INP    noise  VSS  1
eamp     OUT    VSS    input  INN  1e6
.model flicker r kf=2e-11 af=2
.ends multa_afe
