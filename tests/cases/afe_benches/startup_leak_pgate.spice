* ----------------------------------------------------------------------------
* startup_leak_pgate.spice    starting reference, PGATE pulled down at t = 0 if free
* ----------------------------------------------------------------------------

* startup_starts.spice with 10 uA out of PGATE in the operating point only,
* where time is 0. Held at VDD, PGATE keeps IBP1 off at the release, so the
* held start reads 0 and every other figure is 10. Left free, PGATE sits 1 V
* under VDD and IBP1 carries 10 uA at the release, so a bench that holds
* NGATE alone voids the held start.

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

* current of the operating point alone
bleak   PGATE  VSS    i = 10u * (time > 0 ? 0 : 1)
.ends multa_afe
