=========================================
MULTA OTA and reference sizing for SG13G2
=========================================

1. Design
=========

multa_ota is the two-stage Miller OTA of section 12.2 of "Internal
Architectures of Operational Amplifiers" in its NMOS-input form, and
multa_bias is a beta-multiplier reference on rppd with a start-up circuit and
a mirror tree. multa_afe joins them, with the reference feeding IBIAS of the
OTA. The device sizes below are those that the sizing returns for the
specification (section 5), and ``multa size ota`` and ``multa size bias``
print them with their Level 1 figures into report/sizing.txt, which ``make
views`` copies from the build. The test sizing_doc of the multa crate, which
``cargo test`` runs, compares the type, unit size and unit counts of each row
of the two tables below with the sizes that the sizing returns for
signoff/afe.limits.toml, those that the blocks are built with (section 6).

The table below lists the devices of multa_ota. Every device is made of
repeated units, and the currents are those at tt with IBIAS at 10 uA.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Type
     - Unit W/L (um)
     - Units
     - Current (uA)
   * - M1, M2
     - input pair, INN on M1 and INP on M2
     - sg13_hv_nmos
     - 10/2
     - 4 each
     - 8 each
   * - M1E, M2E
     - mirror load
     - sg13_hv_pmos
     - 10/2
     - 2 each
     - 8 each
   * - M3
     - second stage
     - sg13_hv_pmos
     - 10/1
     - 20
     - 56
   * - MB, M0, M4
     - bias diode, tail, second-stage sink
     - sg13_hv_nmos
     - 10/1
     - 5, 8, 28
     - 10, 16, 56
   * - Cc
     - Miller capacitor, top plate on the resistor side
     - cap_cmim
     - 10 by 10
     - 10
     - 
   * - Rz
     - nulling resistor in series with Cc
     - rppd
     - 1 by 15.5
     - 1
     - 

The table below lists the devices of multa_bias.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Type
     - Unit W/L (um)
     - Units
   * - MN1, MN2
     - core pair, 1 to K = 4
     - sg13_hv_nmos
     - 10/1
     - 10 and 40
   * - RS
     - source resistor of MN2
     - rppd
     - 1 by 19.6
     - 1
   * - MP1, MP2, MP copies
     - core mirror and the outputs IBIAS, IBP1, IBP2 and the feed of ND
     - sg13_hv_pmos
     - 10/2
     - 2 each
   * - MND, MNIBN1, MNIBN2
     - NMOS diode and the sunk outputs
     - sg13_hv_nmos
     - 10/1
     - 3 each
   * - MSP1 to MSP6
     - start-up charge of X, in series
     - sg13_hv_pmos
     - 0.3/10
     - 6
   * - MS1
     - start-up kick, pulls PG down while X is high
     - sg13_hv_nmos
     - 1/1
     - 1
   * - MS2
     - copy of the core current, pulls X low once the core runs
     - sg13_hv_nmos
     - 10/1
     - 1

The start-up charge is a stack of six long PMOS devices with their gates on
VSS. It is never switched off, so it is made weak enough to stay under 1 uA
with X pulled low. The gate lines PG and NG are ports of multa_bias and the
nets PGATE and NGATE of multa_afe, so the held start-up case reaches them by
name.

2. Method
=========

The sizing keeps the method of the notes. The drain-source voltages are
allocated as in section 12.2 of "Internal Architectures of Operational
Amplifiers", the pair and the load are sized for ISS at the tail, and the
second stage for IOQ. Equations 12.2 and 12.3 give the first estimates of the
unity-gain frequency and the phase margin, which ``multa size ota`` prints
beside the figures of the full method. The Level 1 fit of the kit sweeps is
kept for that comparison only.

The full method works at every corner of the specification with the device
tables of section 5, read at the operating point of each device. For each
corner it computes the following figures.

#. The reference current, solved from the loop of the beta multiplier, where
   VGS of MN1 equals VGS of MN2 plus the drop on RS. RS is taken at its res
   corner, from the kit's rppd figures of the technology data. The current
   is the first crossing of the loop gain through one from low current, as
   the circuit starts there.
#. The copies of the reference into IBIAS, the tail, the sink M4 and the
   outputs, each at the drain voltage it sees.
#. gm1 of the pair at ISS/2, the gain of both stages, and the capacitance on
   N2 and on OUT with the 2 pF load. The loop of the unity-gain buffer is
   then solved numerically from the two poles, the zero of Rz in series
   with Cc, the right half-plane zero of the gate-drain transcapacitance,
   and the pole of the mirror node, which gives the unity-gain frequency and
   the phase margin.
#. The output range at 3.3 V, taken where the gain of the second stage has
   fallen 6 dB from its value at mid-rail, at the saturation limits of M3 and
   M4.
#. The supply current, the sum of every branch from VDD.
#. The rejection of VDD ripple at 10 kHz, the magnitude of one plus the loop
   gain there.
#. The systematic input offset, from the VSG of M3 that carries IOQ against
   the VSG of the load, divided by the gain of the first stage.

A row is met when its worst figure over the corners keeps a margin to its
limit. The margin is 10 % of the limit for gain, frequency, phase and
current, and 10 % of the headroom to the 3.3 V rail for out_low and
out_high, which asks at most 0.315 V and at least 2.985 V. A stretch row
keeps no margin. A unit test holds each margin with a case just past it.

The search starts from the counts of the first sign-off. A missed row raises
the count that serves it: the tail M0 for the unity-gain frequency and the
VDD rejection, Cc for the phase margin, and M3 for out_high and the gain. A
missed row that no raise serves, such as the supply current, lowers the
first of M4, M0, Cc and M3 that brings it nearer its bound. Once every row
holds, each count is lowered by one unit in turn while every row still
holds. The length of RS is then chosen in steps of 0.1 um so that the
reference current at tt lies nearest 10 uA. A specification that no count
can meet fails with the missed row and the best figure that any count
reached. The unit devices, the pair, the load, MB and Rz are not searched.

For signoff/afe.limits.toml the counts fall from those of the first sign-off,
which were set by schematic runs with room to spare. The table below lists
the change and the row that holds each count where it is. The binding rows
were found by sizing copies of the limits file with one row removed, outside
CI, where the count then fell further.

.. list-table::
   :header-rows: 1

   * - Device
     - First sign-off
     - Sized
     - Row that holds it
   * - M3
     - 36 units
     - 20 units
     - out_high, 2.9875 V predicted at ff_hot_high against 2.985 V
   * - M4
     - 40 units
     - 28 units
     - phase_margin, 61.0 degrees predicted at ff_hot_high against
       60.5 degrees, as gm3 sets the second pole
   * - M0
     - 10 units
     - 8 units
     - psrr_vdd, 60.07 dB predicted at ss_hot_low against 60 dB, a stretch
       row without margin
   * - Cc
     - 10 units
     - 10 units
     - phase_margin with psrr_vdd, Cc falls to 9 units without the psrr_vdd
       row
   * - RS
     - 1 by 20.8 um
     - 1 by 19.6 um
     - the reference current at tt nearest 10 uA

The smaller M3 and M4 lower the supply current at ff_hot_high and shrink
multa_ota. The tail at 8 units lowers ISS from 20 uA to 16 uA, so the slew
rates fall with it (section 4).

3. Results on the schematic
===========================

The table below gives the worst figure of each binding row over the seven
corners of the specification. It comes from the runs of ``make
schematic-report``, which are ``signoff sim signoff/afe.toml loop range supply
startup psrr --schematic`` and ``signoff sim signoff/afe.toml offset
--schematic --samples 30`` with all seven corners named. That target writes
the figures of each row at each corner into report/schematic.md. Every
binding row is met at every corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
   * - dc_gain
     - at least 66 dB
     - 84.74 dB
     - ff_hot_high
   * - ugf
     - at least 8 MHz
     - 9.44 MHz
     - ss_hot_low
   * - phase_margin
     - at least 55 deg
     - 61.9 deg
     - ff_hot_high
   * - out_low
     - at most 0.35 V at 3.3 V
     - 0.296 V
     - ff_hot_high
   * - out_high
     - at least 2.95 V at 3.3 V
     - 2.987 V
     - ff_hot_high
   * - offset_sigma
     - at most 2 mV
     - 1.20 mV, 30 samples
     - ss_cold
   * - supply_current
     - at most 300 uA
     - 204.5 uA
     - ff_hot_high
   * - startup_fast, startup_mid, startup_slow
     - at least 5 uA
     - 7.45 uA
     - ss_cold
   * - startup_held
     - at least 5 uA
     - 7.45 uA
     - ss_cold

The table below gives the loop figures at each corner from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - UGF (MHz)
     - Phase margin (deg)
     - Supply (uA)
   * - tt
     - 85.58
     - 12.14
     - 68.2
     - 141.9
   * - ss_hot_low
     - 85.32
     - 9.44
     - 70.1
     - 150.6
   * - ss_cold
     - 85.87
     - 10.26
     - 73.7
     - 106.6
   * - ff_cold_high
     - 85.39
     - 15.59
     - 65.6
     - 145.3
   * - ff_hot_high
     - 84.74
     - 14.33
     - 61.9
     - 204.5
   * - sf
     - 85.74
     - 12.02
     - 68.5
     - 141.8
   * - fs
     - 85.41
     - 12.28
     - 67.9
     - 141.9

report/sizing.md, made by ``make sizing-report``, sets the figure that the
sizing predicts for each row at each corner beside these runs. Every predicted
row lies within 15 % of the simulated one, or within 30 mV for the range
rows, except out_high at ss_cold, which the sizing puts 40 mV high and which
is listed in signoff/pending. The systematic offset that ``multa size ota``
prints lies within 0.02 mV of the nominal offset of ``signoff sim
signoff/afe.toml offset --schematic --samples 0`` at every corner, 0.498 mV
against 0.499 mV at tt and 0.766 mV against 0.753 mV at ff_hot_high.

The schematic of multa_ota is the netlist of its tiles, so it holds their
dummy units as well, all with every terminal on a supply. The offset figure
above comes from that netlist, whose mismatch samples fall on more devices
than those of the device list.

These are schematic figures. report/ota_extraction.md, made by ``make
ota-extraction``, sets the loop figures of multa_ota alone after extraction
beside those of its schematic, at tt and ss_hot_low with 10 uA fed into IBIAS
by the bench. It was made before the sizing of section 2 and describes the
earlier counts. The sign-off figures are those of the extracted multa_afe in
``signoff run signoff/afe.toml``, and report/extraction.md, made by ``make
extraction-report``, sets each binding row's extracted worst figure beside
its schematic worst figure.

4. Results after extraction
===========================

``signoff run signoff/afe.toml`` extracts multa_afe with Magic and runs every
row on the extracted netlist at the seven corners. Every binding row is met,
and the run ends SIGNOFF PASS with its five faults caught.
report/extraction.md, made by ``make extraction-report``, sets each binding
row's extracted worst figure beside its schematic worst figure. The
unity-gain frequency is 9.49 MHz at ss_hot_low and the phase margin
62.1 degrees at ff_hot_high, each a little above its schematic figure. The
offset sigma of 30 samples at tt is 1.42 mV.

The table below gives the worst figure of each stretch row from the same run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
   * - slew_rise
     - at least 5 V/us
     - 7.18 V/us
     - ss_cold
   * - slew_fall
     - at least 5 V/us
     - 6.58 V/us
     - ss_cold
   * - psrr_vdd
     - at least 60 dB
     - 60.03 dB
     - ss_hot_low
   * - psrr_vss
     - at least 60 dB
     - 78.07 dB
     - ff_hot_high
   * - thd
     - at most -70 dB
     - -101.15 dB
     - ss_cold
   * - area
     - at most 30000 um2
     - 14671 um2
     - the bounding box of multa_afe

The rejection of VDD ripple is the stretch row with the least margin, and the
sizing holds it with none, as a stretch row keeps no margin. VDD ripple
reaches OUT through M3, whose source is on VDD and whose gate Cc holds at OUT
above the dominant pole, so OUT follows VDD with the loop open and the
rejection at 10 kHz is the loop gain there. The sizing lowers the tail until
the predicted rejection at ss_hot_low would fall under 60 dB, so the row is
met by 0.03 dB after extraction. A larger margin would need more unity-gain
frequency, which costs phase margin at ff_hot_high, or a cascode in the
compensation path, which costs a device pair and headroom at the output.

The falling slew rate lies under the rising one at every corner, by 8 % at
ss_cold and 13 % at ff_hot_high in the slew rows of ``signoff run
signoff/afe.toml``. Both edges are set by the tail current into Cc, but OUT
couples through the gate-drain capacitance of the sink M4 into the IBIAS
line, which is also the gate of the tail source M0, so the tail current rises
with OUT and falls with it. On the earlier layout with M4 at 40 units, trace
runs of the slew bench outside CI at ss_cold, with the currents probed in
copies of the decks that ``signoff sim`` composed, found the tail at 14.0 uA
at rest, 15.5 uA on the rising edge and 13.4 uA on the falling edge. With
IBIAS held by a 1 nF capacitor the two edges there were 7.76 V/us and
8.16 V/us. Those runs were not repeated on the sized layout. A cascode on M4
or an RC filter on the gate of M0 would part the two gates, at the cost of
swing at the low end or of area. Neither is built, as the falling edge meets
its row.

The cmrr and noise benches have no row, so ``signoff run`` leaves them out.
``make bench-report`` runs them on the extracted multa_afe at the seven
corners and writes report/benches.md. The table below gives the figures at tt
and at the worst corner of that run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Worst
     - Corner
   * - cmrr_dc_db
     - 74.15 dB
     - 72.36 dB
     - ss_hot_low
   * - cmrr_10k_db
     - 74.15 dB
     - 72.36 dB
     - ss_hot_low
   * - vn_1k_nv
     - 121.7 nV/rtHz
     - 150.1 nV/rtHz
     - ss_hot_low
   * - vn_int_uv
     - 21.85 uV
     - 27.45 uV
     - ss_hot_low

At tt a white density of 121.7 nV/rtHz over the band would integrate to
121.7 uV, about six times the figure, so the density at 1 kHz lies well
above its level over most of the band, as flicker noise does.

The start-up bench integrates by Gear and puts 1 fF from every node to
ground. Under the trapezoidal rule the 10 ms ramp of the fault startup_opened
stopped at ss_cold with a time step too small at the OTA's tail node, which
floats while the reference stays off. With the sized counts it stopped again
under Gear at 5.9 ms, at OUT, so the fault was not caught until the 1 fF
was added.


5. Device tables
================
.. list-table::
   :header-rows: 1

   * - Column
     - Quantity
     - Unit
   * - vgs, vds, vsb
     - bias, VSG, VSD and VBS for a PMOS
     - V
   * - id
     - drain current, read by an ammeter in the drain
     - A
   * - gm, gds, gmb
     - the model's gm, gds and gmb
     - S
   * - cgg
     - the model's intrinsic cgg with both gate overlaps (cgsol, cgdol) and
       the gate-bulk overlap (lp_cgbov)
     - F
   * - cgd
     - the intrinsic cgd with the gate-drain overlap cgdol
     - F
   * - cdb
     - the intrinsic cdb with the drain junction cjd, of the junction area the
       subcircuit gives a unit of one finger
     - F

An AC run at 1 kHz at the three check points of the table further below, made
once by hand and not repeated by any test, found cgg and cgd equal to the
imaginary gate current to seven digits. cdb read 0.9 % to 1.4 % under the
imaginary drain current from a signal on the bulk there, and 3.1 % under it
in nmos_l2000 at VGS 1.1 V, VDS 1.5 V and VSB 0.8 V at tt. The sum of the
intrinsic cdb and cjd therefore misses a small part of the drain-bulk
capacitance, which grows with the gate drive.

The grid was chosen for the operating points of the blocks at their design
currents, which the survey at the end of this section places at every corner.
There the units work below the 1.0 V to 1.3 V of strong inversion. The input
pair works from 0.69 V to 1.05 V, the tail and sink from 0.47 V to 0.76 V, M3
from 0.54 V to 0.88 V, the load from 0.73 V to 1.05 V and the reference core
from 0.38 V to 0.72 V. Every unit has the VGS and VDS axes
of the first table below.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
     - Count
   * - VGS
     - 0 to 0.3 V in 0.1 V, to 0.8 V in 10 mV, to 1.6 V in 25 mV, to 2.0 V in
       0.1 V, to 3.6 V in 0.4 V
     - 94
   * - VDS
     - 0 to 0.2 V in 0.1 V, to 0.8 V in 25 mV, to 1.2 V in 50 mV, to 2.0 V in
       0.1 V, to 3.6 V in 0.4 V
     - 47

The VSB values and the size of each table at tt are given in the table below.
nmos_l1000 is also the unit of the reference core, whose MN2 has its source
some tens of mV above the bulk, and nmos_l2000 that of the input pair, whose
source sits 0.6 V to 1.05 V above the bulk. The PMOS units have their bulk on
their source in the blocks.

.. list-table::
   :header-rows: 1

   * - Unit
     - VSB values (V)
     - Rows
     - Size
   * - nmos_l1000
     - 0 to 0.1 in 25 mV, 0.15, 0.2, 0.3, 0.4, 0.7, 1.0, 1.5
     - 53,016
     - 5.5 MB
   * - nmos_l2000
     - 0, 0.2, 0.4 to 1.0 in 0.15 V, 1.2, 1.5
     - 39,762
     - 4.1 MB
   * - pmos_l1000, pmos_l2000
     - 0, 0.2, 0.4, 0.7, 1.0, 1.5
     - 26,508
     - 2.8 MB each

crates/multa/src/sizing/tables.rs reads a table. It refuses a missing or
misplaced header line, a number that does not parse, a column line other than
the one above and rows that do not form the full grid of their axes, and
names the file and line of each. ``DeviceTable::at`` interpolates by a cubic
through the four grid points around the bias on each axis, moved inward at
the ends of an axis. It returns the grid values at grid points and meets any
polynomial of degree three in each voltage, and it refuses a bias outside the
grid. ``DeviceTable::vgs_at`` finds the VGS of a drain current by bisection in
the highest grid step whose lower end carries no more than that current, so
leakage at the foot of a sweep gives no second answer. ``Tables::read`` parses
the tables on every CPU the process may use, and a debug build read the 28 of
them in 1.82 s on one CPU and 1.16 s on two.

``make tables-test``, which ``make test`` runs, runs tests/test_tables.sh. It
runs benches/tables/hv_op.sp, a separate deck that biases one unit directly
with the PMOS source on a 3.3 V rail, with ``.op`` at three operating points,
and the program table_check compares every figure with the interpolated one.
The check fails when a figure lies more than 1 % off, when a table is missing
and when a point lies off the grid, and the test confirms once that a missing
corner fails it. Each point lies near the unit's bias at its design current
and between grid points on every axis, where interpolation is least exact.
The table below gives the deviations from the run of ``make tables-test`` on
2026-12-26, in percent of the .op figure.

.. list-table::
   :header-rows: 1

   * - Point
     - Corner
     - Unit
     - VGS, VDS, VSB (V)
     - id
     - gm
     - gds
     - gmb
     - cgg
     - cgd
     - cdb
   * - input pair M1
     - tt
     - nmos_l2000
     - 0.8775, 1.65, 0.775
     - -0.013
     - -0.009
     - -0.012
     - -0.018
     - -0.001
     - -0.000
     - -0.005
   * - second stage M3
     - ss_hot_low
     - pmos_l1000
     - 0.675, 0.3125, 0
     - +0.000
     - +0.000
     - -0.079
     - +0.000
     - -0.000
     - -0.004
     - -0.000
   * - load M1E
     - ff_hot_high
     - pmos_l2000
     - 0.785, 0.925, 0
     - +0.000
     - -0.000
     - -0.001
     - -0.000
     - -0.000
     - -0.000
     - +0.000

``bash tests/test_tables.sh --survey``, which ``make test`` does not run,
compares 99 points at each of the seven corners, 693 in all, in the regions
of the table below. In the first five regions the survey asks the tables for
the VGS of each unit's current at the design currents scaled by 0.75, 1 and
1.45, the span of the reference current over the corners, at the listed VDS
and VSB. The last region holds the ranges of strong inversion from 1.0 V to
1.3 V at voltages between grid points. On 2026-12-26 every figure lay within
0.15 % of its .op figure, and the table gives the largest deviation of any
figure in each region.

.. list-table::
   :header-rows: 1

   * - Region
     - Unit
     - Current per unit (uA)
     - VDS (V)
     - VSB (V)
     - Largest deviation
   * - input pair M1, M2
     - nmos_l2000
     - 2.5
     - 1.45, 1.65
     - 0.625, 0.775, 1.05
     - 0.067 % (gmb, ss_cold)
   * - tail and sink M0, M4
     - nmos_l1000
     - 2.0
     - 0.3125 to 1.65
     - 0
     - 0.016 % (gds, ss_hot_low)
   * - second stage M3
     - pmos_l1000
     - 2.22
     - 0.3125 to 1.65
     - 0
     - 0.090 % (gds, ss_hot_low)
   * - load M1E, M2E
     - pmos_l2000
     - 5.0
     - 0.8625, 0.925
     - 0
     - 0.003 % (gds, ss_hot_low)
   * - reference core MN1, MN2
     - nmos_l1000
     - 1.0 at VSB 0, 0.25 above it
     - 0.5125, 0.6375
     - 0, 0.0375, 0.0625
     - 0.015 % (id, ff_cold_high)
   * - strong inversion, every unit
     - all four
     - set by VGS 1.0125, 1.1375 and 1.2875 V
     - 0.3125 to 1.65
     - 0, 0.775
     - 0.148 % (gds of pmos_l1000, ss_cold)

On 2026-12-26 ``make tables`` wrote the 28 tables from an empty build/tables
in 20.9 s, pinned to two CPUs by ``taskset -c 4,5`` while other branches
built on other CPUs. The test took 3.4 s and the survey 33.6 s.


6. Flow of sizes
================

Sizes flow one way, from the specification through the sizing to the blocks.
The function ``size`` of the sizing module reads a limits file and the device
tables of the seven corners, and returns the sizes of multa_ota and multa_bias
with the figure that it predicts for each row of the specification at each
corner. The library's list of cells builds multa_ota, multa_bias and
multa_afe from those sizes, so a changed specification gives a new netlist
and a new layout without a hand edit. No block file holds a unit count. The
table below lists what the sizing reads and where each input is found.

.. list-table::
   :header-rows: 1

   * - Input
     - Path
     - Found from
   * - Limits file
     - signoff/afe.limits.toml
     - the project root, or ``--limits FILE`` of ``multa build`` and
       ``multa size``
   * - Device tables
     - build/tables
     - the project root, written by ``make tables``, which ``make`` runs
       before it draws the blocks
   * - Kit sweeps of the Level 1 fit
     - benches/fit
     - the project root, written by benches/fit/run_fit.sh and checked
       against a fresh run by ``make fit-test``

A build of a block without the tables folder stops with an error that names
``make tables``, and so does ``multa size``. No production code reads a file
under tests/. The primitive cells take no sizes from the sizing. A size set
given by ``multa build CELL --sizes FILE`` replaces the fields that it names
and keeps the other sizes that the sizing returns, as the size sets of
``make size-sets`` do.

The table below lists the outputs that show the sizes and their predicted
figures.

.. list-table::
   :header-rows: 1

   * - Output
     - Made by
     - Contents
   * - report/sizing.txt
     - ``make views``, from ``multa size ota`` and ``multa size bias``
     - the unit counts, the Level 1 figures, and the predicted figure of
       each row at each corner
   * - build/report/predicted.csv
     - ``multa size ota --csv``
     - the predicted figures alone, one row and corner a line
   * - report/sizing.md
     - ``make sizing-report``
     - the predicted figures beside those of the schematic runs of ``make
       schematic-report`` at all seven corners

A predicted figure holds when it lies within 15 % of the simulated one, or
within 30 mV for out_low and out_high. The report marks each predicted row
met or missed at its worst corner, the corner where the error is largest
against the error allowed, and a corner that the sizing leaves out is a miss.
A row that misses must stand in signoff/pending as multa:sizing_report:ROW
with its reason, and a listed row that holds must leave the list, or the
target fails. ``make sizing-report-test`` checks these rules on small inputs
in tests/cases/sizing_report.

The test of a changed specification, ``make limits-cases``, uses three copies
of the limits file in tests/cases/limits, each with one row tightened. The
table below lists them.

.. list-table::
   :header-rows: 1

   * - Case
     - Row
     - Locked limit
     - Tightened limit
   * - ugf_10mhz
     - ugf
     - at least 8 MHz
     - at least 10 MHz
   * - out_high_3v00
     - out_high
     - at least 2.95 V
     - at least 3.00 V
   * - supply_250ua
     - supply_current
     - at most 300 uA
     - at most 250 uA

For each case the test checks that the copy differs from the locked limits in
that one row and is tighter there. In a copy of the project it builds the
three blocks with ``multa build CELL --limits FILE`` and requires the netlists
of multa_ota and multa_bias to differ from those built for the locked limits. It runs
``signoff run signoff/afe.toml --only drc,lvs`` and the own checks on the new
layout, and ``signoff sim CONFIG loop range supply --schematic`` at the seven
corners with a configuration that includes the tightened copy, where each
row must be met and the tightened row must be judged against its new limit.
A case that fails is a miss only while it stands in signoff/pending as
multa:limits_case:NAME.

Each case gives new unit counts, and each passed in the run of ``make
limits-cases`` of 2026-12-26 that README section 4 times. The table below
gives the counts that ``multa size ota --limits FILE`` returns for each case
and the worst schematic figure of the tightened row in that run. The case
supply_250ua needed the lowering step of section 2, as the counts of the
first sign-off draw more than 225 uA at ff_hot_high and no raise lowers the
supply current.

.. list-table::
   :header-rows: 1

   * - Case
     - M3
     - M4
     - M0
     - Cc
     - Tightened row, worst schematic figure
   * - locked limits
     - 20
     - 28
     - 8
     - 10
     - 
   * - ugf_10mhz
     - 22
     - 32
     - 10
     - 10
     - 10.93 MHz at ss_hot_low
   * - out_high_3v00
     - 42, two rows
     - 29
     - 10
     - 11
     - 3.030 V at ff_hot_high
   * - supply_250ua
     - 18
     - 26
     - 10
     - 11
     - 203.9 uA at ff_hot_high
