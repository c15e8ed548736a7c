MULTA supply rejection of the OTA as a unity-gain buffer
* ----------------------------------------------------------------------------
* psrr.sp    rejection of VDD and VSS ripple at 10 kHz
* ----------------------------------------------------------------------------

.param cload = 2p

* ---------------------------------------------------------------- circuit ---
* vreturn carries the ripple of the VSS run between the instance's VSS pin and
* ground. Every termination stays referred to ground, so the ripple reaches
* the OTA through its supply pins alone.

xafe     mid out out mid mid mid mid vdd vss  multa_afe

vsupply  vdd  0  dc {vdd}  ac 1
vreturn  vss  0  dc 0      ac 0
vmid     mid  0  {vdd/2}
cload    out  0  {cload}

* ---------------------------------------------------------------- measure ---

.control
set num_threads=1

* OUT resting more than 100 mV from mid-rail means an offset far beyond the
* mismatch spread or a stage out of saturation, so the rejection would not be
* that of the working OTA.
op
if abs(v(out) - v(mid)) > 0.1
  echo "psrr: OUT rests more than 100 mV from mid-rail, so both figures are void"
  set off_mid
end

* VDD ripple of unit size
ac lin 1 10k 10k
set vdd_run = $curplot
let vdd_ripple = mag(v(out))

* VSS ripple of unit size
alter @vsupply[acmag] = 0
alter @vreturn[acmag] = 1
ac lin 1 10k 10k
let vss_ripple = mag(v(out))
let vdd_ripple = {$vdd_run}.vdd_ripple

* An output without ripple loses its ripple vector, so the figure that reads
* it fails in ngspice, which voids the run.
if not (vdd_ripple > 0)
  echo "psrr: the output carries no VDD ripple at 10 kHz, so vdd_10k_db is void"
  unlet vdd_ripple
end
if not (vss_ripple > 0)
  echo "psrr: the output carries no VSS ripple at 10 kHz, so vss_10k_db is void"
  unlet vss_ripple
end
if $?off_mid
  unlet vdd_ripple
  unlet vss_ripple
end
let vdd_10k_db = -db(vdd_ripple)
let vss_10k_db = -db(vss_ripple)

print vdd_10k_db
print vss_10k_db
.endc

.end
