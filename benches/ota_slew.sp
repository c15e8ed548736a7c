MULTA slew rate of multa_ota alone in an inverting gain of -1
* ----------------------------------------------------------------------------
* ota_slew.sp    slew of the bare OTA, 2 V output step
* ----------------------------------------------------------------------------

.param cload  = 2p
.param ibias  = 10u
.param rgain  = 100k
.param low    = 0.65
.param high   = 2.65
.param edge   = 10n
.param settle = 1u
.param hold   = 2u
.csparam low    = {low}
.csparam high   = {high}
.csparam edge   = {edge}
.csparam settle = {settle}
.csparam hold   = {hold}

* ---------------------------------------------------------------- circuit ---
* OUT = vdd - IN about the mid-rail INP, so IN sits at vdd - low and steps to
* vdd - high at settle, which puts OUT at low and high at every supply. OUT
* rises at settle and falls back one hold later. ibias drives its current
* into IBIAS in place of multa_bias.

xota     mid inn out bias vdd 0  multa_ota

vsupply  vdd  0    {vdd}
vmid     mid  0    {vdd/2}
ibias    vdd  bias dc {ibias}
vin      in   0    pulse({vdd - low} {vdd - high} {settle} {edge} {edge} {hold - edge} {2 * hold})
rin      in   inn  {rgain}
rfb      out  inn  {rgain}
cload    out  0    {cload}

* ---------------------------------------------------------------- measure ---

.control
set num_threads=1

* A step of a quarter of the edge, as in slew.sp, holds both figures within
* 0.003 % of an eighth of the edge on the extracted multa_ota at tt.
let most = edge / 4
let stop = settle + 2 * hold
tran $&most $&stop 0 $&most

let out_v = v(out)
let time_s = time
let points = length(time_s)
let step = high - low

* crossings in order: 10 % and 90 % of the rising step, then of the falling
let levels = vector(4)
let levels[0] = low + 0.1 * step
let levels[1] = low + 0.9 * step
let levels[2] = high - 0.1 * step
let levels[3] = high - 0.9 * step
let senses = vector(4)
let senses[0] = 1
let senses[1] = 1
let senses[2] = -1
let senses[3] = -1
let starts = vector(4)
let starts[0] = settle
let starts[1] = settle
let starts[2] = settle + hold
let starts[3] = settle + hold
let ends = vector(4)
let ends[0] = settle + hold
let ends[1] = settle + hold
let ends[2] = stop
let ends[3] = stop

* Vector operations find the crossings, since a loop over the time points in
* the control language took longer than the transient.
let last = points - 1
let intervals = vector(last)
let early = time_s[0, last - 1]
let late = time_s[1, last]
let early_v = out_v[0, last - 1]
let late_v = out_v[1, last]

* first crossing of each level in its window, at or after that of the level
* before, interpolated linearly in time
let crossings = vector(4)
let found = 0
let from = 0
while found < 4
  let before = senses[found] * (early_v - levels[found])
  let after = senses[found] * (late_v - levels[found])
  let inside = (intervals ge from) * (early ge starts[found]) * (late le ends[found])
  let hits = inside * (before lt 0) * (after ge 0)
  let index = vecmin(intervals + (1 - hits) * last)
  if index >= last
    break
  end
  let fraction = before[index] / (before[index] - after[index])
  let crossings[found] = early[index] + fraction * (late[index] - early[index])
  let from = index
  let found = found + 1
end

* A level left uncrossed drops the crossings, so both figures fail in
* ngspice and void the run.
if found < 4
  let missed = levels[found]
  echo "slew: the output does not cross $&missed V in its window, so no figure is given"
  unlet crossings
end
let sr_rise_vus = 0.8 * step / (crossings[1] - crossings[0]) / 1e6
let sr_fall_vus = 0.8 * step / (crossings[3] - crossings[2]) / 1e6

print sr_rise_vus
print sr_fall_vus
.endc

.end
