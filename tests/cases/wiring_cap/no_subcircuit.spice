* ----------------------------------------------------------------------------
* no_subcircuit.spice    capacitor lines outside any subcircuit
* ----------------------------------------------------------------------------

Cw0 n1 VSS 1f
Cw1 n2 VSS 2f
