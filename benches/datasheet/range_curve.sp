MULTA output range curve of the OTA
* ----------------------------------------------------------------------------
* range_curve.sp    open-loop gain against output level for the datasheet
* ----------------------------------------------------------------------------

* OUT levels of the DC sweep, and every stride-th level probed for gain
.param lowest  = 0.05
.param highest = 3.25
.param pitch   = 0.01
.param stride  = 5
.csparam lowest  = {lowest}
.csparam highest = {highest}
.csparam pitch   = {pitch}
.csparam stride  = {stride}
.csparam half    = {vdd/2}

* ---------------------------------------------------------------- circuit ---
* The servo of benches/range.sp holds OUT near vdd/2 plus the shift at DC and
* leaves the OTA open loop at 1 Hz.

xafe     inp inn out mid mid mid mid vdd 0  multa_afe

vsupply  vdd    0      {vdd}
vmid     mid    0      {vdd/2}
vinp     inp    0      dc {vdd/2}  ac 1

lservo   out    level  1g
vshift   level  inn    dc 0
cservo   inn    0      1k

* ---------------------------------------------------------------- measure ---

.control
set num_threads=1

* OUT at each level from one DC sweep of the shift, since OUT falls short of
* the shift where the gain is low
let shift_lowest  = lowest - half
let shift_highest = highest - half + pitch / 2
dc vshift $&shift_lowest $&shift_highest $&pitch
set sweep_run = $curplot
let out_dc = v(out)
setplot const
let sweep_levels = {$sweep_run}.out_dc
let sweep_count = length(sweep_levels)

* gain at 1 Hz at every stride-th level, each AC run on its own operating point
let count = floor((sweep_count - 1) / stride) + 1
let levels = vector(count)
let gains_db = vector(count)
let index = 0
while index < count
  let step = index * stride
  let shift = shift_lowest + step * pitch
  alter vshift dc = $&shift
  ac lin 1 1 1
  let gains_db[index] = db(v(out))
  setplot const
  let levels[index] = sweep_levels[step]
  let index = index + 1
end

* the levels as the scale of a plot of their own, which wrdata needs
setplot new
let out_v = const.levels
let gain_db = const.gains_db
setscale out_v
set wr_singlescale
set wr_vecnames
wrdata range.dat gain_db

print sweep_count
print count
.endc

.end
