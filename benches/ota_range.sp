MULTA output range of multa_ota alone
* ----------------------------------------------------------------------------
* ota_range.sp    output levels of the bare OTA, gain down 6 dB
* ----------------------------------------------------------------------------

* OUT levels of the sweep
.param lowest  = 0.05
.param highest = 3.25
.param pitch   = 0.01
.param ibias   = 10u
.csparam lowest  = {lowest}
.csparam highest = {highest}
.csparam pitch   = {pitch}
.csparam half    = {vdd/2}

* ---------------------------------------------------------------- circuit ---
* At DC the inductor closes the loop through vshift, so the OTA drives OUT to
* vdd/2 plus the shift while both inputs stay at mid-rail. At the 1 Hz of the
* gain measurement the inductor is open and the capacitor holds INN at AC
* ground, which leaves the OTA open loop. ibias drives its current into IBIAS
* in place of multa_bias.

xota     inp inn out bias vdd 0  multa_ota

vsupply  vdd    0      {vdd}
vmid     mid    0      {vdd/2}
vinp     inp    0      dc {vdd/2}  ac 1
ibias    vdd    bias   dc {ibias}

lservo   out    level  1g
vshift   level  inn    dc 0
cservo   inn    0      1k

* ---------------------------------------------------------------- measure ---

.control
set num_threads=1

* OUT and the input that holds it at each level, from one DC sweep of the shift
let shift_lowest  = lowest - half
let shift_highest = highest - half + pitch / 2
dc vshift $&shift_lowest $&shift_highest $&pitch
set sweep_run = $curplot
let out_dc = v(out)
let input_dc = v(inp) - v(inn)
setplot const
let levels = {$sweep_run}.out_dc
let inputs = {$sweep_run}.input_dc
let count = length(levels)
let expected = floor((highest - lowest) / pitch + 0.5) + 1

* gain at mid-rail
let gains_db = vector(count)
let middle = floor((half - lowest) / pitch + 0.5)
let shift = shift_lowest + middle * pitch
alter vshift dc = $&shift
ac lin 1 1 1
let gains_db[middle] = db(v(out))
setplot const
let threshold_db = gains_db[middle] - 6

* Every AC run solves its operating point afresh, so the DC sweep places
* them, as in range.sp. Its slope is the gain at 0 Hz, and the first step
* outward from mid-rail on each side whose slope lies under the threshold
* names the first level probed, its inner end, or the sweep end where no step
* does. A slope that misleads costs AC runs, not accuracy, since the figures
* come from the AC gains alone.
let last = count - 1
let intervals = vector(last)
let out_rises = abs(levels[1, last] - levels[0, last - 1])
let input_rises = abs(inputs[1, last] - inputs[0, last - 1])
let under = out_rises lt (input_rises * 10^(threshold_db / 20))
let low_probe = vecmax(under * (intervals lt middle) * (intervals + 1))
let high_probe = vecmin(intervals + (1 - under * (intervals ge middle)) * last)

* From the first level the probes step outward in strides that double until
* one lies under the threshold. From a level under it they step inward in
* doubling strides while the bracket is wide, then halve the bracket down to
* one step of the sweep. This takes the gain to cross once on each side of
* mid-rail, as a smooth gain does. The edge is interpolated linearly in dB
* against the OUT level that the sweep reached. Without a crossing the sweep
* end stands as a bound.
let out_low_v = lowest
let out_high_v = highest
foreach side -1 1
  let inner = middle
  let outer = -1
  let stride = 1
  let end_index = 0
  let probe = low_probe
  if $side > 0
    let end_index = last
    let probe = high_probe
  end

  while probe >= 0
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

    if outer < 0
      if inner = end_index
        let probe = -1
      else
        let probe = inner + $side * stride
        let stride = 2 * stride
        if probe < 0
          let probe = 0
        end
        if probe > last
          let probe = last
        end
      end
    else
      let width = abs(outer - inner)
      if width <= 1
        let probe = -1
      else
        if width > 2 * stride
          let probe = outer - $side * stride
          let stride = 2 * stride
        else
          let probe = floor((inner + outer) / 2)
        end
      end
    end
  end

  if outer >= 0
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
