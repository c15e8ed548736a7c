MULTA input offset of the OTA as a unity-gain buffer
* ----------------------------------------------------------------------------
* offset.sp    input offset of the buffer at mid-rail
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- circuit ---

xafe     mid out out mid mid mid mid vdd 0  multa_afe

vsupply  vdd  0  {vdd}
vmid     mid  0  {vdd/2}

* A mismatch sample at ss_hot_low settled without a path from every node to
* ground on a false point with N2 at 81 V and 1.94 A from the supply. 1 Tohm
* draws 3.6 pA at full supply.
.option rshunt=1e12

* ---------------------------------------------------------------- measure ---

.control
set num_threads=1
op

* no state of the circuit draws 10 mA, so such a point voids the run
let supply_ma = -1000 * i(vsupply)
if abs(supply_ma) > 10
  echo "offset: the operating point draws $&supply_ma mA from the supply, which is no state of the circuit, so the run is void"
  unlet supply_ma
end
let vos_mv = 1000 * (v(out) - v(mid)) + 0 * supply_ma
print vos_mv
.endc

.end
