MULTA start-up of the reference
* ----------------------------------------------------------------------------
* startup.sp    reference current after supply ramps and a held start
* ----------------------------------------------------------------------------

* held = 1 starts at full supply with both gate lines at their off rails
.param held = 0
.param ramp = 1u

* ---------------------------------------------------------------- circuit ---
* Every termination sits at half the supply as it ramps, so no output is
* driven above VDD. The reference current is read in eibp1.

xafe     half out out ibp1 ibp2 ibn1 ibn2 vdd 0  multa_afe

vsupply  vdd   0  pwl(0 {held * vdd} {ramp} {vdd})
einp     half  0  vdd 0  0.5
eibp1    ibp1  0  vdd 0  0.5
eibp2    ibp2  0  vdd 0  0.5
eibn1    ibn1  0  vdd 0  0.5
eibn2    ibn2  0  vdd 0  0.5

* Hold the gate lines at the supply's value at t = 0 in the operating point,
* which the transient then releases. On a ramp both are 0 V, as every net is.
.ic v(xafe.pgate)={held * vdd} v(xafe.ngate)=0

* The held operating point fails to converge at ff_cold_high without a path
* from every node to ground. 1 Tohm draws 3.6 pA at full supply.
.option rshunt=1e12

* 1 fF from every node to ground, because without it the 10 ms ramp stopped
* with a time step too small at OUT at ss_cold when the start-up kick was
* opened and OUT floated with the OTA unbiased.
.option cshunt=1e-15

* Gear integration, because the trapezoidal rule stopped with a time step too
* small on the 10 ms ramp at ss_cold when the reference stayed off and the
* OTA's tail node floated.
.option method=gear

* ---------------------------------------------------------------- measure ---

.control
set num_threads=1

* ramps of 1 us, 100 us and 10 ms, each read 20 us after it ends
* The step stays at 50 ns or more, because 5 ns steps over the 20 us of
* settling took nine tenths of the bench's time.
let ramps = vector(3)
let ramps[0] = 1e-6
let ramps[1] = 100e-6
let ramps[2] = 10e-3
let currents_ua = vector(3)
let index = 0
while index < 3
  let ramp_now = ramps[index]
  let stop = ramp_now + 20e-6
  let most = ramp_now / 200
  if most < 50e-9
    let most = 50e-9
  end
  alterparam ramp = $&ramp_now
  reset
  tran $&most $&stop 0 $&most
  let reference_ua = 1e6 * i(eibp1)
  let currents_ua[index] = reference_ua[length(reference_ua) - 1]
  setplot const
  let index = index + 1
end
let iref_fast_ua = currents_ua[0]
let iref_mid_ua = currents_ua[1]
let iref_slow_ua = currents_ua[2]

* held start, released at t = 0 and read 20 us later
alterparam held = 1
reset
tran 50n 20u 0 50n
let reference_ua = 1e6 * i(eibp1)
let held_start_ua = reference_ua[0]

* A reference that runs at the release was not held, so its waveform is
* dropped and the held figures fail in ngspice, which voids the run.
if abs(held_start_ua) > 0.1
  echo "startup: the reference carried $&held_start_ua uA at release, so the gate lines were not held and the held start is void"
  unlet reference_ua held_start_ua
end
let iref_held_ua = reference_ua[length(reference_ua) - 1]

print iref_fast_ua
print iref_mid_ua
print iref_slow_ua
print held_start_ua
print iref_held_ua
.endc

.end
