* ----------------------------------------------------------------------------
* slew_rise_4p9_fall_5p1.spice    stage that rises at 4.9 V/us and falls at 5.1 V/us
* ----------------------------------------------------------------------------

* The stage drives OUT with gm (INP - INN), held between -fall and +rise,
* into cint. With the 2 pF load, C = 400 pF. In the bench the resistors draw
* (OUT - IN) / R from OUT, R = 200 kOhm, so while the stage is held
* C |dOUT/dt| = I - d / R, where d is the distance of OUT from IN towards
* which it moves. OUT takes t = R C ln((I R - d10) / (I R - d90)) from 10 %
* to 90 % of the 2 V step, with d10 = 0.2 V and d90 = 1.8 V on either edge
* at 3.3 V. INP - INN is 0.1 V at 90 %, where gm = 0.1 S still asks 10 mA,
* so the stage stays held. The figure 1.6 V / t is I / C - 0.0125 V/us
* within 2e-5 at 3.3 V.
*   rising   I = 1.965 mA    sr_rise_vus = 4.900
*   falling  I = 2.045 mA    sr_fall_vus = 5.100

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
.param gm   = 0.1
.param rise = 1.965m
.param fall = 2.045m

bstage  VSS  OUT  i = max(-fall, min(rise, gm * V(INP, INN)))
cint    OUT  VSS  398p
.ends multa_afe
