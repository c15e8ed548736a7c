=====================================
MULTA findings of the plan's reviews
=====================================

1. Scope
========

This document is the project's table of the findings R1 to R9 of the design
review of the MULTA plan, of the findings S1 and S2 of a second review of the
plan, of the findings R10 to R13 of the review of its layout phase and of the
findings R14 to R18 of the review of the steps after the first sign-off.
Each row gives the failing case, its severity, the fix taken into the MULTA
architecture and the test or run that covers it.

The figures of R1 to R9 are those of the design review of the MULTA plan. Its
cases were worked by hand, with short schematic-level ngspice runs on the kit's
hv models and, for LVS, with the kit's run_lvs.py on small PCell layouts. No
layout, extraction or signoff run was part of it. The two findings of the
second review came from reading the plan alone, and nothing was simulated for
them. The figures of R14 to R18 are those of the review of the steps after
the first sign-off, which read the plan of steps 8 to 11 against the code
with short ngspice runs on the kit's hv models and with klayout-pex 0.6.12 and
its 2.5D engine on small PCell layouts.
The project's own schematic runs of multa_afe are given in report/schematic.md,
made by ``make schematic-report``.

The project holds steps 1 to 11 of the order of work in section 8 of the
MULTA architecture. These are the library base and the PCell bridge, the
primitive cells signed off by ``signoff run signoff/prim.toml`` with the kit's
KLayout LVS and the own checks, the sizing code with the worked-example study,
the benches of every binding row and their reference tests, the tiler and
router, the layouts of multa_ota, multa_bias and multa_afe, whose extracted
netlist ``signoff run signoff/afe.toml`` holds to every binding row at the
seven corners (report/extraction.md), the psrr, cmrr, noise, slew and thd
benches, the compacted floorplan, the sizing from the specification, the
second extraction by klayout-pex with the crossings and Monte Carlo studies,
and the xschem symbol, the Verilog-A model and the datasheet. Each row names
its covering run. A row whose covering run is not built or does not pass
stands in signoff/pending under the key given in its last column.

The State column says Covered where the whole fix is built and its covering
run passes, and the row then names no pending key. It begins with Partly
covered where part of the fix is built, or with Not built where none of it
is, and the row then names in its last column at least one key of
signoff/pending, each the first field of a line there, under which the open
part stands. tests/test_design_review.sh, run by ``make review-test`` in
``make test``, holds every row of the tables below to this, and holds the
Ids of each table to their order.

Severity is high where a binding row of the specification or a sign-off catch
of a fault would fail on the clean or the faulty design, medium where a budget
or the reach of a check is at stake, and low otherwise. No finding in these
tables is low.

2. Findings of the design review
================================

The table below lists the findings R1 to R9. The fixes are those written into
sections 3, 4, 6 and 7 of the MULTA architecture, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 25 21 7 11

   * - Id
     - Failing case
     - Severity
     - Fix taken into the plan
     - Covering test or run
     - State
     - Pending rows
   * - R1
     - With M3 and M4 at 80/1 and 80 uA, the gain is 6 dB down at 0.36 V and
       2.94 V at tt, and at 0.44 V and 2.85 V at ss and ff at 125 C, against
       0.35 V and 2.95 V. The VDS allocation of section 12.2 of "Internal
       Architectures of Operational Amplifiers" does not bound the saturation
       voltage of M3 and M4, and a longer L makes it worse.
     - High
     - The sizing code takes out_low and out_high at 125 C and 3.3 V as
       constraints on the current density and L of M3 and M4. M3 and M4 at
       240/1 and 80 uA gave 0.33 V and 2.97 V at ss and 125 C in the review.
       The larger gate capacitance of M3 enters the phase-margin check.
     - The sizing code takes out_low and out_high at 3.3 V as rows of every
       corner, with the saturation limits of M3 and M4 read from the device
       tables, and sizes M3 at 20 and M4 at 28 units of 10/1 at 56 uA. On
       the extracted multa_afe the range bench gave 0.296 V and 2.987 V at
       ff_hot_high, the worst of the seven corners, in ``signoff run
       signoff/afe.toml`` (report/extraction.md), and the sizing predicted
       0.296 V and 2.987 V there (report/sizing.md). The fault
       second_stage_missized draws M3 at a quarter of its width and is
       caught by out_high at 2.848 V at ff_hot_high in the same run. The
       case out_high_3v00 of ``make limits-cases`` tightens out_high to
       3.00 V, gets 42 units of M3 in two rows, and meets it on the
       schematic at 3.030 V.
     - Covered
     -
   * - R2
     - The unity-gain frequency is 6.9 to 7.8 MHz at ss_hot_low with the start
       sizes, against at least 8 MHz. Cc and RS are both 10% high there, and
       the pair sits near gm/ID = 14.7 /V, where gm follows mobility rather
       than 1/RS.
     - High
     - Cc and gm1 are sized for 8 MHz at ss_hot_low with that corner's
       reference current and a margin for extraction, which puts Cc near
       1.9 pF and tt near 11 MHz. Phase margin is rechecked at ff_hot_high
       (65 degrees at 1.9 pF in the review). The claim that the reference
       holds the UGF over temperature was removed.
     - The sizing code computes the unity-gain frequency and the phase
       margin at every corner from the loop of the buffer with the reference
       current of that corner, and raises the tail or Cc for a missed row.
       Cc stays at 10 cap_cmim units of 10 by 10 um, about 1.52 pF, and the
       tail falls to 8 units. On the extracted multa_afe the unity-gain
       frequency is 9.49 MHz at ss_hot_low and the phase margin 62.1 degrees at
       ff_hot_high, its worst corner, in ``signoff run signoff/afe.toml``
       (report/extraction.md), against 9.75 MHz and 61.0 degrees predicted
       (report/sizing.md). The case ugf_10mhz of ``make limits-cases`` asks
       for 10 MHz and meets it on the schematic at 10.93 MHz.
     - Covered
     -
   * - R3
     - One SPICE view cannot serve both LVS decks. ngspice and signoff need X
       calls to the kit's subcircuits, while the kit's KLayout deck reads only
       M, R and C lines and takes an X call as an empty black box. Labelled
       PCell taps are extracted as tap devices with area and perimeter, and
       overlapping ones merge.
     - Medium
     - One circuit yields CELL.spice with X calls and CELL.cdl with element
       lines in the deck's naming, MIM top plate first. Taps and rings are
       drawn from layers without tap labels, so both decks see them as wires
       and bulks stay on their supply nets. A run_lvs.py test is made for each
       leaf type.
     - The netlister writes build/spice/CELL.spice and build/cdl/CELL.cdl, and
       taps and rings are drawn from layers without tap labels.
       ``make klvs`` runs the kit's run_lvs.py in deep mode on each of the
       sixteen prim_* cells, those with cap_cmim and rppd leaves among them,
       and each matches, and tests/test_klvs.sh shows that one wrong
       W in a copy of a CDL fails. Its leaf cases record that nmosHV and
       pmosHV become sg13_hv_nmos and sg13_hv_pmos with W and L, and that
       both taps drawn from layers are plain wires. ``make klvs`` runs it on
       multa_ota, multa_bias and multa_afe as well, and each matches.
     - Covered
     -
   * - R4
     - The build overwrites the committed views in place, so [[rebuilt]]
       compares a file with itself and a stale netlist, LEF or symbol can land.
     - Medium
     - Every view is written under build/. The committed copies in netlist/,
       lef/ and symbols/ are made by ``make views`` and compared with their
       build/ twins by [[rebuilt]].
     - Every view is written under build/. ``make views`` copies the SPICE,
       CDL and LEF views into netlist/ and lef/, and [[rebuilt]] in
       signoff/prim.toml compares each copy with its build/ twin. The fault
       stale_netlist_view, a committed netlist with one wrong W, is caught by
       rebuilt in ``signoff run signoff/prim.toml``, and signoff/afe.toml
       compares the views of the blocks and report/sizing.txt the same way.
       ``multa symbol`` writes the xschem symbols of multa_ota and multa_afe
       into build/symbols from the port lists that write their .subckt
       lines, ``make views`` copies them into symbols/, and signoff/afe.toml
       compares them the same way. tests/test_symbol.sh, run by ``make
       symbol-test`` in ``make test``, netlists each symbol with xschem as a
       unity-gain buffer and runs it in ngspice, and a copy of the symbol of
       multa_afe with two pins swapped fails it.
     - Covered
     -
   * - R5
     - The beta multiplier starts by itself in ngspice on every ramp at every
       corner, because its zero state has a loop gain of about K. The three
       ramp rows pass with the start-up device opened, and startup_opened is
       not caught.
     - High
     - The binding row startup_held is added. The reference is held in its
       zero state at full supply, both gate lines at their off rails by .ic
       without uic, and released. Its current 20 us later must be at least
       5 uA. Without start-up the core stayed below 1 nA for 2 ms at tt and
       ss_cold in the review's run.
     - benches/startup.sp holds both gate lines by .ic and releases them,
       voids a run whose hold was lost (S2 in section 3), and its
       reference tests in tests/test_afe_benches.sh include a reference
       that never starts and ramps that start it by their edge alone. On the
       extracted multa_afe the held case gave 6.97 uA at ss_cold, its worst
       corner, and the ramps 6.97 uA there (report/extraction.md). The fault
       startup_opened of signoff/afe.toml, the drain of MS1 opened in the
       netlist and the layout, leaves the held reference at 0.003 uA or less
       at every corner, and startup_held fails.
     - Covered
     -
   * - R6
     - The pair_off_centroid plant either overlaps A units onto B units, which
       is a short and gives a crash and no catch, or shifts whole columns of
       one A and one B unit each, which moves both centroids together and
       gives no catch.
     - High
     - The plant swaps one A unit with its B neighbour in one row (ABBA over
       BAAB becomes BABA over BAAB). The layout stays legal and LVS-clean, and
       the centroids lie half a column pitch apart. The fault requires KLayout
       LVS to pass on the faulty copy, and the check prints the distance.
     - checks/centroid.py extracts the devices of prim_pair and prints a
       distance of 0.00 nm between the centroids of A and B. The fault
       pair_unit_swapped in signoff/prim.toml turns the upper row of the
       primitive into BABA and is caught at 2890 nm. The fault
       pair_off_centroid of signoff/afe.toml does the same to the pair of
       multa_ota. The kit's KLayout LVS still matches the faulty copy, and
       the check on the subcell multa_ota_pair fails at 2890 nm, in the run
       of ``make test``.
     - Covered
     -
   * - R7
     - miller_halved is missed if Rz is recomputed from the halved Cc, since
       phase margin then stays at 58 degrees or more at every corner. With Rz
       held and Cc at 2.4 pF it is caught only at the two ff corners, by 1 to
       4 degrees.
     - High
     - The plant halves only the drawn CapArray unit count of Cc, and Rz and
       the other sizes stay as sized. With Cc near 1.9 pF the review's run
       gave 41.5 to 53.8 degrees with the plant at every corner. A miss after
       extraction stays listed.
     - The fault miller_halved of signoff/afe.toml draws Cc with 5 of its 10
       units and keeps Rz. On the extracted multa_afe the phase margin falls
       from 64.4 degrees to 34.5 degrees at ff_hot_high, and to 47.7 degrees
       at its best corner, so phase_margin fails at all seven corners.
     - Covered
     -
   * - R8
     - Supply current reaches about 372 uA at ff_hot_high, against at most
       300 uA, if the reference is sized by its Level 1 model in strong
       inversion with units of W/L 20. The worst corner is ff_hot_high, 44%
       above tt, and not ff_cold_high.
     - High
     - The reference is sized on the kit's models with weak-inversion units of
       about 100/1. With body effect its current is UT ln(K) / RS, so RS is set
       from a simulation and not from n UT ln(K) / RS. The budget is stated at
       ff_hot_high with all branches (about 230 to 245 uA), and the UGF is not
       recovered by raising the reference current.
     - The core pair is 10 and 40 units of 10/1, and RS was set from
       schematic runs as four rppd units of 1 by 5 um, for 9.36 uA at tt. It
       is now one unit of 1 by 20.8 um, 0.08 % lower at tt, for 9.37 uA. The
       supply bench on the extracted multa_afe gave 234.8 uA at ff_hot_high, the
       worst corner (report/extraction.md), and on the schematic 162.9 uA at
       tt (report/schematic.md).
     - Covered
     -
   * - R9
     - The 44-minute CI budget held for 8 cores only. signoff runs corners,
       samples and fault copies side by side up to the core count, and on
       2 cores the signoff runs alone were estimated at about 107 minutes,
       against 60 minutes. Installs, klayout-pex and the OpenVAF build were
       not budgeted.
     - Medium
     - The budget gains a 2-core column with a target of 45 minutes, measured
       by pinning the project's CI run to two CPUs with taskset. Long runs are
       shortened without dropping a corner, sample or fault, by a time step
       scaled to each ramp, a fixed THD record whose run time is measured, and
       fault builds that reuse target/ and build/leaf.
     - The CI run pinned to two CPUs with taskset (README section 4). With
       steps 1 to 8 and the slew, range and start-up benches shortened, the
       pinned run of ``.ci/run`` on a clean clone took 19 min 54 s, within
       the 45 min. Of the steps run one group at a time, signoff afe on the
       extracted multa_afe with its five faults took 9.5 min, within its line
       of 21 min. The klayout-pex venv and the klayout-pex runs of step 10
       are measured in README section 4, and the OpenVAF build is measured
       when step 11 adds it.
     - Covered
     -

3. Findings of the second review
================================

The table below lists the two findings of the second review in the columns
of section 2, with what is done for each now.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 25 21 7 11

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - State
     - Pending rows
   * - S1
     - A missing VSS metal connection passes LVS, extraction and all rows.
       Unlabelled taps are wires in both LVS decks, so all VSS metal that
       touches a p-tap is one net through the substrate. Without the strap or
       via that joins the VSS metal of multa_bias to that of multa_ota in
       multa_afe, LVS still sees one VSS, and the extracted netlist has one
       ideal substrate node, so the benches pass. rings.py sees only a closed
       ring and LU.b only the tap distance. On silicon one block's ground
       current returns through the resistive substrate. A guard ring with no
       metal connection to VSS passes the same way.
     - Medium
     - Each tap ring and each NMOS source on VSS must reach the VSS pin through
       metal and vias alone, with taps taken as not conducting. A check of the
       project in KLayout Python, which traces connectivity over Metal1 to
       TopMetal2 and their vias only, is to hold the rule, and its test plants
       a missing via.
     - checks/vss_metal.py traces metal and vias alone and fails unless every
       p-tap and every NMOS source or drain whose metal touches a p-tap
       contact reaches the VSS pin. Its tests in tests/test_vss_metal.sh plant
       a missing Via1, a missing TopVia1, a ring joined only through the
       substrate and an NMOS source on a cut-off ring, and each fails naming
       the place. ``make vss-metal`` passes on multa_ota, multa_bias and
       multa_afe, where the VSS straps of the two blocks are joined across
       the gap by Metal2, with 8 p-tap regions and 589 NMOS sources and
       drains reaching the pin in multa_afe. Each tile's ring is held to its
       own contacts, so a tile whose ring shares p+ Activ with a strapped
       ring but whose Metal1 is cut off fails naming the tile, and a Metal1
       island on a p-tap contact that is cut off from the pin fails as well.
     - Covered
     -
   * - S2
     - The held start-up row can pass without the reference ever being held
       off. The startup bench holds both gate lines by .ic on the extracted
       multa_afe, but they are not ports, and extraction gives them generated
       names that can change with the layout. After a re-layout the .ic names
       a node that does not exist, ngspice warns and ignores it, the operating
       point is the running state, and iref_held reads about 10 uA from t = 0
       and passes. A start-up that needs far more than 20 us passes as well.
       startup_opened is no sure guard, since with the drain open the unheld
       operating point may settle at zero by itself.
     - High
     - Both gate lines of the reference are labelled in multa_afe, so their
       names survive extraction. The startup bench prints the reference
       current at the release of the held case as held_start_ua. Where it
       exceeds 0.1 uA in magnitude the hold was lost, and the bench says why
       and drops the held waveform. iref_held_ua then fails in ngspice and is
       not printed, so signoff voids the run and no fault is counted as
       caught by it.
     - The bench guard is built. Its tests in tests/test_afe_benches.sh are
       startup_misnamed.spice, a running reference whose real gate lines have
       other names, and two references that carry 0.09 uA and 0.11 uA at the
       release. The first and the last end in an ngspice error with the
       reason before it and print no held figure, and the second prints
       every figure. PGATE and NGATE are labelled on the Metal3 text datatype
       in multa_afe, and the extracted netlist keeps them as pgate and ngate.
       In ``signoff run signoff/afe.toml`` held_start_ua stayed under
       0.0003 uA at every corner, the largest at ff_hot_high, so the hold
       held on the extracted multa_afe everywhere.
     - Covered
     -

4. Findings of the layout-phase review
======================================

The table below lists the findings R10 to R13 of the review of the layout
phase, in the columns of section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 25 21 7 11

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - State
     - Pending rows
   * - R10
     - multa_bias cannot be drawn with the primitives. MN1 and MN2 share a
       tile but have different sources, RS has one end on the bulk net, which
       ResArray refuses, the IBN mirror has three odd counts, which
       RatioMirror refuses in one row, and the six 0.3/10 start-up PMOS in
       series find no Metal2 track in UnitArray.
     - High
     - RatioMirror takes a source net per device and a second row, ResArray
       takes one end on the bulk net, and a Stack primitive draws a series
       chain of long narrow units. A size change made instead is followed by
       a rerun of the schematic rows.
     - multa_bias is drawn with a primitive for every device (MULTA library
       document, section 11). The test cells prim_mirror_sources,
       prim_res_bulk, prim_stack and prim_kick pass ``signoff run
       signoff/prim.toml``. RatioMirror draws two rows with a tap row of
       their well kind between them and centres any set of odd counts, and
       the IBN mirror is drawn with 3, 3 and 3 units in two rows. The test
       cell prim_mirror_three_odd, the same mirror, passes ``signoff run
       signoff/prim.toml``, and multa_bias matches in the kit's KLayout LVS.
     - Covered
     -
   * - R11
     - A tile gap of Activ to Activ alone (0.21 um) breaks rules between like
       tiles. Two p-tap rings 0.6 um wide then face each other at 0.21 um
       over the whole tile height, under M1.e (0.22 um), which the kit's deck
       misses, and their pSD borders stand 0.21 um apart, under pSD.b
       (0.31 um). PMOS tiles break M1.e or NW.b the same way.
     - High
     - Like tiles abut with their facing ring edges laid over each other, so
       their pSD or NWell merge. A gap between like tiles must reach the
       largest of pSD.b or NW.b between their outer layers, M1.e and Act.b,
       and the two rows stand apart by NW.b, NW.f1, pSD.b, Act.b and M1.e
       across the channel. checks/rules.py runs on every block.
     - ``make rules`` and the kit's deck in ``signoff run signoff/afe.toml``
       on multa_ota, multa_bias and multa_afe, all clean. The unit test
       gap_just_under_the_rule_names_it in tile.rs holds a gap 5 nm under
       the rule as an error that names pSD.b or NW.b, and
       gap_under_the_rule_is_refused in crates/multa/tests/tiler.rs shows
       that such a build writes no view.
     - Covered
     -
   * - R12
     - startup_opened can count as caught without testing the start-up
       circuit. Under a layout fault only labelled nets are reachable, so a
       lost label of PGATE or NGATE drops the .ic, the bench prints
       iref_held_ua = 0 and signoff takes that zero as a catch whatever MS1
       does.
     - High
     - The gate lines are labelled in multa_afe on the metal text datatype,
       and a lost hold voids the run instead of printing 0.
     - The labels and the void are those of S2 in section 3. In the fault
       run of startup_opened the hold held at every corner and the held
       reference read 0.003 uA or less, so the catch comes from the opened
       drain of MS1.
     - Covered
     -
   * - R13
     - centroid.py fails on the clean multa_ota. It reports every NMOS whose
       gate is neither INP, INN nor its bulk, and the 55 bias-mirror units
       have their gates on IBIAS, so the clean block fails and
       pair_off_centroid cannot be entered.
     - High
     - Every tile stays a subcell of the block with its pin labels, and the
       check runs on the pair's subcell inside multa_ota.
     - ``make centroid`` runs checks/centroid.py on the subcell
       multa_ota_pair of build/gds/multa_ota.gds, where the centroids of A
       and B coincide. The fault pair_off_centroid of signoff/afe.toml is
       caught there at 2890 nm, with the kit's KLayout LVS still matching,
       in the run of ``make test``.
     - Covered
     -

5. Findings of the review of the steps after the first sign-off
===============================================================

The table below lists the findings R14 to R18 of the review of the steps
after the first sign-off, in the columns of section 2. The fixes of all five
are built.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 25 21 7 11

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - State
     - Pending rows
   * - R14
     - A two-row PMOS array fails LU.a. M3 is drawn in two rows above 40
       units, and a two-row array of 10 um units puts its middle P+ Activ
       about 21.9 um from every n-tap, over the kit's 20 um. checks/rules.py
       holds only LU.b, so only signoff's DRC sees it. A tightened out_high
       row needs 42 units of M3, so the regeneration test would fail DRC. In
       the review, multa_afe regenerated with the pair at 8 units, M3 at 48
       and M4 at 52 matched in the kit's KLayout LVS and failed signoff's DRC
       with 12 LU.a items in multa_ota.
     - High
     - Every array of two rows or more gets a tap row of its own well kind
       on its centre line, checks/rules.py adds LU.a, and the fixed list of
       regenerated size sets includes M3 above 40 units.
     - Every UnitArray and RatioMirror of two rows has a tap row between its
       halves. The unit test two_rows_get_a_tap_row_between_their_halves in
       crates/multa/src/prim/unit_array.rs draws two rows of 16 units of
       10/1 um in NMOS and in PMOS and finds every Activ within 20 um of a
       tap, and the test cells prim_nmos_array, prim_pmos_array and
       prim_mirror_two_rows pass the kit's DRC in ``signoff run
       signoff/prim.toml``. checks/rules.py holds LU.a, and
       tests/test_rules.sh holds its cases at 19.95 and 20.05 um from an
       n-tap. ``make rules`` passes it on every cell. ``make size-sets`` in
       ``make test`` regenerates multa_ota, multa_bias and multa_afe from ten
       size sets, one and two rows of every array and M3 at 44 units in two
       PMOS rows among them, and each passes signoff's DRC and LVS and the
       own checks (MULTA library document, section 11).
     - Covered
     -
   * - R15
     - A 10 % margin on out_high asks for 3.245 V. From the second stage
       alone at ff and 125 C, out_high moves from 2.998 V at 36 units of M3
       to 3.034 V at 72, so no unit count meets it, the search finds nothing
       and every build fails.
     - High
     - Margins are defined row by row, 10 % of the limit for gain,
       frequency, phase and current, and 10 % of the headroom to the rail
       for the range rows (out_high at least 2.985 V, out_low at most
       0.315 V), with a unit test just past each.
     - The sizing code holds the margins row by row, 10 % of the limit for
       gain, frequency, phase and current and 10 % of the headroom to
       3.3 V for the range rows. The unit test
       margins_are_held_just_past_ten_percent in
       crates/multa/src/sizing/design.rs holds each margin with cases at
       9.9 % and 10.1 %, and stretch_rows_keep_no_margin holds the stretch
       rows. For signoff/afe.limits.toml the sizing asks out_high at least
       2.985 V and reaches 2.9875 V at ff_hot_high with 20 units of M3. The
       three cases of ``make limits-cases`` each size, build and meet their
       tightened row (MULTA sizing document, section 6).
     - Covered
     -
   * - R16
     - klayout-pex's 2.5D engine removes every cap_cmim as a whiteboxed
       device and writes a plain 152.4 fF capacitor per unit. signoff then
       refuses its netlist, the wiring sums book Cc as wiring (1524 fF on CZ
       and OUT, against Magic's 40.3 fF and 238.7 fF), and loop runs on it
       keep Cc at typical at every corner.
     - Medium
     - ``--blackbox true`` is pinned, a netlist with fewer cap_cmim units
       than the schematic is refused before any comparison, hierarchical net
       names are mapped back to N1, N2 and CZ, and device capacitance stays
       out of the wiring sums.
     - ``make kpex`` runs klayout-pex 0.6.12 with ``--blackbox true`` on
       flat copies of multa_ota and multa_afe, whose inner labels read
       XOTA.N2, and scripts/pex_netlist.py maps those names back to the
       schematic's. ``make pex-compare`` in ``make test`` refuses a netlist
       with fewer cap_cmim units than the schematic, sums only C lines and
       compares N1, N2, CZ and OUT with Magic net by net, and
       tests/test_pex.sh holds the refusal, an unmapped hierarchical name,
       both orders of the worst net and a case just past a factor of 2.
       ``signoff run signoff/afe_kpex.toml --only pex`` accepts the
       klayout-pex netlists, and report/kpex.md, made by ``make
       kpex-report``, gives the comparison, the hand calculation and the
       loop figures on both extractions.
     - Covered
     -
   * - R17
     - The extraction comparison, the crossings and the 300-sample Monte
       Carlo were ordered before the compaction and the resizing, which
       replace the layout and narrow the margins. Their reports would
       describe a netlist that no longer exists, and the datasheet would
       print them.
     - Medium
     - The studies move after the floorplan and sizing steps, and each
       report names the commit of the layout it ran on.
     - The extraction comparison ran on the layout of commit 93f902b,
       which report/kpex.md names. ``make crossings`` ran the loop, range,
       supply and start-up benches on the extracted multa_afe of commit
       36cb3d3 at the twelve crossings of signoff/crossings.toml, and every
       row held at every crossing, out_high at 2.983 V and ugf at 9.79 MHz
       at their worst (report/crossings.md). ``make mc300`` ran the offset
       bench over 300 samples with seed 22 on the layout of commit 688396c,
       and the sigma was 1.203 mV at tt, 1.203 mV at ss_hot_low and
       1.207 mV at ff_cold_high (report/mc300.md). Its first run, on commit
       36cb3d3, gave 86.6 mV at ss_hot_low from one sample that settled on a
       false operating point, which the offset bench now voids. The layout
       sources are the same at the three commits, as the sizing change
       between them leaves the sizes of signoff/afe.limits.toml as they were.
     - Covered
     -
   * - R18
     - The Verilog-A model's supply current from the tt sign-off run
       (162.9 uA) covers the reference and the bias outputs, while the OTA
       alone draws 100 uA, so the model would draw 63 % too much. The offset
       row is a sigma, and no nominal offset is run. The comparison bench
       checks neither.
     - Medium
     - The model's values come from runs of multa_ota alone with 10 uA into
       IBIAS, the nominal offset from a run without mismatch and the sigma
       as a parameter of its own, and the bench compares supply current and
       offset too.
     - ``make va-model`` writes models/multa_ota.va from runs of the
       extracted multa_ota alone at tt with 10 uA into IBIAS. Its supply
       current is 81.04 uA, the current into the VDD pin of the OTA alone in
       benches/ota_op.sp, in place of the 141.9 uA that the supply_current
       row reads at tt in ``signoff run signoff/afe.toml``. Its offset is
       0.500 mV from ``signoff sim signoff/afe.toml offset --corner tt
       --samples 0``, and the sigma of 1.424 mV from the same command with
       ``--samples 30`` is the parameter vos_sigma, which adds nothing unless
       the parameter mismatch is set. ``make va-build`` in ``make test``
       compiles the model
       with OpenVAF and fails on an error or a warning. ``make va-compare``
       in ``make test`` runs the model and the extracted multa_ota through
       the same loop, slew, range and operating-point benches at tt. The
       supply current agrees within 0.01 % against a tolerance of 3 %, the
       offset within 0.0013 mV against 0.1 mV, and every other figure within
       its tolerance (MULTA library document, section 18).
       tests/test_va_model.sh fails a copy of the model whose supply current
       lies 3.06 % high.
     - Covered
     -

6. Upkeep of the table
======================

A row is updated in the change where its covering run lands, and it then names
that run and the figure that the run gave. A covering run that fails or misses
its catch is entered with the figure seen, and its pending row stays in
signoff/pending. Until its covering run lands, a row keeps its pending keys in
the last column. The change that takes the last of a row's keys out of
signoff/pending makes the row Covered and empties its last column, and
``make review-test`` fails until it does.
