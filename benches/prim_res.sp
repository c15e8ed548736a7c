MULTA resistance of the poly resistor array
* ----------------------------------------------------------------------------
* prim_res.sp    resistance error of the poly resistor array
* ----------------------------------------------------------------------------

* Rspec times the squares of the series body, 260 ohm x 4 x 15.5 um / 1 um
.param rref = 16.12k
.csparam rref = {rref}

* 10 uA drops about 0.16 V over the array
.param itest = 10u

* ---------------------------------------------------------------- circuit ---
* B at half the supply holds the whole body about vdd/2 above VSS, its bulk
* node, so the bulk junction is reverse biased along the array.

xres    a b 0  prim_res

vb      b  0  {vdd/2}
idrive  0  a  {itest}

* ---------------------------------------------------------------- measure ---

.control
set num_threads=1
op

let r_ab = (v(a) - v(b)) / i(vb)
let r_err_pct = 100 * abs(r_ab / rref - 1)
print r_err_pct
.endc

.end
