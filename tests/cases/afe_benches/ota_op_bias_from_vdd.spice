* ----------------------------------------------------------------------------
* ota_op_bias_from_vdd.spice    ideal OTA whose IBIAS returns to VDD
* ----------------------------------------------------------------------------

* ota_op_81u.spice with rbias to VDD. The bench's 10 uA into IBIAS then flows
* back into VDD, where the figure counts it against the 81 uA inside, so the
* VDD pin carries 71 uA. IBIAS sits 0.7 V above VDD.

.subckt multa_ota INP INN OUT IBIAS VDD VSS
iinside  VDD      VSS    81u
rbias    IBIAS    VDD    70k
voffset  shifted  INP    1.5m
bamp     OUT      VSS    v = 1.65 + 1.45 * tanh(1e6 * v(shifted, INN) / 1.45)
.ends multa_ota
