MULTA device tables of the hv MOS units
* ----------------------------------------------------------------------------
* hv_table.sp    ID, gm, gds, gmb and capacitances over a bias grid
* ----------------------------------------------------------------------------

* run_tables.sh puts the corner's .lib and .temp lines after the title.

* ---------------------------------------------------------------- grid ------
* vgs_index and vds_index count the VGS and VDS points, and the PWL sources
* turn them into volts, so one dc command sweeps an uneven grid. Two grids
* share the VDS axis. The fine grid of nmos_l1000, the unit of the reference
* core, steps VGS by 10 mV from 0.4 V to 0.8 V and VSB by 25 mV up to 0.1 V,
* where that core runs in weak inversion. The standard grid of the other
* units steps VGS by 50 mV below 0.8 V. Both step VGS by 25 mV from 0.8 V to
* 1.6 V and VDS by 25 mV from 0.2 V to 0.8 V.

vgs_index  gi  0  dc 0
vds_index  di  0  dc 0

bvgs_fine  gf  0  v = pwl(v(gi), 0,0, 3,0.3, 5,0.4, 45,0.8, 77,1.6, 81,2.0, 85,3.6)
bvgs       g   0  v = pwl(v(gi), 0,0, 3,0.3, 13,0.8, 45,1.6, 49,2.0, 53,3.6)
bvds       d   0  v = pwl(v(di), 0,0, 2,0.2, 26,0.8, 34,1.2, 42,2.0, 46,3.6)
vvsb       sb  0  dc 0

* ---------------------------------------------------------------- circuit ---
* One unit of each kind and length on the VDS and VSB of the sweep, each on
* the VGS of its grid. The PMOS gate, drain and bulk follow through unity
* VCVS with the sign turned, so every PMOS voltage is a magnitude, and the
* ammeters are placed so that both drain currents read positive.

en_b    nb  0  sb  0  -1
ep_g    pg  0  g   0  -1
ep_d    pd  0  d   0  -1

vnmos_l1000  d            dnmos_l1000  dc 0
vnmos_l2000  d            dnmos_l2000  dc 0
vpmos_l1000  dpmos_l1000  pd           dc 0
vpmos_l2000  dpmos_l2000  pd           dc 0

xnmos_l1000  dnmos_l1000  gf  0  nb  sg13_hv_nmos  w=10u l=1u ng=1 m=1
xnmos_l2000  dnmos_l2000  g   0  nb  sg13_hv_nmos  w=10u l=2u ng=1 m=1
xpmos_l1000  dpmos_l1000  pg  0  sb  sg13_hv_pmos  w=10u l=1u ng=1 m=1
xpmos_l2000  dpmos_l2000  pg  0  sb  sg13_hv_pmos  w=10u l=2u ng=1 m=1

* ---------------------------------------------------------------- sweeps ----
* Each VSB value of a grid writes one block for each unit on that grid, VGS
* fastest, then VDS. The capacitances are the model's intrinsic ones plus overlap and junction:
* cgg adds both overlaps and the gate-bulk overlap, cgd the gate-drain
* overlap, cdb the drain junction.

.control
set num_threads=1
option numdgt=7
set wr_vecnames
set wr_singlescale
set appendwrite

* every unit is named KIND_lLENGTH, its instance xKIND_lLENGTH, its ammeter vKIND_lLENGTH
set kinds = ( nmos pmos )
save v(g) v(gf) v(d) v(sb)
foreach kind $kinds
    foreach length 1000 2000
        set unit = n.x{$kind}_l{$length}.nsg13_hv_{$kind}
        save i(v{$kind}_l{$length})
        save @{$unit}[gm] @{$unit}[gds] @{$unit}[gmb] @{$unit}[cgg] @{$unit}[cgsol] @{$unit}[cgdol]
        save @{$unit}[lp_cgbov] @{$unit}[cgd] @{$unit}[cdb] @{$unit}[cjd]
    end
end

* grid 1 is the fine grid of nmos_l1000, grid 2 the standard grid of the others
foreach grid 1 2
    if $grid = 1
        set vsb_values = ( 0 0.025 0.05 0.075 0.1 0.15 0.2 0.3 0.4 0.7 1.0 1.5 )
    else
        set vsb_values = ( 0 0.2 0.4 0.7 1.0 1.5 )
    end
    foreach vsb $vsb_values
        alter vvsb dc = $vsb
        if $grid = 1
            dc vgs_index 0 85 1 vds_index 0 46 1
            let vgs = v(gf)
        else
            dc vgs_index 0 53 1 vds_index 0 46 1
            let vgs = v(g)
        end
        let vds = v(d)
        let vsb = v(sb)

        foreach number 1 2
            set kind = $kinds[$number]
            foreach length 1000 2000
                if ($number = 1 & $length = 1000) = ($grid = 1)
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
    end
end
.endc

.end
