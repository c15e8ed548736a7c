* ----------------------------------------------------------------------------
* psrr_off_mid_0p098.spice    OUT resting 97.86 mV above mid-rail
* ----------------------------------------------------------------------------

* The amplifier of psrr_vdd_59p9.spice with an input offset of 0.098 V. As a
* buffer OUT rests d from mid-rail, where d (1 + A0) = A0 vos + kdd VDD -
* VDD/2, so d = (1e4 * 0.098 + 0.1012 * 3.3 - 1.65) / 10001 = 97.86 mV, inside
* the 100 mV that the bench accepts. The offset leaves every small-signal gain
* as it was.

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
.param kdd = 0.1012
.param kss = -0.05

voffset shifted  INP    dc 0.098
gfirst  0        first  shifted  INN  1m
rfirst  first    0      10meg
cfirst  first    0      159.1549p
bout    OUT      0      v = V(first) + kdd * V(VDD) + kss * V(VSS)
.ends multa_afe
