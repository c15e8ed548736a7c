* ----------------------------------------------------------------------------
* psrr_vss_none.spice    no VSS ripple on the output
* ----------------------------------------------------------------------------

* The amplifier has A0 = gm R = 1e4 and its pole at 1 / (2 pi R C) = 100 Hz,
* and OUT takes kdd V(VDD) + kss V(VSS) besides. As a buffer the output ripple
* is k / (1 + A) for a unit ripple, of size |k| / |1 + A|, and at 10 kHz
* |1 + A| = sqrt(10001^2 + 100^2) / sqrt(1 + 100^2) = 100.010 = 40.0009 dB.
*
* vdd_10k_db = 40.0009 - 20 log 0.1012 = 40.0009 + 19.8964 = 59.8973 dB
* vss_10k_db is void, as k = 0 leaves the output without ripple

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
.param kdd = 0.1012
.param kss = 0

gfirst  0      first  INP  INN  1m
rfirst  first  0      10meg
cfirst  first  0      159.1549p
bout    OUT    0      v = V(first) + kdd * V(VDD) + kss * V(VSS)
.ends multa_afe
