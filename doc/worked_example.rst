====================================
MULTA worked example of section 12.2
====================================

1. Scope
========

This study simulates the CMOS OTA of Figure 12.2 of "Internal Architectures of
Operational Amplifiers", section 12.2, with the two Level 2 model cards that
the notes give, and sets each figure that the notes quote for the example
beside the Level 1 hand value of the project's sizing code and the simulated
value. The study is compared only. It is no pass mark, and a large difference
does not fail it.

2. Circuit
==========

The circuit is that of Figure 12.2. M1 and M2 form the NMOS input pair with
the tail source M0, M1e and M2e the PMOS mirror load, M3 the PMOS
common-source stage and M4 its NMOS current sink. M0 and M4 are biased by Vb.
M1 and M2 share a floating p-well tied to their sources, as the notes
describe, so they have no body effect. M0 and M4 have their bulk at VSS and
the PMOS devices at VDD. The gate of M1 is the non-inverting input.

The copy of the notes has lost Figure 12.2 with the widths written beside
each device, and its text gives none. The widths are therefore those that
``multa size notes-example`` works out from the notes' Level 1 parameters and
quiescent allocation, rounded to whole multiples of L as the notes prescribe.
Whether they equal the widths of the lost figure cannot be checked. The table
below lists the devices as simulated.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - L (um)
   * - M0
     - NMOS, SELn
     - 24
     - 6
   * - M1, M2
     - NMOS, SELn
     - 12
     - 6
   * - M1e, M2e
     - PMOS, SELp
     - 48
     - 6
   * - M3
     - PMOS, SELp
     - 168
     - 6
   * - M4
     - NMOS, SELn
     - 42
     - 6

The bias and load follow the notes' electrical data, given in the table below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - VDD, VSS
     - +5 V, -5 V
   * - Vb
     - -2.5 V
   * - CM, from the gate of M3 to OUT
     - 1.05 pF
   * - CL
     - 0
   * - Temperature
     - 27 C, ngspice's default

Drain and source areas are left at zero, because the notes give none, so the
junction terms of the cards add no capacitance.

3. Model cards
==============

The two cards SELn and SELp are taken out of the notes by
``sed -n '/^\.model SEL/,/TPG=0)/p'``, which
tests/fixtures/notes_models/extract.sh runs, into
tests/fixtures/notes_models/sel_level2.lib. They are not retyped. The file is
remade when the notes change, by running ``bash
tests/fixtures/notes_models/extract.sh PATH_TO_NOTES >
tests/fixtures/notes_models/sel_level2.lib``. The notes are not in the
repository, and neither the tests nor CI read them.

ngspice-45 gives four warnings on the cards, the same in all three decks. It
ignores N and TT in SELn and in SELp as unrecognized parameters. N is the
emission coefficient and TT the transit time of the bulk junction diodes.
Those diodes stay at zero or reverse bias in this circuit, so the loss of the
two parameters is expected to have no material effect. No other parameter
draws a warning.

Three properties of the cards in ngspice's Level 2 matter for the comparison.

1. LAMBDA is 0, so the model works out channel shortening from the depletion
   width set by NSUB, with the velocity-saturation form set by VMAX, in place
   of a fixed lambda.
2. UCRIT and UEXP degrade the mobility as the gate overdrive rises.
3. RSH with ngspice's default of one square per terminal puts 53.5 ohm
   (SELn) and 72.5 ohm (SELp) in series with each drain and source.

4. Figures and their definitions
================================

Three decks under studies/worked_example/ give the figures, each printed as a
line ``name = number``. The table below gives the circuit and the definition
of each. The definitions follow the text of section 12.2 where it gives one.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Figure
     - Deck and circuit
     - Definition
   * - ISS, IOQ, VDS of each device
     - quiescent.sp, unity-gain follower with the input at 0 V
     - Drain currents of M0 and M4 and the drain-source voltage of each
       device at the operating point. PMOS values are magnitudes, as the
       notes quote them.
   * - SR theoretical
     - quiescent.sp
     - ISS / CM of equation 12.2 with the simulated ISS.
   * - VOS
     - quiescent.sp
     - OUT less the input of the follower at 0 V input.
   * - Avol
     - open_loop.sp, open loop with OUT balanced at 0 V by a DC level on the
       inverting input
     - Differential gain at 1 Hz, unloaded.
   * - pD
     - open_loop.sp
     - Frequency at which the open-loop gain is 3 dB below Avol.
   * - fT
     - open_loop.sp
     - Frequency at which the open-loop gain is 1.
   * - Phase margin
     - open_loop.sp
     - 180 degrees plus the phase of the open-loop gain at fT, the margin
       for Gv = 1 V/V.
   * - p2
     - open_loop.sp
     - Frequency at which the open-loop phase crosses -135 degrees, which is
       where the two-pole model of equation 12.3 puts its second pole.
   * - CMRR
     - open_loop.sp
     - Avol over the common-mode gain at 1 Hz, in dB.
   * - ro
     - open_loop.sp
     - Magnitude of the voltage at OUT for 1 A of AC current into OUT at
       1 Hz, with both inputs at AC ground.
   * - Common-mode range
     - large_signal.sp, follower with its input swept from -3 V to 4.5 V
     - Input levels at which M0 (low end) or M1 or M2 (high end) reaches the
       edge of saturation, VDS = VDSAT. The notes trace the narrow range to
       the low compliance of the tail source and the mirror.
   * - Output swing
     - large_signal.sp, open loop, unloaded, inverting input swept
     - OUT levels at which M3 (high end) or M4 (low end) reaches VDS = VDSAT.
   * - SR simulated
     - large_signal.sp, follower with a step from -1 V to 3 V and 1 ns edges
     - The lesser of the peak rising and peak falling slopes of OUT, read
       from 1 ns after each input edge.
   * - BWP
     - large_signal.sp
     - SR / (2 pi VOM), with the simulated SR and the lesser magnitude of the
       two ends of the output swing. The notes' figures obey this
       relation.

5. Results
==========

The table below is the output of one run of studies/worked_example/run.sh with
ngspice-45. The notes' column holds the figures that section 12.2 quotes from
its own simulation of the example, kept with their places in
studies/worked_example/notes_values.txt. The Level 1 column is read from
``multa size notes-example --values``. For VDS of M2, M2e, M3 and M4 that
command gives only the allocated value that it sized for, and that value is
shown. Its p2 is the notes' 22 MHz, which the hand code takes as given, and
its phase margin is equation 12.3 with that p2. The column is blank where the
hand code gives no figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Notes
     - Level 1
     - Simulated
   * - ISS
     - uA
     - 230
     - 230
     - 228.3
   * - IOQ
     - uA
     - 419
     - 411.7
     - 404.8
   * - VDS(M0)
     - V
     - 2.52
     - 2.52
     - 2.53
   * - VDS(M1)
     - V
     - 4.96
     - 4.955
     - 4.949
   * - VDS(M2)
     - V
     - 4.96
     - 5
     - 4.963
   * - VDS(M1e)
     - V
     - 2.52
     - 2.525
     - 2.522
   * - VDS(M2e)
     - V
     -
     - 2.5
     - 2.507
   * - VDS(M3)
     - V
     -
     - 5
     - 5
   * - VDS(M4)
     - V
     -
     - 5
     - 5
   * - Avol
     - V/V
     - 3026
     - 2664
     - 2817
   * - ro
     - kohm
     - 106
     - 105.7
     - 141.2
   * - pD
     - kHz
     - 6.26
     - 7.1
     - 5.584
   * - fT
     - MHz
     - 19.35
     - 18.92
     - 15.06
   * - SR theoretical
     - V/us
     - 219
     - 219
     - 217.5
   * - SR simulated
     - V/us
     - 200
     -
     - 183.3
   * - p2
     - MHz
     - 22
     - 22
     - 20.52
   * - Phase margin
     - deg
     - 77.7
     - 49.33
     - 56.04
   * - Common-mode range, low end
     - V
     - -1.1
     -
     - -1.246
   * - Common-mode range, high end
     - V
     - 1.1
     -
     - 3.605
   * - Output swing, low end
     - V
     - -4.25
     -
     - -3.686
   * - Output swing, high end
     - V
     - 4.25
     -
     - 3.956
   * - CMRR
     - dB
     - 83.5
     -
     - 78.81
   * - VOS
     - uV
     - 668.6
     -
     - -324
   * - BWP
     - MHz
     - 7.5
     -
     - 7.914

The decks also print, for reading only, the small-signal terms at the
quiescent point, the poles of the open-loop gain and the phase margin that
equation 12.3 gives from the simulated fT, pD and p2. The table below lists
those used in section 6.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Simulated
     - Level 1 hand value
   * - gm of M1
     - 114.9 uS
     - 124.8 uS
   * - gm of M3
     - 490.4 uS
     - 549.5 uS
   * - gds of M3 and M4
     - 4.164 uS and 3.194 uS
     -
   * - Poles of the open-loop gain
     - 5.584 kHz, 38.67 MHz, 81.87 MHz, then above 260 MHz
     -
   * - Phase margin by equation 12.3
     - 53.7 deg
     -
   * - Rising and falling peak slopes in the step
     - 183.3 V/us and 192.3 V/us
     -

6. Departures from the notes
============================

6.1 Quiescent point
-------------------

ISS and the quoted VDS values agree with the notes within 2 uA and 0.02 V.
IOQ is 14 uA below the notes' 419 uA. With W/L of 7 for M4 and 4 for M0,
IOQ / ISS comes out at 1.77 in the simulation and at 1.82 in the notes, so the
notes' simulation had either other widths or a stronger rise of drain current
with VDS than ngspice's Level 2 gives with these cards. The text does not say which
simulator ran the cards, so the cause cannot be told further.

6.2 Gain and output resistance
------------------------------

The simulated ro is 34% above both the notes and the hand value. The Level 1
hand value of 105.7 kohm stands for 9.46 uS at OUT, while the Level 2 cards
give gds of M3 and M4 of 7.36 uS together, or 0.0103 1/V and 0.0079 1/V of
gds / ID against the Level 1 lambda of 0.0142 1/V and 0.009456 1/V. This is
the channel shortening that ngspice works out from NSUB and VMAX when LAMBDA
is zero. The source resistances of 72.5 ohm and 53.5 ohm degenerate M3 and M4
and account for most of the further step from 1 / 7.36 uS, or 135.9 kohm, to
141.2 kohm.

Mobility degradation works the other way. With UEXP of 0.22 and 0.33, drain
current grows more slowly than the square of the overdrive, so gm at a given
current falls short of the Level 1 value 2 ID / (VGS - VT). gm of M1 is 8% and
gm of M3 11% below the hand values. The higher ro and the lower gm leave Avol
6% above the hand value and 7% below the notes. The notes' ro lies on the
Level 1 value, and their Avol above both, which again points to a simulator
or a set of widths other than those of this study.

6.3 Frequency response
----------------------

fT is 22% below the notes. gm of M1 over 2 pi CM gives 17.4 MHz. The overlap
capacitance of M3 from gate to drain adds to CM, and the poles at 38.67 MHz,
from the mirror, and at 81.87 MHz, from OUT, lower the gain near fT. pD
follows Avol and fT. The notes' pD of 6.26 kHz differs from their fT / Avol,
which is 6.39 kHz, so they too appear to have read pD from the response.

p2 is 7% below the notes' approximate 22 MHz. No single pole lies there. The
45 degrees of extra phase lag that the -135 degree point marks comes from the
mirror pole, the output pole and the right-half-plane zero near gm3 / (2 pi
CM), about 74 MHz, taken together.

The phase margin of 56.04 degrees agrees within 2.3 degrees with equation
12.3 on the simulated figures. The notes' 77.7 degrees does not follow from
equation 12.3 with their fT, pD and p2, which gives 48.7 degrees. The notes
do not say how the 77.7 degrees was found, so this figure is one that the
notes define differently, and the difference is not a model effect.

6.4 Slew rate and power bandwidth
---------------------------------

SR theoretical agrees with the notes within 1%. The simulated SR is 16% below
it. The notes trace their shortfall to parasitic capacitance at the gate of
M3. In this study a second cause adds to it. The pair runs at about 1.8 V of
overdrive, so it is steered fully only for a differential input of more than
about 2.6 V. The 4 V step, held inside the follower's input range, therefore
spends its last part in linear settling. The notes do not give their step. BWP
follows from SR and the output swing by the same relation as in the notes, so
it departs only through those two.

6.5 Input and output range
--------------------------

The low end of the common-mode range is 0.15 V below the notes and is set by
M0 reaching saturation, which is the compliance limit that the notes name.
The high end, where M1 leaves saturation against the mirror, is 3.605 V, and a
Level 1 estimate of VDD - \|VGS(M2e)\| + VTn gives 3.18 V. Neither is near the
notes' +1.1 V, so the notes' symmetric range must rest on another criterion,
which the text does not give.

The output swing here ends where M3 or M4 reaches VDSAT, a strict criterion.
The notes do not say how VOM was found, and their remark on a rail-to-rail
swing suggests a criterion nearer to where the output clips, which would give
a wider swing. The difference cannot be resolved from the text.

6.6 CMRR and offset
-------------------

CMRR is 4.7 dB below the notes. The common-mode gain is set by the output
conductance of M0 and by the match of the mirror, both governed by the channel
shortening of section 6.2, and no hand value exists. The offset is a
systematic one, set by how closely the current of M3 at the mirror's VDS
matches IOQ. Its sign here is that of OUT less the input of the follower. The
notes give no sign convention, and their different IOQ already implies a
different balance, so neither the size nor the sign is expected to match.

7. What was run
===============

``bash studies/worked_example/run.sh`` runs ``multa size notes-example
--values``, writes the device sizes into a .param include through widths.sh,
and runs quiescent.sp, open_loop.sp and large_signal.sp in ngspice in batch
mode, one thread each, in one run folder, build/worked_example/. It prints
the table of section 5 and the ngspice warnings, and takes about 3 s. A figure
that no deck prints appears as missing and makes run.sh exit non-zero.

tests/test_worked_example.sh checks that the committed file holds the cards
SELn and SELp whole, each closed by its line holding ``TPG=0)``, and that a
copy with either card cut short fails that check. It checks that extract.sh
fails without the path to the notes. It runs run.sh, and checks that a copy
whose deck no longer prints BWP fails with BWP missing.

The study covers the one case above. It does not run corners, other
temperatures or supplies, the notes' case of CL = 10 pF with Gv of 10 V/V or
more, the series resistor RM = 1 / gm3, the version with opposite device
polarities, noise, or the Level 1 parameters as an ngspice model. The notes'
simulator was not run.
