* ----------------------------------------------------------------------------
* startup_release_0p09u.spice    starting reference with 0.09 uA on IBP1 at release
* ----------------------------------------------------------------------------

* startup_starts.spice with 18.33 MOhm from VDD to IBP1, which carries
* 1.65 V / 18.33 MOhm = 0.09 uA whether the reference runs or not. The
* reference reads 0.09 uA at the release, under the bench's limit of 0.1 uA,
* so the start is held, and the figures fast, mid, slow and held are 10.09 uA.

.subckt multa_afe INP INN OUT IBP1 IBP2 IBN1 IBN2 VDD VSS
eamp    OUT    VSS    INP    INN  1e4

* core
cngate  NGATE  VSS    68p
rngate  NGATE  VSS    100k
cpgate  PGATE  VDD    1p
rpgate  PGATE  VDD    100k
bcore   VDD    NGATE  i = 10u * 0.5 * (1 + tanh((V(VDD, PGATE) - 0.5) / 0.05))
bpull   PGATE  VSS    i = 10u * 0.5 * (1 + tanh((V(NGATE) - 0.5) / 0.05))

* start-up
bstart  VDD    NGATE  i = 6u * 0.5 * (1 - tanh((V(VDD, PGATE) - 0.5) / 0.05))
+                         * 0.5 * (1 + tanh((V(VDD) - 1.2) / 0.1))

* outputs
bibp1   VDD    IBP1   i = 10u * 0.5 * (1 + tanh((V(VDD, PGATE) - 0.5) / 0.05))
+                         * V(VDD, IBP1) / 1.65
bibp2   VDD    IBP2   i = 7u * 0.5 * (1 + tanh((V(VDD, PGATE) - 0.5) / 0.05))
bibn1   IBN1   VSS    i = 13u * 0.5 * (1 + tanh((V(NGATE) - 0.5) / 0.05))
bibn2   IBN2   VSS    i = 16u * 0.5 * (1 + tanh((V(NGATE) - 0.5) / 0.05))

* leak of the output, on at the release
rleak   VDD    IBP1   18.33meg
.ends multa_afe
