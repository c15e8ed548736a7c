* ----------------------------------------------------------------------------
* ota_loop_below_unity.spice    bare OTA of gain 0.5, no unity crossing
* ----------------------------------------------------------------------------

* loop_below_unity.spice on the ports of multa_ota. With no crossing,
* ugf_mhz, pm_deg and phase_2ugf_deg are given as 0.

.subckt multa_ota INP INN OUT IBIAS VDD VSS
rbias  IBIAS  VSS  100k
eout   OUT    VSS  INP  INN  0.5
.ends multa_ota
