* ----------------------------------------------------------------------------
* ota_loop_ugf_600m.spice    one-pole OTA whose ugf lies past half the sweep
* ----------------------------------------------------------------------------

* ota_loop_one_pole.spice with cstage cut to 0.2652582 pF, which puts p1 at
* 600 kHz. ugf = p1 sqrt(A0^2 - 1) = 600.0 MHz, so twice the ugf lies beyond
* the 1 GHz end of the sweep and phase_2ugf_deg is given as 0.
* pm = 180 - atan(ugf / p1) = 90.06 deg

.subckt multa_ota INP INN OUT IBIAS VDD VSS
rbias   IBIAS  VSS    100k
bstage  VSS    first  i = 1m * v(INP, INN) * v(IBIAS, VSS)
rstage  first  VSS    1meg
cstage  first  VSS    0.2652582p
eout    OUT    VSS    first  VSS  1
.ends multa_ota
