MULTA loop gain of multa_ota alone as a unity-gain buffer
* ----------------------------------------------------------------------------
* ota_loop.sp    loop gain of the bare OTA by a Tian probe
* ----------------------------------------------------------------------------

.param cload = 2p
.param ibias = 10u

* ---------------------------------------------------------------- circuit ---
* The probe breaks the feedback wire between OUT and INN. vprobe injects a
* voltage and iprobe a current into the OUT side, one run each. ibias drives
* its current into IBIAS, the diode side of the bias mirror, in place of
* multa_bias.

xota     mid  feedback  out  bias  vdd  0  multa_ota

vsupply  vdd  0     {vdd}
vmid     mid  0     {vdd/2}
ibias    vdd  bias  dc {ibias}
cload    out  0     {cload}

vprobe   out  feedback  dc 0  ac 1
iprobe   0    out       dc 0  ac 0

* ---------------------------------------------------------------- measure ---

.control
set num_threads=1

* voltage injection
ac dec 100 10 1g
set voltage_run = $curplot
let out_voltage = v(out)
let feedback_voltage = v(feedback)

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 100 10 1g

* Take T = (Tv Ti - 1) / (Tv + Ti + 2) in the form that divides by neither
* v(feedback) nor i(vprobe), so that an ideal source on either side of the
* probe leaves it finite. Both injections are of unit size.
let loop_gain = ({$voltage_run}.out_voltage - i(vprobe)) / (i(vprobe) - {$voltage_run}.feedback_voltage)
let gain_db = db(loop_gain)
let phase_deg = cph(loop_gain) * 180 / pi
let log_frequency = log10(real(frequency))
let points = length(gain_db)

let dc_gain_db = gain_db[0]

* first fall through 0 dB, interpolated in log frequency
let ugf_mhz = 0
let pm_deg = 0
let crossed = 0
let index = 0
while index < points - 1
  let next = index + 1
  if gain_db[index] >= 0 and gain_db[next] < 0
    let fraction = gain_db[index] / (gain_db[index] - gain_db[next])
    let log_ugf = log_frequency[index] + fraction * (log_frequency[next] - log_frequency[index])
    let ugf_mhz = 10 ^ log_ugf / 1e6
    let pm_deg = 180 + phase_deg[index] + fraction * (phase_deg[next] - phase_deg[index])
    let crossed = 1
    break
  end
  let index = index + 1
end
if crossed = 0
  echo "ota_loop: the loop gain does not fall through 0 dB between 10 Hz and 1 GHz, so ugf and pm are given as 0"
end

* phase at twice the ugf, interpolated in log frequency, for the second pole
* and zero of the Verilog-A model
let phase_2ugf_deg = 0
if crossed = 1
  let log_target = log10(2e6 * ugf_mhz)
  let found = 0
  while index < points - 1
    let next = index + 1
    if log_frequency[next] >= log_target
      let fraction = (log_target - log_frequency[index]) / (log_frequency[next] - log_frequency[index])
      let phase_2ugf_deg = phase_deg[index] + fraction * (phase_deg[next] - phase_deg[index])
      let found = 1
      break
    end
    let index = index + 1
  end
  if found = 0
    echo "ota_loop: twice the ugf lies beyond 1 GHz, so the phase there is given as 0"
  end
end

print dc_gain_db
print ugf_mhz
print pm_deg
print phase_2ugf_deg
.endc

.end
