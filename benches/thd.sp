MULTA harmonic distortion of the OTA at an inverting gain of 2
* ----------------------------------------------------------------------------
* thd.sp    coherent output record of a 2 Vpp sine for thd.py
* ----------------------------------------------------------------------------

.param cload     = 2p
.param rinput    = 100k
.param rfeedback = 200k
.param amplitude = 0.5

* 31 cycles in 1024 samples of 3.1 us, so f0 = 9.765625 kHz, after 2 cycles
* left to settle. Every time is exact in 6 digits, which is all that $& hands
* to tran.
.param step      = 3.1u
.param cycles    = 31
.param samples   = 1024
.param settle    = 2
.param f0        = {cycles / (samples * step)}
.csparam f0      = {f0}
.csparam samples = {samples}
.csparam step    = {step}
.csparam most    = {step / 2}
.csparam start   = {settle / f0}
.csparam stop    = {settle / f0 + (samples - 1) * step}

* ---------------------------------------------------------------- circuit ---
* OUT swings 2 Vpp about mid-rail, inverted, as INP sits at vdd/2.

xafe       mid inn out mid mid mid mid vdd 0  multa_afe

vsupply    vdd     0    {vdd}
vmid       mid     0    {vdd/2}
vsine      source  0    sin({vdd/2} {amplitude} {f0})
rinput     source  inn  {rinput}
rfeedback  inn     out  {rfeedback}
cload      out     0    {cload}

* The sawtooth puts a breakpoint on every sample, so the simulator lands on
* each and linearize interpolates nothing. It drives no other element.
vsample    sample  0    pwl(0 0 {step} 1) r=0

* ---------------------------------------------------------------- measure ---

.control
set num_threads=1

* Steps are held to half a sample, as whole samples leave numerical tones
* near half the sampling rate at -110 dBc on the extracted OTA.
tran $&step $&stop $&start $&most
linearize v(out)

let f0_hz = f0
let record_samples = samples
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata thd_record.txt v(out)

print f0_hz
print record_samples
.endc

.end
