MULTA loop gain curve of the OTA as a unity-gain buffer
* ----------------------------------------------------------------------------
* loop_curve.sp    loop gain and phase written for the datasheet
* ----------------------------------------------------------------------------

.param cload = 2p

* ---------------------------------------------------------------- circuit ---
* The circuit and probe of benches/loop.sp.

xafe     mid feedback out mid mid mid mid vdd 0  multa_afe

vsupply  vdd  0  {vdd}
vmid     mid  0  {vdd/2}
cload    out  0  {cload}

vprobe   out  feedback  dc 0  ac 1
iprobe   0    out       dc 0  ac 0

* ---------------------------------------------------------------- measure ---

.control
set num_threads=1

* voltage injection
ac dec 50 10 1g
set voltage_run = $curplot
let out_voltage = v(out)
let feedback_voltage = v(feedback)

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 10 1g

let loop_gain = ({$voltage_run}.out_voltage - i(vprobe)) / (i(vprobe) - {$voltage_run}.feedback_voltage)
let frequency_hz = real(frequency)
let gain_db = db(loop_gain)
let phase_deg = cph(loop_gain) * 180 / pi

* one frequency column, with the names in the first line
set wr_singlescale
set wr_vecnames
wrdata loop.dat gain_db phase_deg

let dc_gain_db = gain_db[0]
let points = length(gain_db)
print dc_gain_db
print points
.endc

.end
