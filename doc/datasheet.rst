=========================
MULTA multa_afe datasheet
=========================

1. Description
==============

multa_afe is an amplifier with its own bias reference, built from the 3.3 V
devices of IHP SG13G2. It holds two blocks side by side, multa_bias on the
left and multa_ota on the right.

multa_ota is the two-stage Miller OTA of section 12.2 of "Internal
Architectures of Operational Amplifiers" in its NMOS-input form. An NMOS
input pair with a PMOS mirror load drives a PMOS common-source second stage
with an NMOS current sink. The Miller capacitor Cc, made of cap_cmim units,
lies in series with the nulling resistor Rz, an rppd resistor, from the
first-stage output to OUT. The OTA is compensated for a unity-gain buffer
with 2 pF on OUT.

multa_bias is a beta-multiplier reference on rppd with a start-up circuit and
a mirror tree. Its core is an NMOS pair of ratio 1 to 4 with the source
resistor RS on the wide side and a PMOS mirror, and the start-up circuit
pulls the PMOS gate line down until the core carries current. The tree feeds
IBIAS of the OTA and the four bias outputs of section 2. IBP1 and IBP2 source
copies of the reference current, which is sized to 10 uA at tt. IBN1 and IBN2
each sink a copy of it while their pins sit near the voltage of the NMOS diode
of the tree, and more at VDD/2, through the output conductance of their 1 um
devices.

Every transistor is an sg13_hv_nmos or sg13_hv_pmos. The devices and
their sizes are given in "MULTA OTA and reference sizing for SG13G2",
section 1, and the floorplan of the two blocks in "MULTA library",
section 11.

2. Pins
=======

The table below lists the ports of multa_afe in the order of its SPICE
subcircuit, with the termination that the benches of the specification give
each. The LEF abstract declares every pin INOUT, and the directions below are
those of the circuit.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
     - Termination in the benches
   * - INP
     - input
     - non-inverting input of the OTA
     - VDD/2, with the signal of the bench where one is applied
   * - INN
     - input
     - inverting input of the OTA
     - OUT in the buffer benches, the servo of the range and cmrr benches,
       the feedback resistors of the slew and thd benches
   * - OUT
     - output
     - output of the OTA
     - 2 pF to VSS in the loop, noise, psrr, slew and thd benches, none in
       the others
   * - IBP1, IBP2
     - output
     - bias currents sourced from VDD by PMOS copies of the reference
     - VDD/2
   * - IBN1, IBN2
     - output
     - bias currents sunk to VSS by the NMOS mirror of the reference
     - VDD/2
   * - VDD
     - supply
     - positive supply of both blocks
     - the supply of the corner
   * - VSS
     - ground
     - ground, with the substrate and every p-tap ring
     - 0 V

IBIAS, which joins the reference to the OTA, is an inner net. PGATE and NGATE,
the gate lines of the reference, are labelled in the layout without a pin so
that the start-up bench can hold them by name, and they are no ports either.
The benches hold both inputs near VDD/2 and the bias outputs at VDD/2, so the
input common-mode range and the compliance of the bias outputs are not
characterised.

3. Operating conditions
=======================

multa_afe is specified for a supply of 3.0 V to 3.6 V and a temperature of
-40 C to 125 C, with 2 pF on OUT. The slew bench adds two 100 kohm resistors
around the OTA and the thd bench 100 kohm and 200 kohm, and no bench loads OUT
with a resistor to a rail. Every binding row but the offset row must hold on
the extracted multa_afe at each of the seven corners of the table below. The
offset row is the sigma of 30 fixed-seed mismatch samples at tt, and the
output range rows out_low and out_high are judged at 3.3 V at every corner.

The table below gives the corners. res and cap name the corners of the kit's
resistor and capacitor models, which are typical where none is named.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - res
     - cap
   * - tt
     - tt
     - 3.3
     - 27
     - typical
     - typical
   * - ss_hot_low
     - ss
     - 3.0
     - 125
     - wcs
     - wcs
   * - ss_cold
     - ss
     - 3.3
     - -40
     - wcs
     - wcs
   * - ff_cold_high
     - ff
     - 3.6
     - -40
     - bcs
     - bcs
   * - ff_hot_high
     - ff
     - 3.6
     - 125
     - bcs
     - bcs
   * - sf
     - sf
     - 3.3
     - 27
     - typical
     - typical
   * - fs
     - fs
     - 3.3
     - 27
     - typical
     - typical

4. Specification
================

Every figure of this section comes from the extracted multa_afe in ``signoff
run signoff/afe.toml``, which extracts multa_afe with Magic and runs each row
at its corners. ``make datasheet-spec`` generates the two tables below with
scripts/datasheet_tables.py from the values.csv of that run, in
build/signoff/afe/spec, into doc/datasheet_spec.rst, which this document
includes. ``make datasheet-spec-test``, which ``make test`` runs after the
sign-off, generates them again from the run that ``make test`` has just made
and fails when they differ from the committed file. The script refuses a
missing or unreadable values.csv, a row or corner without a figure, a figure
in another unit and a figure that is not from the extracted netlist. The tt
column is the typical figure, and the worst figure is the one nearest the
limit over the corners of the row, with the corner where it occurs.

.. include:: datasheet_spec.rst

5. Figures without a row
========================

No row reads the cmrr and noise benches, so ``signoff run`` leaves them out.
``make bench-report`` runs them on the extracted multa_afe at the seven
corners, and the report "Figures of multa_afe without a row", section 1, gives
every corner. The table below gives the figure at tt and the worst figure of
that run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Description
     - tt
     - Worst
     - Corner
   * - cmrr_dc_db
     - common-mode rejection at 1 Hz, open loop
     - 74.15 dB
     - 72.36 dB
     - ss_hot_low
   * - cmrr_10k_db
     - common-mode rejection at 10 kHz, open loop
     - 74.15 dB
     - 72.36 dB
     - ss_hot_low
   * - vn_1k_nv
     - input noise density of the buffer at 1 kHz
     - 121.7 nV/rtHz
     - 150.1 nV/rtHz
     - ss_hot_low
   * - vn_int_uv
     - input noise of the buffer integrated from 10 Hz to 1 MHz
     - 21.85 uV
     - 27.45 uV
     - ss_hot_low

The offset row gives the spread of the offset over mismatch samples. The
nominal offset, without mismatch, comes from ``signoff sim signoff/afe.toml
offset --samples 0`` on the extracted multa_afe at the seven corners, which
``make datasheet`` runs. It is systematic, set by how closely the second
stage M3, at the gate voltage that the mirror load gives it, carries the
current of its sink M4. OUT lies above INP in the unity-gain buffer at every
corner. The table below gives the offset at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal offset (mV)
   * - tt
     - 0.500
   * - ss_hot_low
     - 0.646
   * - ss_cold
     - 0.375
   * - ff_cold_high
     - 0.442
   * - ff_hot_high
     - 0.754
   * - sf
     - 0.495
   * - fs
     - 0.505

6. Typical curves
=================

The curves below are those of the extracted multa_afe at tt. ``make
datasheet`` runs ``signoff extract signoff/afe.toml multa_afe`` for the LVS
match and then ``signoff sim signoff/datasheet.toml loop_curve range_curve
startup_curve --corner tt``. signoff/datasheet.toml adds three benches to
signoff/afe.toml, which no row reads. Each is a copy of the loop, range or
start-up bench of the specification with the same circuit, and writes its
curve with wrdata into its run folder under build/signoff/datasheet/spec.
scripts/datasheet_curves.py draws the pictures into doc/datasheet with
Debian's python3 and its python3-matplotlib, and refuses a curve file that is
missing, cut short or holds a number that does not parse, and a picture over
100 kB.

6.1 Loop gain
-------------

The picture below gives the loop gain and its phase for the unity-gain buffer
with 2 pF on OUT, measured by the Tian probe of the loop bench from 10 Hz to
1 GHz. The DC gain, the unity-gain frequency and the phase margin at tt are
those of section 4.

.. image:: datasheet/loop.png
   :alt: loop gain and phase of the unity-gain buffer against frequency at tt

6.2 Output range
----------------

The picture below gives the open-loop gain at 1 Hz against the level of OUT at
3.3 V, at 65 levels from 0.05 V to 3.25 V. The servo of the range bench holds
OUT at each level at DC, and each gain comes from an AC run on its own
operating point. The dashed lines are the limits of out_low and out_high. The
rows take each edge of the range where the gain has fallen 6 dB from its
value at mid-rail.

.. image:: datasheet/range.png
   :alt: open-loop gain against output level at tt

6.3 Start-up
------------

The picture below gives VDD and the reference current, read in IBP1, for
supply ramps of 1 us and 100 us, each run to 20 us after the ramp ends, with
the terminations of the start-up bench. The dashed line is the 5 uA of the
start-up rows. On the 100 us ramp the reference starts well before the supply
reaches 3.0 V and then follows it. On the 1 us ramp it overshoots at the end
of the ramp and settles within a microsecond.

.. image:: datasheet/startup.png
   :alt: supply and reference current against time for two supply ramps at tt

7. Layout
=========

The picture below shows the layout of multa_afe, 211.035 um wide and 69.52 um
high, with the kit's layer colours. multa_bias stands on the left, and
multa_ota on the right with the units of Cc at its right edge. ``make
datasheet`` renders it from build/gds/multa_afe.gds with ``klayout -zz -r
scripts/render.py`` and the kit's sg13g2.lyp, 1000 pixels wide.

.. image:: datasheet/layout.png
   :alt: layout of multa_afe

8. Extraction and studies
=========================

8.1 Extraction
--------------

Magic is the sign-off extraction. signoff extracts multa_afe flat with Magic,
with the wiring as capacitances and no wire resistance, and every figure of
sections 4 to 6 comes from that netlist. klayout-pex 0.6.12 is the second
extraction. It runs with its 2.5D engine on flat copies of multa_ota and
multa_afe, signoff accepts its netlists through signoff/afe_kpex.toml, and
``make test`` runs every binding row on them with ``signoff run
signoff/afe_kpex.toml --only pex,spec``.

The report "Second extraction of multa_afe by klayout-pex", made by ``make
kpex-report`` on the layout of commit 93f902b, compares the two, and the
report "Extracted runs of multa_afe", section 2, sets the worst figure of
every binding row on both netlists side by side. klayout-pex
finds 0.56 to 0.94 of Magic's wiring capacitance on the nets N1, N2, CZ and
OUT and 0.61 of its total in multa_afe (section 3), so Magic's netlist carries
the larger load. On the klayout-pex netlists the loop bench gives the same DC
gain, a unity-gain frequency 0.069 MHz higher and a phase margin 1.42 degrees
higher at tt (section 5). A Metal3 track drawn alone over substrate extracts
to 6.649 fF in both tools, as computed by hand from the kit's capacitance
figures (section 4).

8.2 Crossings
-------------

``make crossings`` ran the loop, range, supply and start-up benches on the
extracted multa_afe at twelve crossings. They pair the processes with
supplies and temperatures that no corner of section 3 pairs, and ss and ff
with the passives at the opposite corner. The report "Crossings of
multa_afe", made on the layout of commit 36cb3d3, finds every row met at
every crossing. The table below gives the worst figure of each row over the
crossings, from its section 2.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Crossing
   * - dc_gain
     - at least 66 dB
     - 84.54 dB
     - ff_hot_low
   * - ugf
     - at least 8 MHz
     - 9.790 MHz
     - ss_cold_low
   * - phase_margin
     - at least 55 deg
     - 61.42 deg
     - ff_hot_low
   * - out_low
     - at most 0.35 V at 3.3 V
     - 0.3001 V
     - ss_bcs_hot
   * - out_high
     - at least 2.95 V at 3.3 V
     - 2.983 V
     - ss_bcs_hot
   * - supply_current
     - at most 300 uA
     - 193.4 uA
     - ss_bcs_hot
   * - startup_fast, startup_mid, startup_slow, startup_held
     - at least 5 uA
     - 7.149 uA
     - ss_cold_low

8.3 Monte Carlo
---------------

``make mc300`` ran the offset bench on the extracted multa_afe with 300
mismatch samples drawn with ``--seed 22`` at tt, ss_hot_low and ff_cold_high.
The figures below are those of the report "Offset of multa_afe over 300
mismatch samples", section 1, made on the layout of commit 688396c. The table
below gives the mean, the sigma with its 95 % chi-square interval and the
sample of largest offset at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (mV)
     - Sigma (mV)
     - 95 % interval (mV)
     - Largest offset (mV)
   * - tt
     - 0.499
     - 1.203
     - 1.114 to 1.308
     - 3.921
   * - ss_hot_low
     - 0.647
     - 1.203
     - 1.114 to 1.308
     - 4.144
   * - ff_cold_high
     - 0.441
     - 1.207
     - 1.118 to 1.312
     - 3.821

At every corner the sigma meets the 2 mV of the offset row with the whole
interval. The same seeds are drawn at each corner, so the three corners are
not independent draws. A first run of the study, before the offset bench put
1 Tohm from every node to ground, found one sample at ss_hot_low that settled
on a false operating point at -1499 mV. The bench now voids a point that
draws over 10 mA from the supply.

9. Sources
==========

The table below lists how each part of this document is made.

.. list-table::
   :header-rows: 1

   * - Section
     - Made by
     - From
   * - 4
     - ``make datasheet-spec``, scripts/datasheet_tables.py, checked by
       ``make datasheet-spec-test`` in ``make test``
     - build/signoff/afe/spec/values.csv of ``signoff run
       signoff/afe.toml``
   * - 5
     - ``make bench-report`` for cmrr and noise, ``make datasheet`` for the
       nominal offset
     - ``signoff sim signoff/afe.toml cmrr noise`` and ``signoff sim
       signoff/afe.toml offset --samples 0`` at the seven corners
   * - 6
     - ``make datasheet``, scripts/datasheet_curves.py
     - the benches loop_curve, range_curve and startup_curve of
       signoff/datasheet.toml at tt
   * - 7
     - ``make datasheet``, scripts/render.py
     - build/gds/multa_afe.gds
   * - 8
     - ``make kpex-report``, ``make crossings``, ``make mc300``
     - the reports named in each subsection

``make datasheet`` writes the four pictures into doc/datasheet, where they
are committed, and the nominal offsets into build/doc/offset.txt. It is not
part of ``make test``, and CI installs no matplotlib.
