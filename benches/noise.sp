MULTA input-referred noise of the OTA as a unity-gain buffer
* ----------------------------------------------------------------------------
* noise.sp    input noise density and its integral over the band
* ----------------------------------------------------------------------------

.param cload = 2p

* sweep of 10 Hz to 1 MHz, and the spot frequency
.param per_decade = 50
.param lowest     = 10
.param highest    = 1meg
.param spot       = 1k
.csparam per_decade = {per_decade}
.csparam lowest     = {lowest}
.csparam highest    = {highest}
.csparam spot       = {spot}

* ---------------------------------------------------------------- circuit ---

xafe     inp out out mid mid mid mid vdd 0  multa_afe

vsupply  vdd  0  {vdd}
vmid     mid  0  {vdd/2}
vinp     inp  0  dc {vdd/2}  ac 1
cload    out  0  {cload}

* ---------------------------------------------------------------- measure ---
* The noise is read as ngspice's own inoise_spectrum, which is the output
* spectrum divided by the gain from vinp to OUT at each point of the same
* solve. No second AC run is needed, and the fall of the buffer's gain
* towards 1 MHz is divided out where it would read low at OUT. The deck
* sets no temperature, as signoff sets it for each corner.

.control
set num_threads=1

noise v(out) vinp dec $&per_decade $&lowest $&highest
setplot previous
let density = inoise_spectrum
let log_frequency = ln(real(frequency))
let points = length(density)

* A model whose thermal noise turns negative gives nan or a negative total,
* so each point must be a positive number. Otherwise the spectrum is dropped
* and both figures fail in ngspice, which voids the run.
let valid = mean(density gt 0)
if valid < 1
  echo "noise: the input-referred spectrum is not a positive number at every point, so no figure is given"
  unlet density
end
let log_density = ln(density)

* density at the spot frequency, interpolated as a power law between points
let log_spot = ln(spot)
let index = 0
while index < points - 1
  let next = index + 1
  if log_frequency[index] <= log_spot and log_spot <= log_frequency[next]
    let fraction = (log_spot - log_frequency[index]) / (log_frequency[next] - log_frequency[index])
    let log_spot_density = log_density[index] + fraction * (log_density[next] - log_density[index])
    let vn_1k_nv = 1e9 * exp(log_spot_density)
    break
  end
  let index = index + 1
end

* Integrate f S(f) by trapezoids in ln f, which is exact for 1/f noise and
* reads the power of white noise 0.02 % high at 50 points a decade.
let last = points - 1
let weighted = density ^ 2 * real(frequency)
let pieces = (log_frequency[1, last] - log_frequency[0, last - 1]) * (weighted[1, last] + weighted[0, last - 1]) / 2
let vn_int_uv = 1e6 * sqrt(mean(pieces) * length(pieces))

print vn_1k_nv
print vn_int_uv
.endc

.end
