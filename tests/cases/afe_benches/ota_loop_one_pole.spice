* ----------------------------------------------------------------------------
* ota_loop_one_pole.spice    one-pole OTA biased from IBIAS, 60 dB and 10 MHz
* ----------------------------------------------------------------------------

* rbias turns the bench's 10 uA into IBIAS into 1 V, and gm = 1 mS/V x V(IBIAS)
* = 1 mS. A current out of IBIAS would turn gm negative and the feedback
* positive, and a current other than 10 uA would move the gain.
*
* A0 = gm R = 1 mS x 1 MOhm = 1000 = 60 dB, p1 = 1 / (2 pi R C) = 10 kHz.
* The ideal output buffer leaves the pole where it is under any load.
* ugf = p1 sqrt(A0^2 - 1) = 10.00 MHz
* pm = 180 - atan(ugf / p1) = 180 - 89.94 = 90.06 deg

.subckt multa_ota INP INN OUT IBIAS VDD VSS
rbias   IBIAS  VSS    100k
bstage  VSS    first  i = 1m * v(INP, INN) * v(IBIAS, VSS)
rstage  first  VSS    1meg
cstage  first  VSS    15.91549p
eout    OUT    VSS    first  VSS  1
.ends multa_ota
