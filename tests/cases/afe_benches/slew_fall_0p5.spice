* ----------------------------------------------------------------------------
* slew_fall_0p5.spice    stage that rises at 5.1 V/us and falls at 0.5 V/us
* ----------------------------------------------------------------------------

* slew_rise_5p1_fall_4p9.spice with fall = 0.205 mA, so OUT falls at
* 0.205 mA / 400 pF - 0.0125 V/us = 0.5 V/us and covers 1.01 V of the 2 us
* after the falling step. It ends at 1.64 V, above the 90 % level of 0.85 V,
* so the falling edge gives no figure and the run must fail.

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
.param gm   = 0.1
.param rise = 2.045m
.param fall = 0.205m

bstage  VSS  OUT  i = max(-fall, min(rise, gm * V(INP, INN)))
cint    OUT  VSS  398p
.ends multa_afe
