MULTA common-mode rejection of the OTA
* ----------------------------------------------------------------------------
* cmrr.sp    differential over common-mode gain at 1 Hz and 10 kHz
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- circuit ---
* At DC the inductor closes the loop, so the OTA holds OUT and both inputs at
* mid-rail. At 1 Hz and above the inductor is open and the capacitor holds INN
* to vhold, which leaves the OTA open loop. The common-mode run lifts vhold
* with vinp, so both inputs carry the same unit signal.

xafe     inp inn out mid mid mid mid vdd 0  multa_afe

vsupply  vdd   0     {vdd}
vmid     mid   0     {vdd/2}
vinp     inp   0     dc {vdd/2}  ac 1

lservo   out   inn   1g
cservo   inn   hold  1k
vhold    hold  0     dc 0        ac 0

* With the default pivot threshold of 1e-3 the solver reaches OUT through the
* inductor and the capacitor as a small difference of large terms, which read
* 80 dB at 10 kHz from an ideal amplifier without common-mode gain. At 0.1 it
* reads the leak of the holding, and the OTA's figures at tt move by under
* 1e-6 dB.
.option pivrel=0.1

* ---------------------------------------------------------------- measure ---

.control
set num_threads=1

* INP alone, one point a decade from 1 Hz to 10 kHz
ac dec 1 1 10k
set differential_run = $curplot
let differential_gain = mag(v(out))

* both inputs
alter @vhold[acmag] = 1
ac dec 1 1 10k
let common_gain = mag(v(out))
let differential_gain = {$differential_run}.differential_gain

* The gain from INP alone is Ad + Acm / 2, which differs from Ad by less than
* 0.01 dB while the rejection exceeds 60 dB.
*
* At 1 Hz lservo and cservo pass 1 / (w^2 L C) = 2.5e-14 of OUT to INN, so the
* common-mode run reads at least 2.5e-14 Ad without any common-mode gain. A
* gain under 1e-10 Ad, a rejection over 200 dB, would be read more than
* 0.002 dB off, so its vector is dropped and the figures that read it fail in
* ngspice, which voids the run.
let margin = common_gain - 1e-10 * differential_gain
if not (vecmin(margin) > 0)
  echo "cmrr: the common-mode gain lies under 1e-10 of the differential gain, so no figure is given"
  unlet common_gain
end
let rejection_db = db(differential_gain) - db(common_gain)
let last = length(rejection_db) - 1
let cmrr_dc_db = rejection_db[0]
let cmrr_10k_db = rejection_db[last]

print cmrr_dc_db
print cmrr_10k_db
.endc

.end
