* ----------------------------------------------------------------------------
* ota_slew_rise_10_fall_3.spice    bare OTA, 10 V/us up and 3 V/us down
* ----------------------------------------------------------------------------

* slew_rise_10_fall_3.spice on the ports of multa_ota, with rbias as the path of
* the bench's 10 uA into IBIAS.
*
* The stage drives OUT with gm (INP - INN), held between -fall and +rise,
* into cint. With the 2 pF load, C = 400 pF. In the bench the resistors draw
* (OUT - IN) / R from OUT, R = 200 kOhm, so while the stage is held
* C |dOUT/dt| = I - d / R, where d is the distance of OUT from IN towards
* which it moves. OUT takes t = R C ln((I R - d10) / (I R - d90)) from 10 %
* to 90 % of the 2 V step, with d10 = 0.2 V and d90 = 1.8 V on either edge
* at 3.3 V. INP - INN is 0.1 V at 90 %, where gm = 0.1 S still asks 10 mA,
* so the stage stays held. The figure 1.6 V / t is I / C - 0.0125 V/us
* within 2e-5 at 3.3 V.
*   rising   I = 4.005 mA    sr_rise_vus = 10.000
*   falling  I = 1.205 mA    sr_fall_vus = 3.000

* IN sits at vdd - 0.65 V and vdd - 2.65 V, so the rising d10 and d90 are
* 3.5 V - vdd and 5.1 V - vdd, the falling ones vdd - 3.1 V and vdd - 1.5 V.
* The figures at the supply extremes follow.
*   3.0 V    sr_rise_vus = 9.99625     sr_fall_vus = 3.00374
*   3.6 V    sr_rise_vus = 10.00375    sr_fall_vus = 2.99624

.subckt multa_ota INP INN OUT IBIAS VDD VSS
.param gm   = 0.1
.param rise = 4.005m
.param fall = 1.205m

bstage  VSS    OUT  i = max(-fall, min(rise, gm * V(INP, INN)))
cint    OUT    VSS  398p
rbias   IBIAS  VSS  70k
.ends multa_ota
