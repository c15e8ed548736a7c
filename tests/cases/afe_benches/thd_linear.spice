* ----------------------------------------------------------------------------
* thd_linear.spice    ideal OTA without distortion
* ----------------------------------------------------------------------------

* Every tone beside the fundamental is numerical, so the figure shows the
* bench's floor.

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
eamp     OUT  VSS  INP  INN  1e6
.ends multa_afe
