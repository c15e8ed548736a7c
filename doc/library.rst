=====================
MULTA library
=====================

1. Views
========

Each cell of the library is made from one description. The build writes the
four views below under build/, and writes all of them or none. A build that
stops with an error first removes any older view of the same cell, so a stale
view is never taken for a current one. An older view that cannot be removed
stops the build with an error that names the file. ``multa build`` takes only
the names that ``multa list`` prints and refuses any other name before a file
is touched. ``multa build all`` tries each cell even after another has failed,
names each failure and exits with status 1, so each listed cell is left with
current views or none.

.. list-table::
   :header-rows: 1

   * - View
     - Path
     - Use
   * - GDS
     - build/gds/CELL.gds
     - layout, with each leaf and each tile of a block as a cell of its own
   * - SPICE
     - build/spice/CELL.spice
     - schematic for ngspice and signoff, kit devices as X calls
   * - CDL
     - build/cdl/CELL.cdl
     - schematic for the kit's KLayout LVS deck, devices as M lines
   * - LEF
     - build/lef/CELL.lef
     - abstract with one PIN per port and OBS over every other metal

multa_ota and multa_bias are laid out by the tiler and router of section 11,
which make each block's netlist and its layout from one list of tiles.
multa_afe is a floor of the two blocks side by side, described in the same
section. The devices and sizes of the blocks are given in the MULTA sizing
document.
The blocks are drawn with the sizes that the sizing returns for
signoff/afe.limits.toml with the device tables of build/tables, and
``multa build CELL --limits FILE`` sizes them for another limits file. A
missing tables folder stops the build of a block with an error that names
``make tables``. The primitive cells take no sizes from the sizing.

``multa build CELL --sizes FILE`` draws multa_ota, multa_bias and multa_afe
with the sizes of a size set in place of some of those that the sizing
returns. A size set is a TOML file with a table [ota] of the fields of
OtaSizes and a table [bias] of those of BiasSizes, with W and L in um. A
field left out keeps the size that the sizing returns, and
tests/cases/size_sets/one_row.toml writes every field out. The fields load_rows and bias_rows of [ota] and core_rows,
mirror_rows and sink_rows of [bias] set the rows of each current mirror, one
or two. M3 takes two rows at an even count above 40 units. A field of another
name, a text that is no TOML, a length that is no whole number of nm and a
size outside the kit's limits stop the build with an error that names the
file and the field.

multa_ota and multa_afe have a fifth view, an xschem symbol, which ``multa
symbol CELL`` writes to build/symbols/CELL.sym and ``make`` writes for both.
The symbol is drawn from the block's port list, the same list that writes the
.subckt line of its SPICE view, and needs neither the device tables nor a
leaf. Each pin box carries sim_pinnumber, its place in the .subckt line, and
the boxes are written in that order. The symbol is of type subcircuit with
the format ``@name @pinlist @symname``, so xschem writes an X line whose nets
follow the .subckt line. It sets default_schematic=ignore, so xschem writes
no .subckt of its own for the cell, and a deck that places the symbol
includes netlist/CELL.spice, and for multa_afe netlist/multa_ota.spice and
netlist/multa_bias.spice as well. ``multa symbol`` refuses every other name,
a primitive or multa_bias among them, with exit status 1 before a file is
touched.

The pins lie on the sides given below, each side in the order of the .subckt
line from the top or from the left. They stand 20 units apart, twice xschem's
snap, at the ends of stubs of 20 units from a body 200 units wide, and each
side's group is centred on the body.

.. list-table::
   :header-rows: 1

   * - Side
     - multa_ota
     - multa_afe
   * - Left, inputs
     - INP, INN, IBIAS
     - INP, INN
   * - Right, outputs
     - OUT
     - OUT, IBP1, IBP2, IBN1, IBN2
   * - Top
     - VDD
     - VDD
   * - Bottom
     - VSS
     - VSS

tests/test_symbol.sh, which ``make symbol-test`` runs in ``make test``,
places each symbol in an xschem testbench as a unity-gain buffer, with OUT
wired to INN, a 2 pF load, a 3.3 V supply and INP at mid-rail. The bias
outputs of multa_afe sit at mid-rail as in the offset bench, each on a source
of its own, and 10 uA flows into IBIAS of multa_ota as in the ota_loop bench.
xschem netlists the testbench in batch mode with the settings of
tests/cases/symbol/xschemrc and a HOME of its own, and ngspice runs the
netlist in one thread with the kit's models at tt and 27 C against the views
in build/spice. The X line must name the nets in the order of the .subckt
line, OUT must lie within 10 mV of mid-rail, and the supply current within
the bounds below, which lie 30% either side of the figures that ``bash
tests/test_symbol.sh`` printed.

.. list-table::
   :header-rows: 1

   * - Cell
     - OUT less mid-rail (mV)
     - Supply current (uA)
     - Bounds (uA)
   * - multa_ota
     - 0.50
     - 91.04
     - 64 to 118
   * - multa_afe
     - 0.50
     - 141.86
     - 99 to 184

A copy of the symbol of multa_afe with the names of INP and INN exchanged
fails on its X line and on OUT at the rail. A copy with the pin numbers of
IBN1 and IBN2 exchanged fails on its X line alone, since both outputs sit at
mid-rail. A missing symbol file, a symbol removed after it was placed, a pin
box without a name and an xschem that does not start fail too, and so do
figures just past each bound and a log without a figure. Without xschem or
ngspice on PATH the test fails before its first case.

The SPICE, CDL and LEF views and the symbols are small, so ``make views``
copies them into netlist/, lef/ and symbols/ to be committed. Their first
line names the command that made them and the one that copies them, and in a
symbol that line follows xschem's version line. Each sign-off run compares
every committed copy with the view just built, so a stale copy fails CI. The
GDS is never committed.

Every port is drawn on metal in the top cell, with a pin shape (datatype 2)
and a text label (datatype 25) on that metal. Coordinates are integers in
nanometres on the 5 nm grid. A size off the grid, under the kit's PCell
minimum or over its maximum stops the build with an error that names the
parameter.

Layer numbers, rule values, the PCell size limits and the typical figures of
cap_cmim and rppd come from the kit's files and model cards through
scripts/gen_tech.py, which writes them into tech/sg13g2.json. The library's
build script turns that file into the constants of the tech module when the
crate is compiled, and the own checks read it with json.load. The test of the
generator compares the committed file with a fresh run.

2. Leaves
=========

Every device is an SG13_dev PCell. All leaves of one build that are not yet
cached are drawn in one run of ``klayout -zz -r scripts/leaf.py``, which
flattens each into one cell. The cache in build/leaf is keyed by the PCell
name, its parameters and a hash of scripts/leaf.py and of the kit's PCell
sources. These are the .py and .json files under python/sg13g2_pycell_lib and
python/pycell4klayout-api/source/python/cni in the kit's klayout folder, read
once per run of ``multa``. A source folder that is missing or holds no such
file stops the build with an error that names it, before any leaf is taken
from the cache. A cached leaf that does not load is removed and drawn again in
the same build. If klayout cannot draw it, the error names the removed file.
Timestamps in the GDS are set to the epoch, so two builds give equal bytes.

3. UnitArray
============

UnitArray places equal hv NMOS or hv PMOS units in rows inside one tap ring,
a p-tap ring tied to the bulk for NMOS and an n-tap ring in NWell for PMOS.
Each row has a dummy at each end. An array of one row has no other dummies,
because every unit of a single row already sees the same ring above and
below. An array of two rows or more has a dummy row below and above, so
every unit sees the same neighbours along its row, and a tap row of the
ring's kind between its halves. The tap row lies on the centre line for an
even row count and below the middle row for an odd one. Dummies have gate,
source and drain shorted on one Metal1 plate that is strapped to the guard
ring, so they sit on the bulk net.

The tap row is a strip of Activ and Metal1 as wide as the ring's sides
(0.6 um), with contacts along it, that runs across the whole ring and merges
with its left and right sides in Activ and in Metal1. In NMOS it is a p-tap
under pSD, so every p-tap reaches the ring's VSS pin through metal. In PMOS
it is an n-tap inside the NWell. It holds every unit within the 20 um of
LU.b (N+ Activ to a p-tap) and LU.a (P+ Activ in NWell to an n-tap). In two
rows of 10 um units, the farthest Activ lies about 11 um from a tap, where
the dummy rows alone left the middle of the array 21.9 um from the ring.

One ThickGateOx rectangle covers each span of rows between the ring and the
tap row. In a PMOS array one pSD rectangle covers every unit and gate head
of each span, and one NWell rectangle covers the units and the n-tap ring, so
no NWell notch or gap is left between units.

The pitches follow from the rules in the tech module. The column pitch is the
larger of Activ width plus Act.b and the unit's Metal1 width plus the
wide-metal space M1.e. The row pitch is set by the gate contact head above
the unit, the gate poly end below it and Gat.b. The tap row stands TGO.b
(0.27 um) clear of both oxide rectangles, which stand at least TGO.e apart,
and M1.e clear of the gate lines and strips. An NMOS tap keeps its pSD
pSD.d clear of the units' Activ and off their gate poly. A PMOS tap stands
pSD.d1 clear of the units' pSD. For 10/1 um units the row on the far side of
the tap row starts 12.18 um (NMOS) or 12.38 um (PMOS) above the row below it,
against a row pitch of 10.82 um.

Each gate finger gets a contact head above its Activ, and the heads of a row
are joined by a Metal1 gate line. Source and drain strips are joined row by
row on horizontal Metal2 tracks over the Activ, one track for each net of the
row. A track shorter than the Metal2 minimum area, as for a net of one unit
beside its spine, is lengthened equally at both ends. Each net then has one vertical Metal3 spine that joins its rows and
leaves the array at the top, where its port lies. The spines stand at the
Metal3 pitch, placed symmetrically about the array's centre line, so two
arrays centred on one axis have their spines at the same places. A spine of
the bulk net goes down into the ring through Via2 and Via1 instead. A row that needs more
Metal2 tracks than the unit's width holds, or a net set that needs more
spines than the array's width holds, stops the build with an error that
names the first net left without a track.

4. CentroidPair
===============

CentroidPair places devices A and B of n hv NMOS units each in two rows,
ABBA over BAAB, with a dummy at each row end, a dummy row above and below and
a p-tap ring. n is a multiple of 4, because the upper row must read the same
from both ends for the lower row to be its point image with A and B
exchanged. Each row then holds as many A as B units in every column pair, so
the centroids of A and B coincide at the array centre.

The lower half of the layout, with its leaves, heads, lines and vias, is the
upper half turned by 180 degrees about the array centre with the nets of A
and B exchanged. The routing of B is therefore the routing of A mirrored
about both axes of the array, and every wire of A has a twin of equal length
and equal neighbours in B. The gate heads of the upper row lie above it. The
heads of A reach a first Metal1 gate line, and those of B run on under it to
a second line further out. The spines are ordered INP, DA, S, DB, INN from
left to right about the centre, so the spines of A and B lie at equal
distances on either side. Only their extensions beyond the ring to the ports
at the top edge break the symmetry.

5. RatioMirror
==============

RatioMirror is a UnitArray of one row or two whose gate net is the diode's
drain.
The diode and each output have whole unit counts, and the units are placed
so that the centroid of every device lies on the array's vertical centre
line. Units stand in pairs at image places, mirrored about the centre line
in one row and turned by 180 degrees about the array's centre in two rows.
The pairs are taken from the largest remaining count first, from the left,
and their images fill the rest. For a diode of 2 units and outputs of 2 and
4 units the row reads O2 D O1 O2 O2 O1 D O2.

An odd count leaves one unit over. The centre line has one place in each
row, so one row centres one odd unit and two rows centre two. A further odd
device takes three units at balanced places instead: columns -3, +1 and +2
from the centre in one row, or -2 in the lower row and +1 in both rows over
two rows. The image places of these three take a second odd device, or
filler units when none is left. The columns of the centre place and of each
triple are kept free of pairs, so the rows have an odd length when a count
is odd. A device of one unit can only stand on the centre line, so more
devices of one unit than centre places are refused with an error that names
them. Every other set of counts is drawn. Places left over are filled with
filler units, whose gate is on the mirror's gate line and whose drain and
source are on the source net, so they carry no current.

The table below gives the two rows of the IBN mirror of multa_bias, a diode
ND and outputs IBN1 and IBN2 of 3 units each, with columns counted from the
centre. ND takes the lower centre place, IBN1 a triple and IBN2 its image,
and a filler takes the upper centre place.

.. list-table::
   :header-rows: 1

   * - Row
     - -2
     - -1
     - 0
     - +1
     - +2
   * - upper
     - ND
     - IBN2
     - filler
     - IBN1
     - IBN2
   * - lower
     - IBN1
     - IBN2
     - ND
     - IBN1
     - ND

A device may have a source net of its own, given in the list ``sources`` as
a pair of the device's drain net and its source net, and the UnitArray then
takes one source net per unit. Each such net gets its own Metal2 line in
every row that holds its units and its own Metal3 spine to a port, as a drain
net does, while the fillers keep drain and source on the mirror's source net.
A pair that names no device of the mirror, or a device named twice, is
refused.
For 5, 10 and 40 units in two rows the rows are 29 units long, with three
fillers. Two rows have the tap row of section 3 between them, which holds
LU.b for 10 um units.

6. CapArray
===========

CapArray places groups A and B of n cap_cmim units each in two rows, ABBA
over BAAB, inside a ring of dummy units, so the centroids of A and B coincide
as in CentroidPair. The bottom plates of the core share one Metal5 plate, the
common port BOT, which a row of Via4 joins to a Metal4 strap along the
array's axis. The strap leaves at both sides. The top plates of each row
reach two TopMetal2 lines through TopVia2, one line for A and one for B. The
lines of A meet a TopMetal2 spine over the left dummy column, which leaves at
the top, and those of B a spine over the right dummy column, which leaves at
the bottom. The lower row is the upper row turned by 180 degrees with A and
B exchanged, as in CentroidPair.

The dummies' bottom plates merge into one Metal5 ring, and their top plates
into one TopMetal1 ring. TopVia1 stitches the two in an outer band 2 um
wide, so both plates of every dummy lie on the dummy net. A p-tap ring
surrounds the array and reaches the Metal5 ring through a via stack at each
corner, so the substrate under the array is tied to the dummy net in metal.
The unit pitch is the larger of the Metal5 plate plus the wide-metal space
and the TopMetal1 plate plus TM1.b.

Without group B, CapArray holds a single capacitor with no ratio to keep,
such as the Miller capacitor, so it has no dummy ring. The n units of group A
fill a core rectangle inside the p-tap ring, which stands 0.6 um outside the
bottom plates. The core is as near square as whole rows allow and never
taller than wide: its columns are the square root of n rounded up, and its
rows as many as n needs. Rows fill from the top, so only the lowest row may
be short, and its sites at the right end stay empty. 10 units stand in 3 rows
of 4 with two empty sites, and 11 units in 3 rows of 4 with one. The bottom
plates of the full rows share one Metal5 plate, which the lowest row joins
up to its last unit.

The top plates of each row reach one TopMetal2 line through TopVia2, and a
TopMetal2 spine 1.5 um left of the cell's centre joins the lines and leaves
over the top side of the p-tap ring. Beyond the ring it drops through
TopVia2, TopMetal1, TopVia1, Metal5, Via4, Metal4 and Via3 to a Metal3 pin,
with every pad at its layer's minimum size and the TopMetal1 pad TM1.b clear
of the top plates. The common bottom plate reaches a Metal4 strap through a
row of Via4 in the Metal5 rim above the top row, and a Metal4 line 1.5 um
right of the centre rises from the strap to a Via3 under a second Metal3 pin.
The ports are the top net and the bottom net, in this order. The dummy net
is no port, because no device lies on it. The p-tap ring carries no pin, and
in a block the supply strap of the tiler reaches it as it reaches every ring.

A block router lands a Via2 and a Metal2 stub on each Metal3 pin from above,
so both pins end at the top edge of the cell and no Metal2 of the cell lies
within 0.5 um of them. The table below gives the pins, with x measured from
the cell's vertical centre line.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - x (um)
     - y
   * - top net
     - Metal3
     - -1.65 to -1.35
     - 1.34 to 2.34 um above the p-tap ring's outer edge, ending at the cell's top edge
   * - bottom net
     - Metal3
     - 1.35 to 1.65
     - as the top net
   * - dummy net (two groups)
     - TopMetal1
     - the width of the dummy ring
     - the dummy ring's lower band, 2 um tall

7. ResArray
===========

ResArray places n equal rppd units upright in one row, with a dummy at each
end and a p-tap ring around them. Metal1 straps join the heads of
neighbouring units at alternate ends, so the string is in series and every
bend is in metal, never in the resistor body. One pSD, one EXTBlock and one
SalBlock rectangle cover the row. Both heads of each dummy are strapped to
the ring, which ties the dummies and the substrate terminal of every unit to
the bulk net. The two ends of the string leave across the ring on Metal2.
The inner nodes of the string are named after the array, NAME_N1 onward, and
an end that takes one of these names is refused.

One end of the string may be the bulk net. The head of that end is then
joined to the nearest side of the ring by Metal1 as wide as the head, and it
has no pin of its own, so the bulk port on the ring serves it. The other end
keeps its Metal2 pin, and a string with both ends on the bulk net is refused.

A string of one unit has both heads in one column. Its lower end comes down
there, and the Metal2 line of its upper end turns over the upper head of the
right dummy and comes down over that dummy, so the two pins stand one unit
pitch (1.5 um at a width of 1 um) apart.

8. Stack
========

Stack places n equal hv NMOS or hv PMOS units of one gate finger in series,
one unit to a row, inside one tap ring. It is meant for long narrow units,
such as the 0.3/10 um PMOS of a start-up charger, whose Activ leaves no room
for the Metal2 tracks of UnitArray. The units carry no ratio to another
device and their long gates make edge effects small, so the stack has no
dummies. Rows stand at the larger of
the unit's W plus Gat.b1 (0.25 um between hv gates) and its Metal1 strip
plus M1.b. One GatPoly plate covers every row and runs on above the top row
to a contact head, so all gates are one piece of poly, and a Metal1 line
over the head carries the gate's via. One ThickGateOx rectangle covers the
rows, and in a PMOS stack one pSD rectangle covers the rows and the head.

The chain runs from the first end in the lowest row to the second end in the
top row. Each row's drain and source strips take turns at the left and the
right end, so every inner node has both its strips on one side and a Metal1
jog joins them. The inner nodes are named after the stack, NAME_N1 onward,
and an end that takes one of these names is refused. The first end is meant
to be at the higher potential. PMOS units have their sources toward it and
NMOS units their drains, so a PMOS stack from VDD has the source of its first
unit on VDD. The ports are the first end, the gate, the second end and the
bulk, each once.

An end on the bulk net is joined to the ring by a Metal1 bar and has no pin
of its own, because the bulk's pin is the ring's lower side on Metal1, as in
UnitArray. The gate and every other end rise on Metal3 spines to pins 1 um
long above the ring's top edge. The Metal2 pad of each spine's via runs along
the spine, so spines at the Metal3 pitch of 0.51 um keep their pads apart. An
end spine that would come within one pitch of the gate spine or of the other
end's spine moves outwards, and the ring widens to keep it inside. The
ring's lower side lies low enough that the tiler's 2 um supply strap over it
meets no Metal2 of the stack. The gate must be a net of its own, apart from
both ends and the bulk.

9. ShieldedRoute
================

ShieldedRoute draws a straight signal wire on Metal3 with a shield wire on
each side on the same layer, a Metal2 plate below and a Metal4 plate above,
all on the shield net. Via2 and Via3 stitch the shield wires to both plates
every 2 um. The signal wire's far end is left bare for its pin. With a load,
the wire ends on the load's spine for the signal, and Via1 lands the lower
plate on the load's ring where the route passes over it, so the shield is
joined to the load's bulk in metal and not through the substrate.

10. GuardRing
=============

GuardRing draws a closed ring from layers. Around NMOS devices it is a p-tap
(Activ, pSD, Cont and Metal1) tied to VSS. Around PMOS devices it is an n-tap
(Activ, Cont and Metal1) tied to VDD, with the NWell extending 0.62 um beyond
the ring. It carries no PCell tap label, because the kit's
KLayout deck extracts a labelled tap as a device and moves the bulk behind
it. The ring is 0.6 um wide and lies 0.6 um outside the ThickGateOx edge.

The ring and every source on the bulk net must reach the bulk pin through
metal and vias alone. Both LVS decks treat an unlabelled tap as a wire, so a
ring joined to the rest of the net only through the substrate would pass LVS
and extraction. In UnitArray the bulk pin is drawn on the ring's own Metal1,
and sources on the bulk net reach the ring through their spine. In Stack an
end on the bulk reaches the ring through a Metal1 bar. checks/vss_metal.py
holds this rule on multa_ota, multa_bias and multa_afe (section 16). The
primitive cells are not run through it.

11. Tiler and router
====================

A block is described as two rows of tiles about one horizontal channel
(crates/multa/src/tile.rs). Each tile is a primitive with an instance name.
The block's netlist is the union of its tiles' subcircuits, with each device
named TILE_DEVICE and each inner net of a tile named TILE_NET, so the netlist
and the layout come from the same list. A change of a unit count rebuilds
both.

Each tile's cell is kept whole as a subcell named BLOCK_TILE, with its pin
labels, so the own checks can name one primitive inside a block. The tiler
turns each tile so that its signal pins face the channel. The lower row
holds the tiles in p-tap rings, with their pins facing up, and the upper row
holds the tiles in n-tap rings, with their pins facing down. A tile whose
ring is of the other row's kind, whose pins lie on both sides of its ring or
inside it, or whose signal pin is on a metal other than Metal2 or Metal3,
stops the build with an error that names the net or the tile.

In each row one tile may stand on the block's axis, which is x = 0 before
the cell is moved to the origin. The other tiles follow outwards from it in
their order, and the ring edges that face the channel lie on one line. The
rules below set where the tiles stand.

* Two neighbours in a row abut with their facing ring edges laid over each
  other, so the two rings share one edge and their pSD or NWell merge. Along
  the left tile's ring the contacts of the shared edge are drawn by the left
  tile alone, and the right tile's contacts within one contact pitch of that
  edge are left out, because two contact rows on one edge would overlap or
  stand closer than Cnt.b. Where the right tile's ring is the taller, its
  edge keeps its own contacts beyond the left ring, so no part of the tap is
  more than LU.d1 (6 um) from a contact.
* A tile given a gap stands that far from its neighbour's ring. The gap must
  be at least the largest rule between the outer layers of two like rings,
  which is pSD.b (0.31 um) between their pSD, each 0.18 um beyond its ring,
  for p-tap rings and NW.b (0.62 um) between their NWell, each 0.62 um beyond
  its ring, for n-tap rings, besides M1.e for the two ring edges and Act.b. A
  smaller gap stops the build with an error that names the rule.
* Across the channel the two rows stand at least NW.b apart in NWell,
  NW.f1 (0.62 um, the larger of the two rules between NWell and a substrate
  tie) between NWell and p-tap Activ, pSD.b in pSD, Act.b in
  Activ and M1.e in Metal1, wherever two tiles face each other. In multa_ota
  the tracks set a larger distance.

Each signal pin is reached by one vertical Metal2 stub, through a Via2 where
the pin is on Metal3. Each net has one horizontal Metal3 track in the
channel, on which its stubs land through Via2. Tracks lie at the Metal3
pitch of 0.51 um, 0.21 um (Mn.b) clear of the pins of both rows. Where a stub
from the lower row and a stub of another net from the upper row lie closer
than the pitch, the lower stub's track must lie below the other's, and the
tracks are ordered bottom up so that every such pair holds, in the order of
the net names where nothing else decides. Two stubs of different nets from
one row closer than the pitch meet on Metal2, and a set of pairs that no
order satisfies leaves a net with no free track. Both stop the build with an
error that names the net and the channel. A track shorter than the Metal3
minimum area is lengthened outwards.

The nets of a symmetric pair share one track. The first net lies left of the
axis and the second right of it, and the inner ends of their tracks are
mirror images, which the router checks. In multa_ota these are INN with INP,
whose stubs lie at equal distances on either side of the pair's axis, and
N1 with N2. A port's track is extended by 1 um away from the axis, or to
the block's left or right edge where the block names that edge for it, and
carries the port's pin on Metal3. The supplies run as Metal2 straps, 2 um
wide, along the outer edge of each row, VSS below the lower row and VDD above
the upper row, each as long as its row. Each ring's far side is covered by
Metal2 joined to its Metal1 by a Via1 every 1 um. The Via1 stand on a grid of
the block, so that the bars of two rings that share a corner put theirs on
the same places, and any that would come within V1.b of a tile's own Via1 is
left out. Two Metal2 drops 1 um wide join each bar to the strap, so every
ring reaches its supply pin through metal. The strap covers the far 2 um of
the outermost ring, so a primitive keeps its own Metal2 out of that band.
Each strap carries a supply pin at both ends, where a block beside it joins
on. A net with a single pin that is no port stops the build, because nothing
would join it.

A tile may have a pin on the supply of the other row, such as the start-up
stack of multa_bias, whose PMOS gates sit on VSS in the n-tap row. That pin
gets a stub and a track like a signal. Its supply is taken from the channel
side of a ring in the other row, through a Via1 on the ring's Metal1 and a
Metal2 stub up to the track. The stub lands as near the pin as it can while
it keeps one track pitch from the row's other stubs, Mn.e from the tile's
Metal2 and V1.b from its Via1. A row whose ring edges leave no such place
stops the build with an error that names the net.

A block may keep pairs of nets apart. Wherever the tracks of such a pair run
alongside each other, over any common length, another track lies between
them. A pair kept apart by a spare track gets an empty track above the lower
of its two tracks where they are neighbours, and nothing where a track
already lies between them. A pair kept apart by a shield gets a Metal3 track
on the block's ground directly above the lower of its two tracks, over their
common length, neighbours or not. The shield is joined to the channel side
of a ring of the lower row by a Metal2 stub, placed like a stub for the
other row's supply and one track pitch from every stub of both rows. Pairs
that want a new track at one place share it, a shield as long as all of
their common lengths. Each added track makes the channel one pitch taller. A
pair whose nets share a track, a net with no track in the channel, and a
shield whose stub finds no place on a ring edge stop the build with an error
that names both nets.

The table below lists the tiles of multa_ota.

.. list-table::
   :header-rows: 1

   * - Tile
     - Row
     - Primitive
     - Devices
   * - PAIR
     - lower, on the axis
     - CentroidPair
     - M1 (INN, N1) and M2 (INP, N2), 4 units of 10/2 um each
   * - BIAS
     - lower
     - RatioMirror, two rows
     - MB, M0 and M4 of 5, 8 and 28 units of 10/1 um
   * - RZ
     - lower
     - ResArray
     - Rz, one rppd unit of 1 by 15.5 um from N2 to CZ
   * - CC
     - lower
     - CapArray, one group
     - Cc, 10 cap_cmim units of 10 by 10 um from CZ to OUT
   * - LOAD
     - upper, on the axis
     - RatioMirror, one row
     - M1E (diode on N1) and M2E (N2), 2 units of 10/2 um each
   * - M3
     - upper
     - UnitArray, one row
     - M3, 20 units of 10/1 um from OUT to VDD, in two rows above 40 units

N2 is kept apart from OUT and from IBIAS by shields on VSS. Without them, in
the floorplan before compaction, the track of N2 ran 75 um beside that of OUT
at 0.21 um, a path around Rz, and the track of IBIAS ran two pitches from N2
over 64 um with no track between them over most of that length. The table
below gives the wiring capacitance between N2 and three nets, summed over the
capacitors between the two nets in the extracted netlist of multa_afe. The
first column comes from the pinned CI run of commit a27282d (README section
4), before compaction and without shields. The second comes from ``signoff
run signoff/afe.toml`` on the compacted floorplan with the shields and the
counts of the first sign-off, M3 at 36 units. The third comes from the same
command on the sized blocks, M3 at 20 units, the run whose figures section 13
and the MULTA sizing document give.

.. list-table::
   :header-rows: 1

   * - Nets
     - Before compaction (fF)
     - Compacted, with shields (fF)
     - Sized (fF)
   * - N2 and OUT
     - 30.70
     - 14.31
     - 8.06
   * - N2 and IBIAS
     - 3.49
     - 0.03
     - 0.04
   * - N2 and VSS
     - 5.88
     - 14.89
     - 11.97

Most of the capacitance left between N2 and OUT is not in the channel. In
the floorplan before compaction, the subcell multa_ota_m3, cut out of
multa_ota and extracted alone by signoff extract, held 13.92 fF between its
gate lines on N2 and its drain spines on OUT, in parallel with the gate-drain
capacitance of M3 itself. Each shield track makes the channel one pitch
taller.

The input pair and the load share the axis, so the pair's spines of N1 and
N2 lie under the load's. IBIAS runs out to the block's left edge and OUT to
its right edge. The MULTA architecture, section 3.1, puts Cc and Rz in a
column beside M3. Here they stand at the right end of the lower row instead,
because the tiler holds p-tap tiles in the lower row only. That row sets the
block's size of 121.42 by 69.52 um (``multa build multa_ota``). The upper row
ends above Rz, so about 40 by 15 um above Cc stays empty, and so do the
parts of the lower row under Rz and under Cc, and Cc's two empty sites.
``make pictures`` renders every layout with the kit's layer properties into
build/png.

The table below lists the tiles of multa_bias, which measures 84.61 by
69.52 um. The floor draws it at the height of multa_ota. The field right of
MIRROR over KICK and IBN, and the field under RS and KICK, stay empty.

.. list-table::
   :header-rows: 1

   * - Tile
     - Row
     - Primitive
     - Devices
   * - CORE
     - lower, on the axis
     - RatioMirror, two rows, a source net per device
     - MN1 (diode on NG, source VSS) of 10 units, MN2 (PG, source NS) of 40
       units and MS2 (X, source VSS) of 1 unit, 10/1 um each
   * - RS
     - lower
     - ResArray, one end on the bulk
     - RS, one rppd unit of 1 by 20.8 um from NS to VSS
   * - KICK
     - lower
     - Stack of one unit
     - MS1, 1/1 um from PG to VSS, gate on X
   * - IBN
     - lower
     - RatioMirror, two rows
     - MND (diode on ND), MNIBN1 and MNIBN2, 3 units of 10/1 um each
   * - MIRROR
     - upper, on the axis
     - RatioMirror, one row
     - MP2 (diode on PG), MP1 (NG), MPIBIAS, MPIBP1, MPIBP2 and MPND, 2 units
       of 10/2 um each
   * - STACK
     - upper
     - Stack
     - MSP1 to MSP6, 0.3/10 um from VDD to X, gates on VSS

The three odd counts of the IBN mirror take the places given in section 5.
IBIAS runs to the right edge of multa_bias and the four bias outputs to its
left edge. The gate of the stack reaches VSS through the ring of CORE.

multa_afe is a floor (crates/multa/src/floor.rs), a row of blocks from left
to right: multa_bias, a gap of 5 um, and multa_ota. The floor passes each
block its height. It draws every block alone, takes the height of the
tallest, and draws each other block again with its channel made taller by
the difference, so the VDD and VSS straps of all blocks lie on one line. They
are joined across each gap by Metal2. ``multa build multa_ota`` and ``multa
build multa_bias`` draw their block the same way, from the whole floor,
because multa_afe holds each block under the block's own cell name. Two
drawings under one name would clash wherever both GDS files are read
together, and a block checked alone would not be the one inside multa_afe.
A net between two neighbours crosses the gap on a ShieldedRoute, from the
left block's pin on its right edge to the right block's pin on its left edge,
with its lower shield plate dropped to the VSS strap. Where the two pins
stand 3 um or more apart in height, the route is turned upright on the gap's
centre line. Where they stand closer, as the two IBIAS pins of multa_afe do
(1.72 um), it runs across the gap at the height of the right pin, and the
left pin reaches its bare end through a Metal3 jog 0.3 um beside the left
block, so about 2 um of the net is unshielded. In multa_afe this net is
IBIAS, shielded by VSS, and multa_afe measures 211.03 by 69.52 um
(14,671 um2). The ports of multa_afe are
labelled on the pins of its blocks, and PGATE and NGATE, the nets of the
reference's PG and NG ports, are named on the Metal3 text datatype without a
pin, so that they keep their names through extraction without being ports.
The kit's KLayout deck takes these two labels for pins, so scripts/klvs.py
is told to accept them by ``--label``, and a pin only in the layout of any
other name still fails.

The size sets of tests/cases/size_sets draw the three blocks at other sizes,
one and two rows of every array. ``make size-sets`` builds multa_ota,
multa_bias and multa_afe from each set in a copy of the project, checks that
the netlist of multa_ota has the unit counts of M3, Cc and the pair that the
set gives, and runs ``signoff run signoff/afe.toml --only drc,lvs`` and the
own checks rules.py, rings.py and vss_metal.py on multa_afe and centroid.py
on the pair. A set that the tiler refuses must be refused by an error that
names a tile. A set that fails is a miss when signoff/pending lists it as
multa:size_set:NAME, which the target reports without failing, and any other
failure fails the target, as does a listed set that passes. The table below
gives the outcome of each set in the run of ``make size-sets`` of
2026-12-26 that README section 4 times.

.. list-table::
   :header-rows: 1

   * - Set
     - Sizes
     - Outcome
   * - one_row
     - every array in one row, the IBN mirror at 3, 3 and 3 units, M3 at 36
       units, each field written out
     - passes
   * - m3_32
     - M3 at 32 units in one row (also the set of ``make regenerate``)
     - passes
   * - m3_44
     - M3 at 44 units in two PMOS rows of 22, with an n-tap row between
     - passes
   * - bias_two_rows
     - the bias mirror of multa_ota in two rows, as built
     - passes
   * - core_two_rows
     - the core of multa_bias in two rows, and the IBN mirror in two rows at
       2, 2 and 2 units
     - passes
   * - ibn_three_units
     - the IBN mirror at 3, 3 and 3 units in two rows, as built
     - passes
   * - pmos_two_rows
     - the load of multa_ota and the mirror tree of multa_bias in two rows
     - passes
   * - cc_7, cc_12
     - Cc at 7 and at 12 units
     - passes
   * - pair_8
     - the input pair at 8 units a side, the next count above 4 that ABBA
       over BAAB allows, with no legal count below 4
     - passes

12. Test cells
==============

The test cells below are signed off by ``signoff run signoff/prim.toml``, and
each is compared with its CDL view by the kit's KLayout LVS deck through
``make klvs``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Primitive
     - Devices
     - Ports
   * - prim_nmos_array
     - UnitArray
     - 2 rows of 4 sg13_hv_nmos units of W/L 5/1 um, all in parallel
     - D, G, S, VSS
   * - prim_pmos_array
     - UnitArray
     - 2 rows of 4 sg13_hv_pmos units of W/L 5/1 um, all in parallel
     - D, G, S, VDD
   * - prim_nmos_row
     - UnitArray
     - one row of 4 sg13_hv_nmos units of W/L 5/1 um, all in parallel
     - D, G, S, VSS
   * - prim_pmos_row
     - UnitArray
     - one row of 4 sg13_hv_pmos units of W/L 5/1 um, all in parallel
     - D, G, S, VDD
   * - prim_pair
     - CentroidPair
     - A and B of 4 sg13_hv_nmos units of W/L 10/2 um each
     - DA, DB, INP, INN, S, VSS
   * - prim_mirror
     - RatioMirror
     - sg13_hv_pmos diode D of 2 units, outputs O1 of 2 and O2 of 4 units, W/L 10/2 um, one row
     - D, O1, O2, VDD
   * - prim_mirror_two_rows
     - RatioMirror
     - sg13_hv_pmos diode D of 2 units, outputs O1 of 3 and O2 of 5 units, W/L 10/2 um, two rows
     - D, O1, O2, VDD
   * - prim_mirror_three_odd
     - RatioMirror
     - sg13_hv_nmos diode D and outputs O1 and O2 of 3 units each, W/L 10/1 um, two rows
     - D, O1, O2, VSS
   * - prim_cap
     - CapArray
     - groups A and B of 4 cap_cmim units of 10 by 10 um, in 2 rows of 4 inside a ring of 16 dummies
     - TA, TB, BOT, VSS
   * - prim_cap_one
     - CapArray
     - one group of 11 cap_cmim units of 10 by 10 um, in 3 rows of 4 with one empty site, no dummy ring
     - CZ, OUT
   * - prim_res
     - ResArray
     - 4 rppd units of w 1 um and l 15.5 um in series, with a dummy at each end
     - A, B, VSS
   * - prim_route
     - ShieldedRoute
     - a 60 um Metal3 route shielded by VSS into one diode-connected sg13_hv_nmos of W/L 5/1 um
     - SIG, VSS
   * - prim_mirror_sources
     - RatioMirror
     - sg13_hv_nmos diode D of 2 units and O2 of 1 unit on VSS, O1 of 4 units on its own source S1, W/L 10/1 um, one row
     - D, O1, O2, S1, VSS
   * - prim_res_bulk
     - ResArray
     - one rppd unit of w 1 um and l 20.8 um from A to VSS, with a dummy at each end
     - A, VSS
   * - prim_stack
     - Stack
     - 6 sg13_hv_pmos units of W/L 0.3/10 um in series from VDD to OUT, bulk on VDD
     - VDD, G, OUT
   * - prim_kick
     - Stack
     - one sg13_hv_nmos unit of W/L 1/1 um from D to VSS, bulk on VSS
     - D, G, VSS

In prim_pair, INP and DA belong to device A, INN and DB to device B, and S is
the common source. In prim_mirror the gate line is the diode's drain D, and
sources and bulk are on VDD. The column pitch of the unit arrays is 1.89 um
and their row pitch 5.82 um. prim_mirror_sources is the core row of the
beta-multiplier reference scaled down, and its row reads O1 D O1 O2 O1 D O1.
The rows of prim_stack stand 0.55 um apart. prim_stack measures 15.56 by
8.31 um and prim_kick 4.98 by 5.66 um.

13. Benches and results
=======================

benches/prim_pair.sp biases two copies of prim_pair with gates and drains at
half the supply and a 20 uA tail on S, held at AC ground. One copy is driven
on INP and the other on INN by 1 V of AC at 1 MHz, and each input
capacitance is Im(I) / (2 pi f V). The figure is the magnitude of their
difference over their mean. benches/prim_mirror.sp feeds the diode with
10 uA and holds both outputs at the diode's voltage, so the drain voltages
are equal. The figure is the larger of the two outputs' ratio errors
against the unit counts. prim_mirror is extracted with wire resistance, so
the figure holds the drop along the source and drain straps.

Each bench runs first on reference circuits of ideal elements in
tests/test_prim_benches.sh. Ideal capacitors of 100 fF and 102 fF give
2 / 101 = 1.98 % in either order, and an ideal mirror with O2 3 % high gives
3 %. A reference file without the subcircuit and a run without the figure
line both fail the test.

benches/prim_cap.sp drives BOT with 1 V of AC at 1 MHz and reads the current
of each top plate, held at AC ground, so each group's capacitance comes
without the bottom plate's capacitance to VSS. The figure is the worse
group's deviation from Cspec times the drawn area, 1.5 fF/um2 times 400 um2,
which is 600 fF. benches/prim_res.sp drives 10 uA from A to B, with B at half
the supply so the substrate junction is reversed, and compares the resistance
with Rspec times the squares of the bodies, 260 ohm times 62, which is
16.12 kohm. prim_res is extracted with wire resistance.

The table below gives the figures of ``signoff run signoff/prim.toml`` on
the extracted cells at the corners of the primitive specification, with the
worst corner named.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
   * - pair_cin_mismatch
     - at most 2 %
     - 0.390 %
     - ss_hot_low
   * - mirror_ratio
     - at most 1 %
     - 0.0102 %
     - ff_cold_high
   * - cap_value (stretch)
     - at most 15 %
     - 12.14 %
     - ss_hot_low
   * - res_value (stretch)
     - at most 15 %
     - 12.67 %
     - ss_hot_low

Each rppd unit carries 35 ohm of contact resistance at each head. The ratio
of head to body resistance depends only on the unit's length, so the units
of prim_res and Rz are 15.5 um long and the unit of RS 20.8 um. The two heads
add 1.7 % to a unit of 15.5 squares at tt, against 5.4 % to one of 5 squares,
with which the row read 16.17 % at ss_hot_low. At that corner the worst-case
sheet resistance adds 10 % and the rise to 125 C about 2 % more. The
res_value figure is 0.71 % at tt, 12.67 % at ss_hot_low and 9.93 % at
ff_cold_high, where the best-case sheet resistance lies 10 % low and the
heads make up part of it. A longer unit lowers the figure at ss_hot_low and
raises it at ff_cold_high, which tends to about 12 % as the heads vanish.

The input capacitance imbalance of the pair comes mostly from the wiring
between each gate and its own drain, which the extraction gives as 9.44 fF
for INP to DA and 8.41 fF for INN to DB. These figures come without
mismatch, because the rows of the primitive specification have no samples.

The table below gives the areas and the wiring capacitance from the same
run.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring (fF)
   * - prim_nmos_array
     - 410.39
     - 28.1
   * - prim_pmos_array
     - 468.77
     - 31.0
   * - prim_nmos_row
     - 138.82
     - 11.1
   * - prim_pmos_row
     - 164.26
     - 12.7
   * - prim_pair
     - 974.10
     - 74.2
   * - prim_mirror
     - 512.28
     - 43.5
   * - prim_mirror_two_rows
     - 1227.07
     - 72.1
   * - prim_mirror_three_odd
     - 790.54
     - 56.3
   * - prim_cap
     - 4594.20
     - 80.3
   * - prim_cap_one
     - 1960.58
     - 47.3
   * - prim_res
     - 236.70
     - 17.8
   * - prim_route
     - 703.95
     - 20.8
   * - prim_mirror_sources
     - 293.86
     - 32.1
   * - prim_res_bulk
     - 183.30
     - 11.5
   * - prim_stack
     - 129.30
     - 7.3
   * - prim_kick
     - 28.19
     - 1.2

14. Hand calculations
=====================

tests/test_hand_cap_res.sh compares one kit device of each passive kind in
ngspice at tt with a calculation from the kit's model cards, and fails
beyond 1 %.

For cap_cmim of w = l = 10 um, the model card gives an area capacitance of
1.5 fF/um2 at tt and a side capacitance of 40 aF/um, so
C = 1.5 fF/um2 x 100 um2 + 2 x 40 aF/um x 20 um = 150 fF + 1.6 fF = 151.6 fF.
The .ac run gives 151.600 fF. Four units give 606.4 fF, 1.07 % above
Cspec times area, because the side term is not in that figure.

For rppd of w = 1 um and l = 15.5 um, the unit of prim_res, the subcircuit
widens the body by 6 nm and the model by 6 nm more, so the effective width is
1.012 um, and each head adds rzspec / w = 35 ohm. With a sheet resistance of
260 ohm at tt, R = 260 x 15.5 / 1.012 + 2 x 35 = 3982.21 + 70 = 4052.21 ohm.
The .op run at 10 uA gives 4052.23 ohm. Four units give 16208.9 ohm, 0.55 %
above Rspec times squares.

15. Own checks
==============

checks/centroid.py extracts the MOS devices of a layout with KLayout's
device extraction, groups them by the gate nets named by the port labels
INP and INN, and prints the distance between the area-weighted centroids of
the two groups. It fails above 5 nm, on unequal device counts, on a device
whose gate is on neither port nor the bulk, and on a missing or unreadable
file. On prim_pair, and on the subcell multa_ota_pair of multa_ota, it
prints a distance of 0.00 nm. Its test moves one unit of a copy by 25 nm
and 21 nm, which put the centroids 6.25 nm and 5.25 nm apart and fail, and by
19 nm and 15 nm, which give 4.75 nm and 3.75 nm and pass.

checks/rings.py flattens a layout, finds each MOS gate, and requires every
NMOS gate to lie within a hole of one merged p-tap polygon with contacts, and
every PMOS gate within a hole of an n-tap polygon. Each resistor (PolyRes or
RES) and each MIM capacitor must lie in a hole of a p-tap ring, or of an n-tap
ring where it lies wholly inside NWell. A ring cut by one 5 nm grid step has
no hole, so its devices fail, and so do taps that touch only at a corner. A
cell with no MOS, resistor or MIM capacitor has nothing to check and fails.
It runs on every prim_* cell and on multa_ota, multa_bias and multa_afe
through ``make rings``.

checks/rules.py measures the kit's latch-up rules LU.a and LU.b and its
wide-line rules on a flattened layout, on every prim_* cell and on multa_ota,
multa_bias and multa_afe through ``make rules``. A rule finds nothing to check
where the cell holds no P+ Activ inside NWell for LU.a, no N+ Activ outside
NWell for LU.b, or no line of the rule's width over its run for a wide-line
rule, and it then prints so in place of a count. A cell with no Activ,
resistor or MIM capacitor, or one where no rule finds anything to check,
fails.
LU.b asks that every part of N+ Activ outside NWell lie within 20 um of a
p-tap with contacts. The wide-line rules ask 0.22 um on Metal1 beside a line
wider than 0.3 um over a run above 1 um, 0.24 um on Metal2 to Metal5 beside a
line wider than 0.39 um, 0.6 um where width and run both exceed 10 um, and
5 um on TopMetal2 beside a line wider than 5 um over a run above 50 um. Each
value is read from tech/sg13g2.json, and the TopMetal2 values from the kit's
DRC settings.

LU.a asks that every part of P+ Activ inside NWell lie within 20 um of an
n-tap. An n-tap is Activ inside NWell and outside pSD, the nSD block and
SalBlock, with contacts. This follows the NWell tie of the SG13G2 Layout
Rules, section 4.2, and the kit's maximal KLayout DRC deck, the one deck of
the kit that checks LU.a. That deck also leaves out the salicide-blocked part.
The contacts are asked for as in LU.b. The nSD block layer, which the tech
file lacks, is read from the kit's layer definitions. A part of P+ Activ is
measured in two ways and fails on either. The straight distance is measured
with the disk of LU.b. The taps are also grown inside NWell in steps of 0.1 um
with square corners, as the kit's deck grows them, so an n-tap in another
NWell, or one whose way round a notch of the well is longer than 20 um, does
not count. A part that this walk never reaches is reported as having no n-tap
in its NWell, and a part that it reaches late is given its walked distance to
0.1 um. The kit's deck measures the walk alone, whose square corners reach
farther on a diagonal, so it passes P+ Activ diagonal to a tap that the
straight measure fails. A run by hand of the measure of rules.py on the blocks
built from this revision put the farthest P+ Activ of multa_ota, multa_bias
and multa_afe 17.04 um from an n-tap.

tests/test_rules.sh holds a case just past each limit on both sides, for
example N+ whose farthest part lies 20.05 um from a tap, which fails, and
19.95 um, which passes. For LU.a it holds the same pair, the pair with a
second n-tap 5 um farther on the other side, once right and once left, which
must report the nearer tap in both orders, and a pair in an L-shaped NWell
whose straight line is 17.8 um long and whose walk round the inner corner is
20.05 and 19.95 um long. P+ Activ with no n-tap, with an n-tap that has no
contact or lies under the nSD block or SalBlock, or with its only n-tap 5 um
away in another NWell fails. The kit's maximal deck, with its latch-up rules
on, was run by hand on each LU.a case. It reported LU.a on exactly the failing
cases and no other rule on any of them, and it reported no error on multa_afe.
tests/test_rules_kit.sh plants one violation of each rule other than LU.a and
shows that the kit's DRC deck and rules.py both report it at the same place.
The kit's DRC runner that this test calls holds no LU.a.

The kit's DRC runner misses two cases that rules.py reports. Two wide lines
facing each other at a short space are not flagged, because the deck measures
the metal against its own wide part, whose edges then block the gap. An N+
region is flagged under LU.b only when it lies wholly beyond the reach of the
taps, so the far end of a strip whose near end is in reach passes. Both cases
are in build/rules_cases/kit_differs.gds, written by
tests/cases/rules_cases.py, and they stand in signoff/pending as a tool row.

scripts/klvs.py runs the kit's run_lvs.py in deep mode with build/cdl/CELL.cdl
on every prim_* cell and on multa_ota, and reads the verdict from the report,
not from the exit code. A report that
is missing or cannot be parsed fails, and so does a port of the CDL that is
no pin of the compared netlist. Flat mode is not used, because it drops the
shorted dummies of the unit arrays from the extracted netlist.
tests/test_klvs.sh shows that a copy of the CDL of prim_nmos_array with one W
changed fails. Its leaf cases show how the deck extracts each leaf type. The
nmosHV and pmosHV PCells become sg13_hv_nmos and sg13_hv_pmos with W and L.
A p-tap ring and an n-tap drawn from layers are plain wires, and the bulk of
the transistor lies on the tap's net.

16. VSS metal check
===================
Both LVS decks, Magic and Netgen through ``signoff`` and the kit's KLayout
deck through scripts/klvs.py, join every p-tap to the substrate. A p-tap ring
without its strap or via to the VSS pin, and an NMOS source on that ring,
therefore stay on VSS in LVS, in the extraction and in every bench.
checks/vss_metal.py finds such a ring from the connectivity of metal alone.

The check flattens a layout and joins Metal1 to TopMetal2 through Via1 to
TopVia2. A via joins a metal only where the two overlap, so a via that touches
a metal edge joins nothing. Cont joins a tap or a diffusion to the Metal1
above it and nothing more. Activ, GatPoly and the substrate join nothing. The
pin is every label VSS on the pin or text datatype of a metal in the top cell,
and ``--net`` names another label. A p-tap is the Activ inside pSD and outside
NWell that one cell instance draws, merged within that instance, and it is
held to the Cont that the same instance draws. The rings of two abutting
tiles, which share p+ Activ, are therefore two p-taps, and each must reach the
pin through its own Metal1. An NMOS source or drain is Activ outside NWell and
pSD that a gate cuts, and it is held to the rule when its metal touches a
p-tap contact, since the decks then call it VSS.

The table below lists what the check requires of each region.

.. list-table::
   :header-rows: 1

   * - Region
     - Requirement
     - Named by
   * - p-tap
     - one Cont of its own or more whose Metal1 reaches the pin
     - lower left corner, with the subcell that draws it
   * - NMOS source or drain whose metal touches a p-tap contact
     - one Cont or more whose Metal1 reaches the pin
     - centre
   * - Metal1 on a p-tap contact
     - reaches the pin, also where another contact of the same p-tap does
     - lower left corner

Each failing region gets one line. Metal1 islands on p-tap contacts that are
cut off from the pin get one last line, which names the island on the largest
p-tap area, as worst where there are two or more. A missing or unreadable GDS, a missing cell, a missing
label and a label on no metal fail. tests/test_vss_metal.sh shows that a Via1
overlapping the ring's Metal1 by 5 nm passes and one touching its edge fails,
and that of two cut-off rings of 16.8 and 29.6 um2 the larger is named worst
in either order. It also shows that a tile whose ring shares a side with a
strapped tile's passes when its Metal1 runs onto the shared corners, and
fails, naming the tile, when its Metal1 stops 0.6 um short of them, and
that a strapped ring with the Metal1 of one side cut from the rest fails. On
multa_ota the check passes with 4 p-tap regions, the rings of the four tiles
of the lower row, and 319 NMOS sources and drains on VSS, on multa_bias with 4
regions and 270 sources and drains, and on multa_afe with 8 regions and 589
sources and drains, the two blocks' VSS straps joined across their gap. It
runs on every block through ``make vss-metal``.

17. Planted faults
==================

The table below lists the faults that ``signoff run signoff/prim.toml``
plants in a copy of the project. Each must be caught.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Caught by
   * - stale_netlist_view
     - the committed SPICE view of prim_nmos_array gives one unit w=4u
     - rebuilt
   * - pair_unit_swapped
     - the upper row of CentroidPair reads BABA instead of ABBA
     - checks/centroid.py, 2890 nm apart
   * - ring_gap
     - GuardRing cuts the Activ of each ring's right side by 5 nm
     - checks/rings.py
   * - unit_pitch_short
     - the column pitch of UnitArray is 40 nm short
     - checks/rules.py, M1.e

The table below lists the faults that ``signoff run signoff/afe.toml``
plants in a copy of the project for the blocks. The figures are those of
``signoff run signoff/afe.toml`` on the sized blocks, the run whose figures
the MULTA sizing document gives. The last three faults are simulated on the
extracted multa_afe of the faulty copy, and their figures stand beside the
clean worst figure of report/extraction.md, the figure of the same fault on
the compacted floorplan with the counts of the first sign-off (commit
821250f), and that on the floorplan before compaction (commit a27282d).

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Caught by
   * - pair_off_centroid
     - the upper row of the pair in multa_ota reads BABA instead of ABBA,
       with its routing drawn again
     - the kit's KLayout LVS still matches, then checks/centroid.py on the
       subcell multa_ota_pair fails with A and B 2890 nm apart
   * - guard_ring_removed
     - the tiler leaves out the Activ of the p-tap ring of every NMOS tile
     - checks/rings.py, 0 of 116 NMOS of multa_ota in p-tap rings
   * - miller_halved
     - Cc of multa_ota drawn with 5 of its 10 units, Rz and every other size
       kept
     - phase_margin, 32.96 degrees at ff_hot_high against at least 55
       (62.1 clean, 34.1 with the first counts, 34.5 before compaction), and
       under 55 at all seven corners
   * - second_stage_missized
     - the M3 units of multa_ota 2.5 um wide instead of 10 um, in netlist and
       layout
     - out_high, 2.848 V at ff_hot_high against at least 2.95 (2.987 clean,
       2.888 with the first counts and before compaction), under the limit
       at two of the seven corners
   * - startup_opened
     - the drain of MS1 in multa_bias on a net of its own, in netlist and
       layout, with the tiler routing a net of one pin
     - startup_held, 0.003 uA or less at every corner against at least 5
       (7.45 clean, 0.003 uA or less with the first counts and before
       compaction), with the hold kept at every corner

18. Verilog-A model of multa_ota
================================

models/multa_ota.va is a behavioural model of multa_ota with the ports of the
block, INP, INN, OUT, IBIAS, VDD and VSS. OpenVAF compiles it into an OSDI
library, which ngspice 45 loads with the command ``osdi FILE`` in a
.spiceinit file, or with ``pre_osdi FILE`` in a .control block of the deck.
ngspice 45 knows no ``pre_osdi`` in a .spiceinit file. An instance is an N
line whose model card names the module, such as
``nota INP INN OUT IBIAS VDD VSS ota_tt``
with ``.model ota_tt multa_ota``. ``make va-build`` compiles the committed
model into build/va/multa_ota.osdi and fails on an error or a warning of
OpenVAF.

The model holds the extracted multa_ota alone at tt, 3.3 V and 27 C, with
10 uA into IBIAS and 2 pF on OUT. The input pair is a transconductance whose
current follows a tanh of the input voltage and stops at the slew rate times
an internal capacitance of 1 pF, with its own limit for each direction. It
charges a level node, where a conductance sets the DC gain and the dominant
pole. That conductance doubles at out_low and out_high and rises
exponentially beyond them, so the gain falls 6 dB at those levels and OUT
stops at the levels that the OTA reaches open loop. A second node follows
the level node through the second pole, and OUT follows a mix of the two
nodes that places the zero. OUT is driven through 1 ohm, sourced from VDD
and sunk to VSS. The quiescent current flows from VDD to VSS, and IBIAS is a
resistor to VSS that takes 10 uA at the pin voltage of the OTA. The input
offset is vos plus mismatch times vos_sigma, and mismatch is 0 unless an
instance sets it. out_high keeps its headroom below VDD at another supply,
and no other figure follows the supply, the load, the temperature or the
current into IBIAS.

The table below lists the parameters and the runs they come from.
``make va-model`` writes them into the model. The runs are ``signoff sim
signoff/afe.toml ota_loop ota_op ota_slew ota_range --corner tt`` on the
extracted multa_ota, and ``signoff sim signoff/afe.toml offset --corner tt``
on the extracted multa_afe with ``--samples 0`` for the offset and
``--samples 30`` for the sigma. The header of the model names the runs, the
commit of the layout and the method of the fit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Source
   * - gain_db
     - DC gain
     - dc_gain_db of ota_loop
   * - f_pole1, f_pole2, f_zero
     - poles and zero, a negative f_zero in the right half-plane
     - fit of dc_gain_db, ugf_mhz, pm_deg and phase_2ugf_deg of ota_loop
   * - sr_rise, sr_fall
     - slew rates at full drive
     - sr_rise_vus and sr_fall_vus of ota_slew, raised by the shortfall of
       the tanh stage in that bench
   * - out_low, out_high
     - levels where the gain falls 6 dB
     - out_low_v and out_high_v of ota_range
   * - knee_low, knee_high
     - widths of the conductance's rise beyond those levels
     - out_min_v and out_max_v of ota_op, OUT open loop with 0.1 V between
       the inputs
   * - vos, vos_sigma, mismatch
     - input offset, its mismatch sigma and the sigmas added
     - vos_mv of offset without mismatch, offset_sigma of 30 samples, 0
   * - idd
     - current from VDD to VSS
     - idd_ua of ota_op, the current into the VDD pin of the OTA alone
   * - vbias, ibias
     - voltage of IBIAS at the current into it
     - vbias_v of ota_op at 10 uA

The loop is fitted by A0 (1 + s/wz) / ((1 + s/w1)(1 + s/w2)). The phases
at the ugf and at twice the ugf, less the lag of the first pole, give the
second pole and the zero in closed form, and the first pole then puts the
gain at 1 at the ugf. Where the zero lies in the right half-plane the two
phases cannot tell it from the pole, and the fit takes the lower frequency
as the pole.

``make va-compare`` runs the compiled model and the extracted multa_ota
through benches/ota_loop.sp, benches/ota_op.sp, benches/ota_slew.sp and
benches/ota_range.sp at tt. The extracted netlist runs in ``signoff sim``,
and the model runs in ngspice through scripts/va_bench.py, which puts
multa_ota on the model in place of the netlist. scripts/va_compare.py sets
the figures side by side and fails when one lies beyond its tolerance. Each
tolerance lies under the move that a process corner gives the figure of the
OTA alone, where one does, and each fails a factor of 2. The table below
gives the figures of ``make va-compare`` on the layout of commit 626cf9b,
from which the committed model was written.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Extracted
     - Tolerance
     - Reason for the tolerance
   * - dc_gain_db (dB)
     - 85.589
     - 85.59
     - 1 dB
     - the corners move it under 0.4 dB, and 6 dB is a factor of 2
   * - ugf_mhz (MHz)
     - 12.209
     - 12.209
     - 10 %
     - ss_hot_low lowers it 27 % and ff_cold_high raises it 29 %
   * - pm_deg (deg)
     - 68.34
     - 68.35
     - 5 deg
     - ff_hot_high lowers it 9.2 deg and ss_cold raises it 8.8 deg
   * - sr_rise_vus (V/us)
     - 10.94
     - 10.785
     - 5 %
     - ss_hot_low lowers it 11.5 %
   * - sr_fall_vus (V/us)
     - 9.72
     - 9.63
     - 5 %
     - ss_hot_low lowers it 10.8 %
   * - out_low_v (V)
     - 0.2323
     - 0.2320
     - 15 mV
     - ss_cold lowers it 16 mV
   * - out_high_v (V)
     - 3.0593
     - 3.0595
     - 15 mV
     - ss_cold raises it 31 mV
   * - idd_ua (uA)
     - 81.04
     - 81.04
     - 3 %
     - ss_hot_low lowers it 3.6 %
   * - vos_mv (mV)
     - 0.4995
     - 0.4982
     - 0.1 mV
     - a fourteenth of the sigma of 1.424 mV, and a fifth of the offset

The model's offset comes from multa_afe, where multa_bias feeds IBIAS, and
the extracted column from multa_ota alone with 10 uA from the bench, so the
two differ by 0.0013 mV. The moves of the corners are those of ``signoff sim
signoff/afe.toml ota_loop ota_op ota_slew ota_range`` at the seven corners
of signoff/afe.limits.toml.

tests/test_va_model.sh, run by ``make va-test`` in ``make test``, holds the
fit to loops of known poles and zero, a right-half-plane zero above the
second pole and a left-half-plane zero below and above it, within 0.1 %. It
fails a model that does not compile or compiles with a warning, a missing
or garbled record, a run at another corner or on the schematic, a missing
OSDI file, a bench that prints a figure twice or no number, and each figure
of the comparison 2 % of its tolerance past it on either side. A copy of the
model whose idd lies 3.06 % high fails the comparison on idd_ua alone, and
one 2.94 % high passes. The test also loads the model with ``pre_osdi`` in
the .control block of a buffer, which must give the offset vos. The new
benches have reference cases in tests/test_afe_benches.sh and
tests/test_slew_bench.sh.
