* ----------------------------------------------------------------------------
* slew_clipped_2p40.spice    stage whose output stops at 2.40 V
* ----------------------------------------------------------------------------

* slew_rise_5p1_fall_4p9.spice with 1 S from OUT to VSS above 2.40 V, which
* holds the rising OUT at 2.40 V + 2.045 mA / 1 S = 2.402 V, short of the
* 90 % level of 2.45 V. The fall starts below its 10 % level of 2.45 V, so
* neither edge gives a figure and the run must fail.

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
.param gm   = 0.1
.param rise = 2.045m
.param fall = 1.965m

bstage  VSS  OUT  i = max(-fall, min(rise, gm * V(INP, INN)))
cint    OUT  VSS  398p
bclip   OUT  VSS  i = max(0, V(OUT) - 2.40)
.ends multa_afe
