MULTA device tables of the hv MOS units
* ----------------------------------------------------------------------------
* hv_table.sp    ID, gm, gds, gmb and capacitances over a bias grid
* ----------------------------------------------------------------------------

* run_tables.sh puts the corner's .lib and .temp lines and a .param line of
* the group after the title. Group 1 is nmos_l1000, group 2 nmos_l2000 and
* group 3 the two PMOS units, each group with its own VSB values.
.csparam group = {group}

* ---------------------------------------------------------------- grid ------
* vgs_index and vds_index count the VGS and VDS points, and the PWL sources
* turn them into volts, so one dc command sweeps an uneven grid. VGS steps by
* 10 mV from 0.3 V to 0.8 V, where the tail, the second stage and the
* reference core work at the fast and hot corners, and by 25 mV up to 1.6 V.
* VDS steps by 25 mV from 0.2 V to 0.8 V.

vgs_index  gi  0  dc 0
vds_index  di  0  dc 0

bvgs       g   0  v = pwl(v(gi), 0,0, 3,0.3, 53,0.8, 85,1.6, 89,2.0, 93,3.6)
bvds       d   0  v = pwl(v(di), 0,0, 2,0.2, 26,0.8, 34,1.2, 42,2.0, 46,3.6)
vvsb       sb  0  dc 0

* ---------------------------------------------------------------- circuit ---
* One unit of each kind and length in the group, all on the same VGS, VDS and
* VSB. The PMOS gate, drain and bulk follow through unity VCVS with the sign
* turned, so every PMOS voltage is a magnitude, and the ammeters are placed so
* that both drain currents read positive.

.if (group == 1)
en_b         nb           0            sb  0  -1
vnmos_l1000  d            dnmos_l1000  dc 0
xnmos_l1000  dnmos_l1000  g   0  nb  sg13_hv_nmos  w=10u l=1u ng=1 m=1
.elseif (group == 2)
en_b         nb           0            sb  0  -1
vnmos_l2000  d            dnmos_l2000  dc 0
xnmos_l2000  dnmos_l2000  g   0  nb  sg13_hv_nmos  w=10u l=2u ng=1 m=1
.else
ep_g         pg           0            g   0  -1
ep_d         pd           0            d   0  -1
vpmos_l1000  dpmos_l1000  pd           dc 0
vpmos_l2000  dpmos_l2000  pd           dc 0
xpmos_l1000  dpmos_l1000  pg  0  sb  sg13_hv_pmos  w=10u l=1u ng=1 m=1
xpmos_l2000  dpmos_l2000  pg  0  sb  sg13_hv_pmos  w=10u l=2u ng=1 m=1
.endif

* ---------------------------------------------------------------- sweeps ----
* nmos_l1000, the unit of the reference core, whose MN2 has its source some
* tens of mV above the bulk, takes VSB in 25 mV steps up to 0.1 V. nmos_l2000,
* the unit of the input pair, takes VSB in 0.15 V steps from 0.4 V to 1.0 V,
* around the pair's 0.6 V to 1.05 V. The PMOS units, whose bulk is on their
* source in the blocks, take coarser steps.
*
* Each VSB value writes one block for each unit, VGS fastest, then VDS. The
* capacitances add overlap and junction parts to the model's intrinsic ones.
* cgg adds both gate overlaps and the gate-bulk overlap, cgd the gate-drain
* overlap and cdb the drain junction.

.control
set num_threads=1
option numdgt=7
* tolerances a hundred times tighter than the defaults, whose 0.1 % would
* leave a converged current as far from the model as the check allows
option reltol=1e-5 abstol=1e-14 vntol=1e-8
set wr_vecnames
set wr_singlescale
set appendwrite

* every unit is named KIND_lLENGTH, its instance xKIND_lLENGTH, its ammeter vKIND_lLENGTH
if $&group = 1
    set kinds = ( nmos )
    set lengths = ( 1000 )
    set vsb_values = ( 0 0.025 0.05 0.075 0.1 0.15 0.2 0.3 0.4 0.7 1.0 1.5 )
end
if $&group = 2
    set kinds = ( nmos )
    set lengths = ( 2000 )
    set vsb_values = ( 0 0.2 0.4 0.55 0.7 0.85 1.0 1.2 1.5 )
end
if $&group = 3
    set kinds = ( pmos )
    set lengths = ( 1000 2000 )
    set vsb_values = ( 0 0.2 0.4 0.7 1.0 1.5 )
end

save v(g) v(d) v(sb)
foreach kind $kinds
    foreach length $lengths
        set unit = n.x{$kind}_l{$length}.nsg13_hv_{$kind}
        save i(v{$kind}_l{$length})
        save @{$unit}[gm] @{$unit}[gds] @{$unit}[gmb] @{$unit}[cgg] @{$unit}[cgsol] @{$unit}[cgdol]
        save @{$unit}[lp_cgbov] @{$unit}[cgd] @{$unit}[cdb] @{$unit}[cjd]
    end
end

foreach vsb $vsb_values
    alter vvsb dc = $vsb
    dc vgs_index 0 93 1 vds_index 0 46 1

    let vgs = v(g)
    let vds = v(d)
    let vsb = v(sb)
    foreach kind $kinds
        foreach length $lengths
            set unit = n.x{$kind}_l{$length}.nsg13_hv_{$kind}
            let id  = i(v{$kind}_l{$length})
            let gm  = @{$unit}[gm]
            let gds = @{$unit}[gds]
            let gmb = @{$unit}[gmb]
            let cgg = @{$unit}[cgg] + @{$unit}[cgsol] + @{$unit}[cgdol] + @{$unit}[lp_cgbov]
            let cgd = @{$unit}[cgd] + @{$unit}[cgdol]
            let cdb = @{$unit}[cdb] + @{$unit}[cjd]
            wrdata {$kind}_l{$length}.txt vgs vds vsb id gm gds gmb cgg cgd cdb
        end
    end
end
.endc

.end
