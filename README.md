# MULTA

MULTA is a Rust library of analog layout primitives for the IHP SG13G2 process, using its 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos). One description of a primitive yields a SPICE subcircuit, a CDL netlist for the kit's KLayout LVS deck, a GDS layout written with gds21 and a LEF abstract written with lef21. Leaf devices are the kit's SG13_dev PCells, run in `klayout -zz`. A block such as the two-stage OTA multa_ota or the reference multa_bias is laid out from a list of primitives by the tiler and router, and its netlist is made from the same list. The top cell multa_afe holds the two blocks side by side.

## 1. Commands

The project has two commands.

| command | what it does |
|---|---|
| `make` | builds every layout, netlist, LEF and symbol under build/ from source |
| `make test` | runs every test, the own checks and the sign-off runs, then prints signoff/pending |

`make` sizes multa_ota and multa_bias from the specification before it draws them. `multa build` takes the unit counts that the sizing returns for signoff/afe.limits.toml with the device tables of build/tables, which `make tables` writes and `make` runs first, and a build without those tables stops with a message that names `make tables`. `multa build CELL --limits FILE` sizes the blocks for another limits file. `multa size ota` prints the sizes of multa_ota with the figure that the sizing predicts for each row of the specification at each corner, and `multa size ota --csv` prints those figures alone as CSV.

`multa symbol CELL` writes the xschem symbol of multa_ota or multa_afe to build/symbols/CELL.sym from the port list that writes the .subckt line of its SPICE view, and `make` writes both. It refuses any other cell with exit status 1 and touches no file. `make symbol-test`, which `make test` runs, places each symbol in an xschem testbench as a unity-gain buffer with a 2 pF load, netlists it with xschem in batch mode and runs it in ngspice with the kit's models. It fails when the X line does not follow the .subckt line, when OUT lies more than 10 mV from mid-rail or when the supply current lies outside its bounds, and its cases include a copy of the symbol with two pins swapped and a missing symbol file. The MULTA library document, section 1, describes the symbol and the test.

`make tables` writes the device tables that the sizing reads into build/tables. They are ngspice sweeps of one 10 um wide unit of sg13_hv_nmos and sg13_hv_pmos at L = 1 um and 2 um, at the process and temperature of every corner of signoff/afe.limits.toml. `make` makes them before the layouts, and again only when the deck, its scripts, the limits file or the kit's hv MOS models change. `make tables-test`, which `make test` runs, checks them against direct .op runs of ngspice at three operating points. "MULTA OTA and reference sizing for SG13G2", section 5, describes the deck, the grid and the check.

`make views` refreshes the committed copies of the netlists, the LEF abstracts, the symbols and the sizing report in netlist/, lef/, symbols/ and report/ after a change that alters them. `make pictures` renders every layout with the kit's layer properties into build/png, for looking at. `make schematic-report` runs every binding row of signoff/afe.toml and the stretch rows of the psrr bench on the schematics at all seven corners and writes report/schematic.md. It is not part of `make test`, which runs the same rows through `signoff run signoff/afe.toml` at each row's own corners.

`make extraction-report` sets the worst figure of each binding row from the last `signoff run signoff/afe.toml`, on the extracted multa_afe, beside its worst figure from `make schematic-report`, and writes report/extraction.md. It needs both runs.

`make sizing-report` sets the figures that `multa size ota` predicts beside those of the last `make schematic-report` at all seven corners and writes report/sizing.md. A predicted figure holds when it lies within 15% of the simulated one, or within 30 mV for out_low and out_high, and a row that misses must be listed in signoff/pending as multa:sizing_report:ROW with its reason, or the target fails. It needs the schematic runs and predicted figures, and it is not part of `make test`.

`make bench-report` runs the cmrr and noise benches, which no row of the specification reads and `signoff run` therefore leaves out, on the extracted multa_afe at all seven corners, and writes report/benches.md.

`make size-sets` builds multa_ota, multa_bias and multa_afe from each size set in tests/cases/size_sets, in a copy of the project, and runs `signoff run signoff/afe.toml --only drc,lvs` and the own checks on each. A size set is a TOML file of block sizes that `multa build CELL --sizes FILE` takes in place of some of the sizes that the sizing returns, and the MULTA library document, section 1, describes it. A set that fails and is listed in signoff/pending is reported as a miss without failing the target. `make test` runs it.

`make limits-cases` sizes the blocks again for each copy of the limits file in tests/cases/limits, each with one row tightened (ugf at least 10 MHz, out_high at least 3.00 V, supply_current at most 250 uA). In a copy of the project it builds multa_ota, multa_bias and multa_afe with `multa build CELL --limits FILE`, requires the netlists of multa_ota and multa_bias to differ from those built for signoff/afe.limits.toml, runs `signoff run signoff/afe.toml --only drc,lvs` and the own checks, and runs `signoff sim CONFIG loop range supply --schematic` at the seven corners with a configuration that includes the tightened copy, where each row must be met. A case that fails and is listed in signoff/pending as multa:limits_case:NAME is reported as a miss. `make test` runs it.

`make ota-extraction` runs multa_ota alone through benches/ota_loop.sp at tt and ss_hot_low, on its schematic and on its extracted netlist, sums the wiring capacitance of N1, N2, CZ and OUT with scripts/wiring_cap.py, and writes report/ota_extraction.md. It needs the layout of multa_ota. `make ota-schematic` writes the report with the schematic column alone.

`make kpex` extracts multa_ota and multa_afe a second time, with klayout-pex 0.6.12 and its 2.5D engine, with `--blackbox true` so that each cap_cmim unit stays a device of its own model. klayout-pex runs on a flat copy of each cell that scripts/pex_flatten.py writes, because on the hierarchical layout its LVS extracts no cap_cmim and names the inner nets of the tiles $N. In the flat copy a label of an inner net of a block instance reads INSTANCE.NET, such as XOTA.N2. scripts/pex_netlist.py writes each netlist in the schematic's names, with pre_layout=0 on every MOS, to build/pex/CELL.spice. `make pex-compare` sets the wiring capacitance of N1, N2, CZ and OUT and the total beside those of Magic's netlists from `signoff extract` with scripts/pex_compare.py, which refuses a klayout-pex netlist with fewer cap_cmim units than the schematic and fails when a net's ratio lies beyond a factor of 2 either way. `make pex-hand` holds one Metal3 track over substrate, computed by hand from the kit's capacitance table, against both extractions. `make test` runs both. `make kpex-report` adds signoff's answer on the klayout-pex netlists through signoff/afe_kpex.toml and the loop bench at tt and ss_hot_low on both extractions, and writes report/kpex.md, which names the commit of the layout it ran on. klayout-pex runs in target/kpex-venv, which `make kpex-venv` installs from requirements-kpex.txt, where every dependency is pinned. signoff accepts the klayout-pex netlists, and `make signoff-afe-kpex`, part of `make test`, runs every row of signoff/afe.toml on them at the seven corners with `signoff run signoff/afe_kpex.toml --only pex,spec`. Magic's netlist stays the sign-off one, because signoff extracts each faulty copy of the faults of signoff/afe.toml again with Magic only, and because it holds the larger wiring capacitance. `make extraction-report` sets the worst figures of both runs side by side in report/extraction.md.

`make crossings` runs the loop, range, supply and start-up benches on the extracted multa_afe at each crossing of signoff/crossings.toml and writes report/crossings.md. signoff/crossings.toml includes signoff/afe.toml and adds twelve corners, which pair the processes with supplies and temperatures that no corner of the specification pairs, and ss with the passives at bcs and ff with them at wcs. studies/crossings.sh runs `signoff extract` for the LVS match and then `signoff sim` once for each crossing, and scripts/crossings_report.py sets every figure against its limit. A row that misses at any crossing must be listed in signoff/pending as multa:crossings:ROW with its reason, or the target fails after it has written the report.

`make mc300` runs the offset bench on the extracted multa_afe with 300 mismatch samples drawn with `--seed 22` at tt, ss_hot_low and ff_cold_high, where CI draws 30 samples without a seed, and writes report/mc300.md. scripts/mc300_report.py computes the mean, the sigma with its 95% chi-square interval and the worst sample of each corner from the logs of the samples, and fails when its sigma differs from the one that signoff wrote or printed. A corner whose sigma misses the offset_sigma row must be listed in signoff/pending as multa:mc300:CORNER. Neither study is part of `make test`, which runs the tests of both report scripts.

`make datasheet` makes the pictures of the datasheet of multa_afe, doc/datasheet.rst, outside `make test`. It runs `signoff extract` for the LVS match, then the benches of signoff/datasheet.toml, copies of the loop, range and start-up benches that write their curves with wrdata, on the extracted multa_afe at tt, and scripts/datasheet_curves.py draws the loop gain, the output range and the start-up into doc/datasheet with Debian's python3 and python3-matplotlib. It renders the layout of multa_afe there with scripts/render.py, refuses any picture over 100 kB, and runs the offset bench without mismatch at the seven corners for the nominal offset. The pictures are committed. `make datasheet-spec` writes the specification tables of the datasheet, doc/datasheet_spec.rst, with scripts/datasheet_tables.py from the values.csv of the last `signoff run signoff/afe.toml`, and `make datasheet-spec-test`, which `make test` runs after that run, fails when the committed tables differ from the ones it generates. `make test` also runs the tests of both scripts.

models/multa_ota.va is a Verilog-A model of multa_ota with the ports of the block. It holds the DC gain, two poles and a zero, the output range, the rising and falling slew rates, the input offset with its mismatch sigma as a parameter that adds nothing by default, and the supply current of the OTA alone, all from runs of the extracted multa_ota at tt with 10 uA into IBIAS. `make va-model` runs `signoff sim` of benches/ota_loop.sp, ota_op.sp, ota_slew.sp and ota_range.sp on multa_ota and of the offset bench without mismatch and with 30 samples, and scripts/va_model.py writes the model from those runs. `make va-model` is not part of `make test`. `make va-build` compiles the committed model with OpenVAF into build/va/multa_ota.osdi and fails on an error or a warning. ngspice 45 loads it with `osdi build/va/multa_ota.osdi` in a .spiceinit file, or with `pre_osdi` and the same file in a .control block of the deck, and knows no `pre_osdi` in a .spiceinit file. `make va-compare` runs the model and the extracted multa_ota through the same four benches at tt and fails when a figure lies beyond its tolerance, and `make va-test` runs the tests of the generator, the model runs and the comparison. `make test` runs all three. The MULTA library document, section 18, describes the model, its fit and the comparison.

`.ci/run` calls `make test` on a clean clone. It needs no HOME of its own, because it keeps the crate cache in target/cargo-home and pip's cache in target/pip-cache, and takes the toolchain from RUSTUP_HOME (default /root/.rustup). It makes the klayout-pex venv before `make test`, and a failed install fails the run.

## 2. Tools

The tools below must be on PATH, but for Python 3.12 and Debian's python3. None of them but NumPy and klayout-pex is installed by the project, and none of their files is copied into it.

| tool | used for |
|---|---|
| cargo, rustc | the library and the `multa` command |
| klayout | the kit's PCells, through scripts/leaf.py, and the pictures of scripts/render.py |
| signoff | the project's sign-off: DRC, LVS, extraction, benches, faults |
| magic, netgen, ngspice | run by signoff, and ngspice also by `make tables`, the fit and table tests and the runs of the Verilog-A model |
| openvaf | the compiler of models/multa_ota.va into an OSDI library |
| python3 | the tech generator, scripts/klvs.py and the tests |
| xschem | the netlists of the symbol test's testbenches, run with `-n -s -q -x -r` and tests/cases/symbol/xschemrc, without X or the caller's HOME |
| NumPy for python3 (Debian's python3-numpy, which .ci/run installs) | the FFT of benches/thd.py |
| $PYTHON_EXE (default /opt/eda/bin/python3) | the checks in checks/, the kit's run_lvs.py and the flat copies and hand calculation of the klayout-pex runs, which need the klayout module |
| Python 3.12, $KPEX_PYTHON (default /root/.pyenv/versions/3.12.1/bin/python) | the venv of klayout-pex, which PyPI offers for Python 3.12 alone |
| klayout-pex 0.6.12 in target/kpex-venv, installed by `make kpex-venv` from requirements-kpex.txt | the second extraction; it runs the klayout on PATH for its own LVS |
| matplotlib for Debian's python3, $PLOT_PYTHON (default /usr/bin/python3), from `apt-get install python3-matplotlib` | the curves of `make datasheet`, which CI does not run |

The kit is read from PDK_ROOT (default /opt/pdk). MULTA_KLAYOUT names another klayout binary.

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items that are all listed in signoff/pending, with the reason each is not yet met.

## 3. Layout of the repository

The folders are listed below.

| folder | contents |
|---|---|
| crates/multa | the library: tech, geom, leaf, cell, netlist, prim, tile (the tiler and router), floor (blocks side by side), blocks, sizing, cells, build, symbol (the xschem symbols of the blocks), the build script build.rs, which writes the constants of tech from tech/sg13g2.json when the crate is compiled, and the program table_check of the device-table test |
| crates/multa-cli | the `multa` command (`multa build CELL\|all [--sizes FILE] [--limits FILE]`, `multa list`, `multa size notes-example\|ota\|bias [--limits FILE]`, `multa size ota --csv`, `multa symbol CELL`) |
| scripts/ | leaf.py (the PCell bridge), gen_tech.py (the tech generator, which writes tech/sg13g2.json), klvs.py (the kit's KLayout LVS on every cell), render.py (a PNG of a layout), schematic_report.py (the corner tables of report/schematic.md), sizing_report.py (report/sizing.md), extraction_report.py (report/extraction.md), bench_report.py (report/benches.md), spec_values.py (the figures of a signoff run, read by the report scripts), wiring_cap.py (the wiring capacitance of named nets in an extracted netlist), ota_extraction_report.py (report/ota_extraction.md), pex_flatten.py (the flat copy of a cell for klayout-pex), pex_netlist.py (a klayout-pex netlist in the schematic's names), pex_compare.py (its wiring capacitance against Magic's), pex_hand.py (a Metal3 track by hand against both extractions), kpex_report.py (report/kpex.md), crossings_report.py (report/crossings.md), mc300_report.py (report/mc300.md), study_records.py (the recorded commands of a study, read by the last two), datasheet_tables.py (the specification tables of the datasheet), datasheet_curves.py (its curves), va_model.py (models/multa_ota.va from its runs), va_bench.py (the benches on the compiled model), va_compare.py (the model against the extracted multa_ota) and va_records.py (the recorded runs that the last three read) |
| tech/ | sg13g2.json, the kit's layer numbers, rules, PCell limits and typical cap_cmim and rppd figures, generated by scripts/gen_tech.py and read by the library, the checks and the tests |
| checks/ | centroid.py (centroid of a device pair), rings.py (closed tap rings around every MOS, resistor and MIM capacitor), rules.py (the latch-up rules LU.a and LU.b and the wide-line spacing rules) and vss_metal.py (every p-tap and VSS source joined to the VSS pin through metal), which share layout_common.py |
| benches/ | ngspice decks that signoff runs on the extracted cells, thd.py (the FFT of the thd bench, run by signoff after each run of it), in benches/fit the Level 1 fit deck, its generator run_fit.sh and the kit sweeps that it writes and `multa size ota` reads, in benches/tables the device-table deck hv_table.sp, its runner run_tables.sh with corners.py, which reads the corners of a limits file, and the .op deck hv_op.sp of the table test, and in benches/datasheet the curve benches of the datasheet |
| signoff/ | prim.toml, afe.toml, afe_kpex.toml (afe.toml on the klayout-pex netlists of multa_ota and multa_afe), crossings.toml (the crossings of `make crossings`), datasheet.toml (the curve benches of `make datasheet`), the locked limits copies and pending |
| models/ | multa_ota.va, the Verilog-A model of multa_ota, written by `make va-model` |
| netlist/, lef/, symbols/, report/ | committed copies of the SPICE, CDL and LEF views, of the xschem symbols of multa_ota and multa_afe and of the sizing report, made by `make views`, report/schematic.md, made by `make schematic-report`, report/sizing.md, made by `make sizing-report`, report/extraction.md, made by `make extraction-report`, report/benches.md, made by `make bench-report`, report/ota_extraction.md, made by `make ota-extraction`, report/kpex.md, made by `make kpex-report`, report/crossings.md, made by `make crossings`, and report/mc300.md, made by `make mc300` |
| studies/ | the worked example of the notes' sizing method, and crossings.sh and mc300.sh, which run the studies of `make crossings` and `make mc300` and record each command with its time through record.sh |
| doc/ | library.rst, design_review.rst, sizing.rst, worked_example.rst, and datasheet.rst with its tables datasheet_spec.rst, made by `make datasheet-spec`, and its pictures in doc/datasheet, made by `make datasheet` |
| tests/ | tests that are not Rust tests, own inputs in tests/cases with the size sets in tests/cases/size_sets and the tightened limits files in tests/cases/limits, the xschem settings of the symbol test in tests/cases/symbol, and the planted faults in tests/faults; no production code reads a file under tests/ |

Every generated view is written under build/ (build/gds, build/spice, build/cdl, build/lef, build/symbols), and leaves are cached in build/leaf by a hash of their parameters, of scripts/leaf.py and of the kit's SG13_dev PCell sources. The device tables are written to build/tables/CORNER/KIND_lLENGTH.tsv, such as build/tables/tt/nmos_l2000.tsv, and each corner's ngspice run keeps its deck and log in build/tables/runs/CORNER. They take 102 MB, so they are never committed.

## 4. Build time

The CI run was measured on a clean clone of commit 9ddd255, which holds the sized blocks, the second extraction, the studies, the symbol, the Verilog-A model and the datasheet, on 2026-12-26, with `.ci/run` pinned to two CPUs by `taskset -c 4,5` and an empty HOME. It took 32 min 46 s in all, of which the klayout-pex venv took 26 s and `make test` 1938 s. The table below gives the time of each step from a clean clone of commit 308e28c, the same project without the Verilog-A model, pinned to two other CPUs by `taskset -c 2,3`, in which the make targets were run one group at a time in the order of `make test`, and the steps of the model from a clean clone of commit 9ddd255 pinned by `taskset -c 6,7`. Other runs used the remaining CPUs at the same time, so the times may read longer than on an idle machine. A group that was run alone repeats a prerequisite that `make test` runs once, the layouts in the symbol test and klayout-pex in the comparison, and the table gives the time net of it. The budget is the two-core budget of the MULTA architecture, section 7, which has no line for the size sets, the tightened limits cases or the run of every row on the klayout-pex netlists.

| step | measured, 2 CPUs (s) | budget, 2 cores (min) |
|---|---|---|
| crate fetch with an empty HOME, klayout-pex venv | 1.3 + 21.0 | 4 |
| device tables, make and review-table tests, cargo build and tests | 17.2 + 138.8 | 6 |
| layout build with leaf generation, symbols | 43.8 | 1 |
| symbol test with xschem and ngspice | about 5 | |
| report, bench reference, tech, table and datasheet script tests | 38.0 | |
| reference tests of the noise, psrr, cmrr, thd and slew benches | 15.8 | |
| own checks and their tests, KLayout LVS on every primitive and block | 209.6 | 5 |
| the blocks rebuilt from the size set m3_32, both LVS decks | 52.6 | |
| the ten size sets of `make size-sets`, each with signoff's DRC and LVS and the own checks | 346.4 | |
| fit test and worked-example study with its test, OpenVAF build, model tests and comparison | 5.9 + 11.4 + 22.8 | 2 |
| klayout-pex on multa_ota and multa_afe, comparison with Magic and hand-held track | 67.1 + about 7 | 4 |
| the three tightened limits cases of `make limits-cases` | 248.0 | |
| signoff prim, with faults | 249.1 | 6 |
| signoff afe, the extracted multa_afe at seven corners with its five faults | 524.3 | 21 |
| datasheet tables against the sign-off run | 0.4 | |
| every row of signoff afe on the klayout-pex netlists | about 181 | |
| total | about 2210 | 45 |

signoff afe is within its line of the budget, and so is the total. The own checks, the rebuilt size set, the size sets and the limits cases together take about 14 min, and signoff afe with the run on the klayout-pex netlists about 12 min. The run on the klayout-pex netlists spends its time on the rows, as its faults are held by signoff afe.

Four targets stay outside `make test`. On 2026-12-26, pinned to two CPUs, `make crossings` took 195 s, of which each of the twelve crossings took 12 s to 23 s, and `make mc300` took 667 s, of which each corner's 300 samples took 202 s to 234 s. `make datasheet` took 150 s pinned to one CPU, of which the curve benches at tt took 81 s, and `make va-model` took 79.8 s pinned to one CPU, of which the offset bench over 30 samples took about 50 s. `make tables` took 20.9 s from an empty build/tables for its 21 ngspice runs, three for each corner, two at a time.

The build of multa_ota alone, `multa build multa_ota` pinned to one CPU, which also draws multa_bias to take the height of multa_afe, took 2.28 s cold, with an empty leaf cache, and 0.14 s warm, with its leaves cached. `multa build multa_afe` took 0.34 s warm.
