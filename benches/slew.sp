MULTA slew rate of the OTA in an inverting gain of -1
* ----------------------------------------------------------------------------
* slew.sp    rising and falling slew of a 2 V output step
* ----------------------------------------------------------------------------

.param cload  = 2p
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
* rises at settle and falls back one hold later.

xafe     mid inn out mid mid mid mid vdd 0  multa_afe

vsupply  vdd  0    {vdd}
vmid     mid  0    {vdd/2}
vin      in   0    pulse({vdd - low} {vdd - high} {settle} {edge} {edge} {hold - edge} {2 * hold})
rin      in   inn  {rgain}
rfb      out  inn  {rgain}
cload    out  0    {cload}

* ---------------------------------------------------------------- measure ---

.control
set num_threads=1

let most = edge / 10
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

* first crossing of each level in its window, interpolated linearly in time
let crossings = vector(4)
let found = 0
let index = 0
while found < 4 and index < points - 1
  let next = index + 1
  if time_s[next] > ends[found]
    break
  end
  let before = senses[found] * (out_v[index] - levels[found])
  let after = senses[found] * (out_v[next] - levels[found])
  if time_s[index] >= starts[found] and before < 0 and after >= 0
    let fraction = before / (before - after)
    let crossings[found] = time_s[index] + fraction * (time_s[next] - time_s[index])
    let found = found + 1
  else
    let index = index + 1
  end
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
