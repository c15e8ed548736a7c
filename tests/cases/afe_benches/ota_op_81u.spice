* ----------------------------------------------------------------------------
* ota_op_81u.spice    ideal OTA drawing 81 uA with +1.5 mV offset
* ----------------------------------------------------------------------------

* iinside draws 81 uA from VDD to VSS. rbias turns the bench's 10 uA into
* IBIAS into 0.7 V and returns it to VSS, so it stays out of the VDD figure.
* The amplifier drives OUT from VSS and draws nothing from VDD.
* OUT = 1.65 V + 1.45 V tanh(A (INP + vos - INN) / 1.45 V), A = 1e6, so the
* buffer at mid-rail gives OUT - INP = A vos / (1 + A) = 1.5 mV - 1.5 nV, and
* 0.1 V between the inputs holds the open-loop copies at 3.1 V and 0.2 V.

.subckt multa_ota INP INN OUT IBIAS VDD VSS
iinside  VDD      VSS    81u
rbias    IBIAS    VSS    70k
voffset  shifted  INP    1.5m
bamp     OUT      VSS    v = 1.65 + 1.45 * tanh(1e6 * v(shifted, INN) / 1.45)
.ends multa_ota
