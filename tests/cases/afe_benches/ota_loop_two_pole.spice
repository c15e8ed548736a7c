* ----------------------------------------------------------------------------
* ota_loop_two_pole.spice    two-pole OTA, 66 dB, output pole on the load
* ----------------------------------------------------------------------------

* The circuit of loop_two_pole.spice on the ports of multa_ota, with rbias as
* the path of the bench's bias current. The second pole is set by the bench's
* 2 pF on OUT, and INN loads the feedback line with Rin, which only the
* current injection sees.
*
* A0 = gm1 R1 x gm2 (Ro || Rin) = 1995.26 x 1.000 = 66.00 dB
* p1 = 1 / (2 pi R1 C1) = 5.000 kHz
* p2 = 1 / (2 pi (Ro || Rin) 2 pF) = 1 / (2 pi x 7.958 kOhm x 2 pF) = 10.00 MHz
* |T| = 1 where (1 + f^2 / p1^2) (1 + f^2 / p2^2) = A0^2, a quadratic in f^2,
* which gives ugf = 7.848 MHz
* pm = 180 - atan(7.848 MHz / 5 kHz) - atan(7.848 MHz / 10 MHz)
*    = 180 - 89.96 - 38.13 = 51.91 deg

.subckt multa_ota INP INN OUT IBIAS VDD VSS
rbias    IBIAS  VSS    100k

gfirst   VSS    first  INP    INN  1m
rfirst   first  VSS    1.995262meg
cfirst   first  VSS    15.95329p

gsecond  VSS    OUT    first  VSS  125.6637u
rout     OUT    VSS    15.91549k
rin      INN    VSS    15.91549k
.ends multa_ota
