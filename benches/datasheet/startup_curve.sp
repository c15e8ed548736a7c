MULTA start-up curve of the reference
* ----------------------------------------------------------------------------
* startup_curve.sp    reference current during supply ramps for the datasheet
* ----------------------------------------------------------------------------

.param ramp = 1u

* ---------------------------------------------------------------- circuit ---
* The terminations and options of benches/startup.sp. The reference current
* is read in eibp1.

xafe     half out out ibp1 ibp2 ibn1 ibn2 vdd 0  multa_afe

vsupply  vdd   0  pwl(0 0 {ramp} {vdd})
einp     half  0  vdd 0  0.5
eibp1    ibp1  0  vdd 0  0.5
eibp2    ibp2  0  vdd 0  0.5
eibn1    ibn1  0  vdd 0  0.5
eibn2    ibn2  0  vdd 0  0.5

.option rshunt=1e12
.option cshunt=1e-15
.option method=gear

* ---------------------------------------------------------------- measure ---

.control
set num_threads=1

* ramps of 1 us and 100 us, each run to 20 us after it ends
set wr_singlescale
set wr_vecnames
let ends_ua = vector(2)
let index = 0
foreach ramp_us 1 100
  let ramp_now = $ramp_us * 1e-6
  let stop = ramp_now + 20e-6
  let most = 50e-9
  alterparam ramp = $&ramp_now
  reset
  tran $&most $&stop 0 $&most
  let vdd_v = v(vdd)
  let iref_ua = 1e6 * i(eibp1)
  wrdata startup_{$ramp_us}us.dat vdd_v iref_ua
  let ends_ua[index] = iref_ua[length(iref_ua) - 1]
  setplot const
  let index = index + 1
end

let iref_1us_ua = ends_ua[0]
let iref_100us_ua = ends_ua[1]
print iref_1us_ua
print iref_100us_ua
.endc

.end
