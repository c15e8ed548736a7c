MULTA operating point of the hv MOS units
* ----------------------------------------------------------------------------
* hv_op.sp    one NMOS and one PMOS unit at one bias
* ----------------------------------------------------------------------------

* test_tables.sh puts the corner's .lib and .temp lines and a .param line of
* vgs, vds, vsb and length after the title. The voltages are magnitudes, so
* the PMOS sees VSG = vgs, VSD = vds and VBS = vsb.
.param vdd = 3.3

* ---------------------------------------------------------------- circuit ---
* The NMOS has its source on ground, the PMOS on a 3.3 V rail as M3 and the
* load have. Each ammeter reads its drain current as a positive number.

vn_g   ng   0    dc {vgs}
vn_d   nd   0    dc {vds}
vn_b   nb   0    dc {-vsb}
vn_id  nd   ndx  dc 0
xn     ndx  ng   0   nb  sg13_hv_nmos  w=10u l={length} ng=1 m=1

vp_s   ps   0    dc {vdd}
vp_g   pg   0    dc {vdd - vgs}
vp_d   pd   0    dc {vdd - vds}
vp_b   pb   0    dc {vdd + vsb}
vp_id  pdx  pd   dc 0
xp     pdx  pg   ps  pb  sg13_hv_pmos  w=10u l={length} ng=1 m=1

* ---------------------------------------------------------------- measure ---
* The same sums of the model's figures as hv_table.sp.

.control
set num_threads=1
option numdgt=7
* tolerances a hundred times tighter than the defaults, whose 0.1 % would
* leave a converged current as far from the model as the check allows
option reltol=1e-5 abstol=1e-14 vntol=1e-8
op

let nmos_id  = i(vn_id)
let nmos_gm  = @n.xn.nsg13_hv_nmos[gm]
let nmos_gds = @n.xn.nsg13_hv_nmos[gds]
let nmos_gmb = @n.xn.nsg13_hv_nmos[gmb]
let nmos_cgg = @n.xn.nsg13_hv_nmos[cgg] + @n.xn.nsg13_hv_nmos[cgsol] + @n.xn.nsg13_hv_nmos[cgdol] + @n.xn.nsg13_hv_nmos[lp_cgbov]
let nmos_cgd = @n.xn.nsg13_hv_nmos[cgd] + @n.xn.nsg13_hv_nmos[cgdol]
let nmos_cdb = @n.xn.nsg13_hv_nmos[cdb] + @n.xn.nsg13_hv_nmos[cjd]
print nmos_id nmos_gm nmos_gds nmos_gmb nmos_cgg nmos_cgd nmos_cdb

let pmos_id  = i(vp_id)
let pmos_gm  = @n.xp.nsg13_hv_pmos[gm]
let pmos_gds = @n.xp.nsg13_hv_pmos[gds]
let pmos_gmb = @n.xp.nsg13_hv_pmos[gmb]
let pmos_cgg = @n.xp.nsg13_hv_pmos[cgg] + @n.xp.nsg13_hv_pmos[cgsol] + @n.xp.nsg13_hv_pmos[cgdol] + @n.xp.nsg13_hv_pmos[lp_cgbov]
let pmos_cgd = @n.xp.nsg13_hv_pmos[cgd] + @n.xp.nsg13_hv_pmos[cgdol]
let pmos_cdb = @n.xp.nsg13_hv_pmos[cdb] + @n.xp.nsg13_hv_pmos[cjd]
print pmos_id pmos_gm pmos_gds pmos_gmb pmos_cgg pmos_cgd pmos_cdb
.endc

.end
