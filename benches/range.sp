MULTA output range of the OTA
* ----------------------------------------------------------------------------
* range.sp    output levels where the open-loop gain falls 6 dB
* ----------------------------------------------------------------------------

* OUT levels of the sweep, and the stride of the first search
.param lowest  = 0.05
.param highest = 3.25
.param pitch   = 0.01
.param stride  = 0.1
.csparam lowest  = {lowest}
.csparam highest = {highest}
.csparam pitch   = {pitch}
.csparam stride  = {stride}
.csparam half    = {vdd/2}

* ---------------------------------------------------------------- circuit ---
* At DC the inductor closes the loop through vshift, so the OTA drives OUT to
* vdd/2 plus the shift while both inputs stay at mid-rail. At the 1 Hz of the
* gain measurement the inductor is open and the capacitor holds INN at AC
* ground, which leaves the OTA open loop. The pivot threshold of 0.1 that the
* cmrr bench needs moves these figures by under 1e-5 V at the seven corners of
* the extracted multa_afe, so the default threshold stays.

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

* OUT at each level, from one DC sweep of the shift
let shift_lowest  = lowest - half
let shift_highest = highest - half + pitch / 2
dc vshift $&shift_lowest $&shift_highest $&pitch
set sweep_run = $curplot
let out_dc = v(out)
setplot const
let levels = {$sweep_run}.out_dc
let count = length(levels)
let expected = floor((highest - lowest) / pitch + 0.5) + 1

* gain at mid-rail
let gains_db = vector(count)
let middle = floor((half - lowest) / pitch + 0.5)
let probe = middle
let shift = shift_lowest + probe * pitch
alter vshift dc = $&shift
ac lin 1 1 1
let gains_db[probe] = db(v(out))
setplot const
let threshold_db = gains_db[middle] - 6

* Every AC run solves its operating point afresh, at about 0.5 s on the kit's
* models, so search each side outward from mid-rail in strides of 100 mV and
* halve the stride that crosses 6 dB down to one step of the sweep. This
* takes the gain to cross once within a stride, as a smooth gain does. The
* edge is interpolated linearly in dB against the OUT level that the sweep
* reached. Without a crossing the sweep end stands as a bound.
let steps = floor(stride / pitch + 0.5)
let out_low_v = lowest
let out_high_v = highest
foreach side -1 1
  let inner = middle
  let outer = -1
  let end_index = 0
  if $side > 0
    let end_index = count - 1
  end

  while outer < 0 and inner <> end_index
    let probe = inner + $side * steps
    if probe < 0
      let probe = 0
    end
    if probe > count - 1
      let probe = count - 1
    end
    let shift = shift_lowest + probe * pitch
    alter vshift dc = $&shift
    ac lin 1 1 1
    let gains_db[probe] = db(v(out))
    setplot const
    if gains_db[probe] < threshold_db
      let outer = probe
    else
      let inner = probe
    end
  end

  if outer >= 0
    while abs(outer - inner) > 1
      let probe = floor((inner + outer) / 2)
      let shift = shift_lowest + probe * pitch
      alter vshift dc = $&shift
      ac lin 1 1 1
      let gains_db[probe] = db(v(out))
      setplot const
      if gains_db[probe] < threshold_db
        let outer = probe
      else
        let inner = probe
      end
    end
    let fraction = (gains_db[inner] - threshold_db) / (gains_db[inner] - gains_db[outer])
    let edge = levels[inner] + fraction * (levels[outer] - levels[inner])
    if $side < 0
      let out_low_v = edge
    else
      let out_high_v = edge
    end
  end
end

if count = expected
  print out_low_v
  print out_high_v
else
  echo "range: the DC sweep gave $&count levels in place of $&expected, so no figure is given"
end
.endc

.end
