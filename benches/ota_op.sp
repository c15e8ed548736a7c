MULTA operating point of multa_ota alone
* ----------------------------------------------------------------------------
* ota_op.sp    current, offset and output limits of the bare OTA
* ----------------------------------------------------------------------------

.param ibias = 10u
.param drive = 0.1

* ---------------------------------------------------------------- circuit ---
* xota is a unity-gain buffer at mid-rail. vsense feeds its VDD pin alone, so
* the current of ibias, which drives IBIAS in place of multa_bias, stays out
* of the supply figure. xhigh and xlow run open loop with their inputs
* driven apart by drive, which holds OUT at the level it reaches at full
* drive in either direction.

xota     mid    out   out   bias       sense  0  multa_ota
xhigh    above  mid   high  bias_high  vdd    0  multa_ota
xlow     below  mid   low   bias_low   vdd    0  multa_ota

vsupply  vdd    0      {vdd}
vsense   vdd    sense  0
vmid     mid    0      {vdd/2}
vabove   above  0      {vdd/2 + drive}
vbelow   below  0      {vdd/2 - drive}
ibias    vdd    bias       dc {ibias}
ihigh    vdd    bias_high  dc {ibias}
ilow     vdd    bias_low   dc {ibias}

* ---------------------------------------------------------------- measure ---

.control
set num_threads=1
op

let idd_ua = 1e6 * i(vsense)
let vos_mv = 1000 * (v(out) - v(mid))
let vbias_v = v(bias)
let out_max_v = v(high)
let out_min_v = v(low)

print idd_ua
print vos_mv
print vbias_v
print out_max_v
print out_min_v
.endc

.end
