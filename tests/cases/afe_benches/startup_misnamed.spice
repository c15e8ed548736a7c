* ----------------------------------------------------------------------------
* startup_misnamed.spice    running reference whose gate lines are not PGATE and NGATE
* ----------------------------------------------------------------------------

* startup_starts.spice with its gate lines named PG and NG, and two stale nets
* named PGATE and NGATE that hold nothing. The .ic then holds the stale nets,
* the reference runs at 10 uA from the operating point on, and the held start
* must be void.

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
eamp     OUT    VSS    INP    INN  1e4

* core
cngate   NG     VSS    68p
rngate   NG     VSS    100k
cpgate   PG     VDD    1p
rpgate   PG     VDD    100k
bcore    VDD    NG     i = 10u * 0.5 * (1 + tanh((V(VDD, PG) - 0.5) / 0.05))
bpull    PG     VSS    i = 10u * 0.5 * (1 + tanh((V(NG) - 0.5) / 0.05))

* start-up
bstart   VDD    NG     i = 6u * 0.5 * (1 - tanh((V(VDD, PG) - 0.5) / 0.05))
+                         * 0.5 * (1 + tanh((V(VDD) - 1.2) / 0.1))

* outputs
bibp1    VDD    IBP1   i = 10u * 0.5 * (1 + tanh((V(VDD, PG) - 0.5) / 0.05))
+                         * V(VDD, IBP1) / 1.65
bibp2    VDD    IBP2   i = 7u * 0.5 * (1 + tanh((V(VDD, PG) - 0.5) / 0.05))
bibn1    IBN1   VSS    i = 13u * 0.5 * (1 + tanh((V(NG) - 0.5) / 0.05))
bibn2    IBN2   VSS    i = 16u * 0.5 * (1 + tanh((V(NG) - 0.5) / 0.05))

* stale nets under the gate lines' names
rstalep  PGATE  VDD    1meg
rstalen  NGATE  VSS    1meg
.ends multa_afe
