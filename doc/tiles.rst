Tiles
=====

A tile is a frozen description (``eritile.tile.Tile``) with a rectangular
boundary on the 100 nm placement grid, a list of ports, its shapes and the
kit devices it holds. The same description writes the ngspice subcircuit
(``eritile.netlist``), the GDS (``eritile.layout``), in which every device is
drawn by the kit's SG13_dev PCell, and the LEF abstract (``eritile.lef``). All
shapes lie on the 5 nm grid. The abstract offers each port as a pin on its own
metal and blocks every metal layer that the tile uses over the extent of that
layer's shapes, so no route is offered through a tile.

Ports and abutment
------------------

A port is a wire that meets an edge of the tile. It has a net inside the tile,
a net role, a layer, an offset (the centre of the wire along the edge, from the
tile's lower-left corner) and a width. Two placed tiles abut when they share an
edge, and then every port on that edge must meet a port of the other tile with
the same role, layer, offset and width. ``Assembly.build`` checks every shared
edge before anything is drawn and refuses:

- a port on a shared edge with no partner, naming both tiles and the port;
- two DC ports (VDD, VSS, VBN, VCM) that meet on different nets, naming both
  tiles, both ports and both nets;
- two tiles that overlap;
- a port inside the assembly that is joined to nothing, naming the tile that
  it faces where there is one (a comb narrower than the array above it);
- tiles that don't fill a rectangle;
- a placement off the placement grid.

Overlaps are found before any port is compared, so an assembly with both faults
reports the overlap. Neighbours are found through their shared edge
coordinates, and the time to build an assembly grows linearly with the number
of placed tiles (``make describe-time`` prints it for three capacitor arrays).

An assembled tile keeps each placed tile as a cell of its own in the GDS, with
labels only in the top cell, and its netlist is flat. Ports left on the outer
boundary become its ports, and nets joined across an edge take the name of
their role, or the net name of the first placed tile that they reach where a
twist has joined both roles in one net.

Building the views
------------------

``eritile build`` writes the GDS, the netlist and the LEF abstract of every
tile in the catalogue (``eritile.catalogue``) into the gds, netlist and lef
folders of build/, or of only the tiles named on the command line. ``--out``
chooses another folder. ``eritile tiles`` prints the names of the catalogue,
and ``eritile tiles --mos`` only those of the tiles that hold a MOS device.
Every folder of the build is tried with a scratch file before any tile is
drawn, so a folder that can't be written is reported at once and no view is
written.

The kit's PCell library writes each preprocessed pycell module under a fixed
name in the temporary folder (``bondpad_code_pre.py`` among them) while it
loads, and removes it afterwards. Two builds at once therefore removed each
other's files: in CI the build of one of the two fault copies of a signoff
bias run failed (its log was not kept), and one of six parallel builds on this
machine failed with FileNotFoundError on that file. ``eritile.pdk`` loads the
library with a temporary folder of its own; two rounds of six parallel builds
then all passed, and tests/test_pdk.py loads it beside a folder that blocks
the fixed name. The kit's file is not changed.

.. list-table::
   :header-rows: 1

   * - Status
     - Meaning
   * - 0
     - every chosen tile was written, one ``built NAME`` line each
   * - 2
     - a named tile is not in the catalogue, or a folder of the build can't
       be written (it lies under a regular file, or it is read-only); one
       line on standard error, starting with ``eritile build:``

Capacitor unit
--------------

``cap_unit`` holds one cap_cmim of 2.5 × 2.5 µm on a tile of 4.5 × 6.0 µm. Two
ribs on Metal4 cross the tile horizontally and two spines on Metal3 cross it
vertically, so units abut into rows and rows abut into an array, with both
nets meshed through every tile. The bottom plate (Metal5) drops to the rib
beneath it through three Via4. The top plate is strapped on TopMetal1 to a
Metal5 landing beside the bottom plate, which drops to the other rib. The two
orientations mirror the capacitor stack about the middle of the tile and leave
the ribs in place, so both have the same ports.

The landing is 2.1 µm long and 0.62 µm wide, so rule M5.e asks for 0.24 µm
between it and the bottom plate. The landing and its two TopVia1 therefore sit
0.03 µm off the rib's centre line, away from the plate, and the strap reaches
0.03 µm further, which keeps the landing's 0.10 µm and the strap's 0.42 µm
enclosure of TopVia1.

The tile is 6.0 µm tall, not 4.5 µm as first estimated, because the landing
needs its own Metal5 island with TopVia1 and TopMetal1 needs 1.64 µm of space
to the neighbouring tiles' straps. A unit therefore takes 27 µm², and 410
units about 11,100 µm².

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Edges
     - Offset (µm)
     - Width (µm)
   * - P
     - Metal4
     - left, right
     - 4.47
     - 0.42
   * - N
     - Metal4
     - left, right
     - 1.53
     - 0.42
   * - P
     - Metal3
     - bottom, top
     - 0.60
     - 0.50
   * - N
     - Metal3
     - bottom, top
     - 3.90
     - 0.50

.. list-table:: Extracted unit (``signoff extract signoff/tiles.toml cap_unit_p cap_unit_n``)
   :header-rows: 1

   * - Cell
     - Top plate
     - P to N wiring (fF)
     - P to VSS (fF)
     - N to VSS (fF)
   * - cap_unit_p
     - P
     - 1.209
     - 1.091
     - 0.926
   * - cap_unit_n
     - N
     - 1.209
     - 0.926
     - 1.091

The MIM itself is 9.775 fF at the typical corner (CJ of 1.5 fF/µm² over
6.25 µm² plus CJSW of 0.04 fF/µm over 10 µm). ``tests/test_unit_capacitance.py``
recomputes this value from the kit's model files and compares it with an
ngspice AC run of the kit's device (within 2 %) and with an AC run of the
extracted cap_unit_p, whose P-to-N capacitance (10.98 fF in the run that wrote
this page) must lie between 1.0 and 1.3 times the model value.

Null tile and array
-------------------

``cap_null`` has the unit's ribs, spines and ports and no capacitor. It
completes the last row of an array and is signed off only inside the arrays,
because lvs refuses a schematic without a device.

``cap_array(count, row_width)`` places ``count`` units in rows of
``row_width``, from the bottom row up, and fills the rest of the last row with
cap_null. Orientations alternate along rows and columns like a checkerboard,
so the two sides of the node carry the same number of bottom plates to within
one. A count or width that is not a positive whole number is refused.

signoff/tiles.toml signs off both units and the arrays below. Their
extractions are the characterisation tables of the Predistortion page. The unit bench
(``benches/unit_capacitance.sp``) measures the P-to-N capacitance of the
extracted cap_unit_p at every corner. In ``signoff run signoff/tiles.toml`` it
read 10.04 fF at the fast corner and 11.93 fF at the slow one, inside the
tile row's 8.5 to 12.5 fF.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units
     - Row width
     - Null tiles
     - Case
   * - cap_array_n7_w4
     - 7
     - 4
     - 1
     - one unit short of a full row
   * - cap_array_n8_w4
     - 8
     - 4
     - 0
     - full rows
   * - cap_array_n9_w4
     - 9
     - 4
     - 3
     - one unit past a full row
   * - cap_array_n16_w4
     - 16
     - 4
     - 0
     - a fourth full row, for the array fit
   * - cap_array_n24_w6
     - 24
     - 6
     - 0
     - size of a zero-capacitor array
   * - cap_array_n40_w8
     - 40
     - 8
     - 0
     - a third row width, for the array fit
   * - cap_array_n60_w12
     - 60
     - 12
     - 0
     - full rows of node 1's width, for the array fit
   * - cap_array_n126_w12
     - 126
     - 12
     - 6
     - size of node 1's array before predistortion

Transistor tiles
----------------

The input pair and the mirrors are built from one row generator
(``eritile.tiles.mos``). A row is a line of units, each one kit PCell
(sg13_lv_nmos or sg13_lv_pmos) with its fingers side by side and 0.5 µm of
field between units. Every unit's gates are strapped in poly beneath the
diffusion, contacted on each finger and dropped on a Metal1 stub to a
horizontal Metal2 gate track. Every source and drain strip rises on Metal1 to
its own Metal2 track above the diffusion, so a unit joins its nets by the choice
of via alone. A second row is mirrored about the middle of the core, where
the source and drain tracks of both rows meet. Vertical Metal3 columns join
each net's tracks over both rows and carry AC nets to the bottom or top edge.
DC nets leave through a Via3 on Metal4 at the right edge. Metal1 and Metal2
stay inside the tile.

Fingers must be at least 0.3 µm wide and on 10 nm steps, and gates at least
0.3 µm long, because the PCell draws broken devices below that and a gate
needs room for its own contact. Dummies have two fingers, the same finger
width and length, and every terminal on the rail, so LVS drops them as
shorted dummies.

A PMOS row sits in one NWell that covers the whole core. Its tie is an ntap
strip 1 µm tall along the bottom of the core, contacted over its length and
joined to the rail's column. It is drawn from layers rather than the ntap1
PCell, because the PCell's nBuLay turned the well into a separate node in
Magic's extraction, which then missed the tie.

Input pair
----------

``diffpair(width, length, finger_width, sources)`` draws an NMOS pair of two
rows. Row 0 is A B B A and row 1 is B A A B, each with a dummy at both ends,
so both devices have their centroid at the middle of the core in both
directions. The width is per device and must divide into four units of
equal finger count. With ``sources = "joined"`` both devices share S for one
tail. With ``"split"`` each side has its own source net (SP, SN), so a
degeneration resistor and a tail per side can be placed outside the tile.

VSS runs between the two gate tracks and between the two drain tracks. Row 1
takes its tracks in the mirrored order of row 0, so each side has the same
neighbours over the tile. The first track above the diffusion carries more
capacitance to VSS than the others. In an extraction of a variant of
diffpair_w8_l2_split with DP on that track in both rows, DP had 11.7 fF to VSS
and DN 2.0 fF. The source tracks take that place, and the mirrored order
shares the rest equally.

.. list-table:: Ports of the input pair
   :header-rows: 1

   * - Port
     - Layer
     - Edge
     - Net
   * - GP, GN
     - Metal3
     - bottom
     - gates of side A and side B
   * - DP, DN
     - Metal3
     - top
     - drains of side A and side B
   * - S, or SP and SN
     - Metal4
     - right
     - sources
   * - VSS
     - Metal4
     - right
     - dummies, substrate and guard ring

.. list-table:: Signed-off input pairs (``signoff/tiles.toml``)
   :header-rows: 1

   * - Cell
     - W/L per device (µm)
     - Fingers per unit
     - Finger width (µm)
     - Sources
     - Area (µm²)
   * - diffpair_w16_l0p5_joined
     - 16/0.5
     - 4
     - 1.0
     - joined
     - 404
   * - diffpair_w15_l0p5_split
     - 15/0.5
     - 3
     - 1.25
     - split
     - 383
   * - diffpair_w40_l1_split
     - 40/1
     - 4
     - 2.5
     - split
     - 703
   * - diffpair_w8_l2_split
     - 8/2
     - 2
     - 1.0
     - split
     - 612

Each pair's table also holds one operating point, measured by
``make characterise`` with ngspice on the tile's extracted netlist
(``eritile.small_signal``). The gates and drains are held at 0.6 V, a first
run sets 34 µA in each device from ideal tail sources and reads the source
voltage, and a second run holds every port on a voltage source at that point.
gm is the difference of the drain currents for a differential gate voltage
at 1 MHz, and each port's capacitance is the imaginary part of its own
admittance with every other port at AC ground. The step fails if either
drain current of the second run is more than 1 % from 34 µA, or if gm or a
port capacitance is not positive. The table below was written by
``make characterise`` (mos_tt, 27 °C) at this page's commit.

.. list-table:: Pairs at 34 µA a device, gates and drains at 0.6 V (extracted)
   :header-rows: 1

   * - Cell
     - gm (µS)
     - Source (V)
     - GP, GN (fF)
     - DP, DN (fF)
     - Source port (fF)
   * - diffpair_w16_l0p5_joined
     - 572.6
     - 0.224
     - 65.8, 65.7
     - 27.6, 27.5
     - 76.4
   * - diffpair_w15_l0p5_split
     - 555.2
     - 0.223
     - 60.7, 60.6
     - 28.2, 28.0
     - 42.2, 42.3
   * - diffpair_w40_l1_split
     - 628.9
     - 0.273
     - 239.9, 239.8
     - 53.5, 53.4
     - 146.5, 146.6
   * - diffpair_w8_l2_split
     - 279.1
     - 0.126
     - 145.5, 145.4
     - 29.8, 29.7
     - 95.4, 95.5

diffpair_w15_l0p5_split, the plan's starting size, gives 555.2 µS. That is
2.4 % below the 568.8 µS of a lone 15/0.5 µm device at 34 µA on the Devices
page, whose source and bulk are both at the rail, while here the sources sit
0.223 V above the substrate and carry their wire resistance.

With the sources at AC ground, the gate capacitance is the whole Cgg, not
the bootstrapped input capacitance of a degenerated pair. In
``tests/test_small_signal.py`` the same runs on the schematic netlist of
diffpair_w16_l0p5_joined give a gm of 573.4 µS (0.1 % above the extraction,
within the test's 3 %) and 51.1 fF at each gate, so the tile's wiring adds
about 15 fF to each gate and 17 fF to each drain. The same test requires each
extracted gate and drain port to equal the schematic's port plus the table's
wiring from that net to every other net, within 3 % (65.8 fF against 67.2 fF
at GP). The source port is left out of that comparison, because its wire
resistance (about 44 Ω) in series with the devices' conductance (about
1.2 mS) lowers the capacitance that its admittance shows (76.4 fF against
82.6 fF).

Cascoded mirror
---------------

``mirror(kind, (inputs, outputs), width, length, finger_width)`` draws a
cascoded mirror in NMOS or PMOS. Row 0 holds the mirror devices, with their
gates on IN, and row 1 the cascodes, with their gates on VC. The input
cascode's drain is IN, so the input branch biases itself and the cascode
bias comes from outside (a low-voltage cascode). The ratio is a count of
whole units, each of the given width and length in both rows, never an m=
factor. The smaller group sits in the middle of each row and the larger is
split on both sides, so both centroids are at the middle when the larger
count is even. The rail is VSS for NMOS and VDD, also the well, for PMOS.

``tests/test_active.py`` simulates the netlist of each signed-off mirror at
typical with 10 µA into IN, VC 0.55 V from the rail and OUT at 0.6 V, and
requires the output current to be the unit ratio within 3 %. The runs gave
2.010 for mirror_n_1to2_w8_l2 and 1.004 for mirror_p_1to1_w16_l1. With VC
0.75 V from the rail the input cascode falls into triode (IN sits at one
VGS, 0.34 V at this current), and the NMOS ratio rose to 2.06.

.. list-table:: Ports of the mirror
   :header-rows: 1

   * - Port
     - Layer
     - Edge
     - Net
   * - IN
     - Metal3
     - bottom
     - reference current input, mirror gates
   * - OUT
     - Metal3
     - top
     - output
   * - VC
     - Metal4
     - right
     - cascode gates
   * - VSS or VDD
     - Metal4
     - right
     - rail, and for PMOS the well
   * - VSS
     - Metal4
     - right
     - guard ring

.. list-table:: Signed-off mirrors
   :header-rows: 1

   * - Cell
     - Kind
     - Units in:out
     - W/L per unit (µm)
     - Finger width (µm)
     - Area (µm²)
   * - mirror_n_1to2_w8_l2
     - NMOS
     - 1:2
     - 8/2
     - 2.0
     - 757
   * - mirror_p_1to1_w16_l1
     - PMOS
     - 1:1
     - 16/1
     - 2.0
     - 644

Every tile is extracted with wire resistance (``parasitics = "rc"``).
Magic's extresist is known to turn a coupling capacitor into two capacitors
to the substrate, so each transistor and resistor table was compared once
with an extraction with "c" alone. For the three pairs, the NMOS mirror and
both strips the capacitances agreed to within 0.001 fF. Node 1's array is
compared in a test against a copy extracted with "c" alone (Predistortion
page, Characterisation tables). The wire
resistance itself moves the pairs' operating points a little: with "c" alone
gm was 0.1 % (diffpair_w16_l0p5_joined) to 1.8 % (diffpair_w40_l1_split)
higher and the source ports 2 to 6 % larger.

Guard ring
----------

``guard_ring(core, name)`` places a core inside a closed ptap ring tied to
VSS. The ring is 0.78 µm of p+ diffusion under Metal1, with one row of
contacts along its centre line, 0.5 µm outside the core and 0.32 µm inside
the tile's boundary, so the tile grows by 1.6 µm on each side. The core's
ports on Metal3 and Metal4 are carried across the ring to the new boundary.
A core port on VSS drops through a via stack to the ring where it crosses
it, so the core's own VSS and the ring are one net. The ring's own VSS port
is on Metal4 at the lower right corner. A core port on Metal1 or Metal2 is
refused, because it could not cross the ring.

Every tile that holds a MOS device is wrapped in its own ring, and the
Layout checks page describes the check that ``make check-guard-rings`` runs
on each of them. The planted fault guard_ring_removed
(``tests/faults/guard_ring_removed.patch``) builds the pair without its ring,
and the check then fails with "no closed guard ring". The ring is signed off
in guard_ring_wrapper, around one 1/0.5 µm NMOS, because lvs refuses a
schematic without a device.

rppd strip
----------

``rppd_strip(width, length, segments)`` is a p+ poly resistor built from
straight segments of the kit's rppd PCell, each ``width`` by ``length`` µm,
drawn with ``b = 0`` and ``ps = 0.18u``. The segments stand vertically side
by side and are joined in series by Metal1 links between their heads,
alternately at the top and at the bottom, so the strip contains no poly bend.
Adjacent bodies are 0.82 µm apart, which is the SalBlock space of 0.42 µm
(Sal.b) plus the 0.2 µm of SalBlock that the PCell draws on each side of a
body. The strip is placed inside ``guard_ring``, which ties the substrate and
gives the tile its VSS port, and the body terminal of every segment is on
VSS.

A is the bottom head of the first segment. It rises through Via1 and Via2 to
a Metal3 column that leaves by the bottom edge. B is the free head of the last
segment. With an odd segment count that head is at the top, and its column
rises straight to the top edge. With an even count it is at the bottom, and a
Metal2 jog takes it to a Metal3 column beside the last segment that runs up
to the top edge. No Metal3 crosses a resistor body. The two ends leave by
opposite edges on Metal3, so the strip is placed in a column of tiles between
the node that drives it and the node it feeds, in the same way as the
mirror's IN and OUT. The right edge is left to the ring's VSS exit.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Edge
   * - A
     - Metal3
     - bottom
   * - B
     - Metal3
     - top
   * - VSS
     - Metal4
     - right

The width must be at least 0.5 µm and on the 10 nm grid, so that the head
centre, where the port column stands, lies on the 5 nm grid. The length must
be at least 0.5 µm and on the 5 nm grid, and the segment count must be an
integer of at least 1. Any other value (a float or bool count, a non-finite
size) raises ``TileError``.

The netlist holds one instance of the kit's ``rppd`` subcircuit for each
segment, for example ``XR1 A N1 VSS rppd w=1u l=15.5u b=0 ps=0.18u``, with
inner nets N1 to N(n-1). LVS merges the series segments and compares their
summed length, so a lost segment or a length error above 1 % of the total
fails.

The resistance of a strip of n segments is

   R = n · (R_sh · l / w + 2 · r_z / w)

where R_sh is ``rsh_rppd`` of cornerRES.lib (260 Ω/sq at res_typ) and r_z is
``rzspec`` of the rppd subcircuit in resistors_mod.lib (35 Ω·µm for each
head). ngspice gives 1.2 % less for a 1 µm width, because the model takes the
body as 12 nm wider than drawn (6 nm in the subcircuit's ``weff`` and 6 nm
more from ``xw`` of res_rppd). ``tests/test_resistor.py`` compares the formula
with an ngspice operating point of each signed-off cell, from its netlist and
from its extraction, and fails beyond 3 %.

The extracted values below come from ``test_extracted_resistance`` in
``make test``, which runs ``signoff extract signoff/tiles.toml`` on the cell
and simulates the extraction at res_typ with 0.1 V from A to B. The strips
are extracted with wire resistance ("rc"), so the values include about 50 Ω
of heads and links, and the kit's model takes the extractor's contacts into
account (``postsim=1`` on the extracted instances). With "c" alone the same
runs gave 16,209 Ω and 2,639 Ω, and the capacitances of the tables did not
change.

.. list-table:: Signed-off strips
   :header-rows: 1

   * - Cell
     - Width (µm)
     - Length (µm)
     - Segments
     - Formula (Ω)
     - Extracted (Ω)
     - Size (µm)
   * - rppd_strip
     - 1.0
     - 15.5
     - 4
     - 16,400
     - 16,257
     - 11.2 × 20.6
   * - rppd_strip_w1_l10_s1
     - 1.0
     - 10.0
     - 1
     - 2,670
     - 2,677
     - 5.2 × 15.1

rppd_strip is the degeneration resistor between the OTA's split tails, and
rppd_strip_w1_l10_s1 is one unit of the bias core. In the rppd_strip table of
``make characterise``, B has 1.44 fF to VSS, most of it from the Metal3 column
beside the strip, and A and each inner net have about 0.4 fF.

Wiring tiles
------------

The wiring tiles carry every signal of the filter between the OTAs and the
capacitor arrays and hold no device of their own. They follow the floorplan
of the thesis (Chip Planning): each backbone row holds a forward OTA, the DC
route channel and a backward OTA turned half a turn, and the arrays lie
between rows, each behind a comb. An OTA tile is a whole number of unit
columns wide, so that its comb and its array rows have the same width. It
keeps these ports, which ``ota_standin`` reproduces without devices for the
abutment tests:

.. list-table:: Ports of an OTA tile
   :header-rows: 1

   * - Port
     - Layer
     - Edge
     - Offset (µm)
     - Width (µm)
   * - IN_P, IN_N
     - Metal3
     - bottom
     - 0.60 and 3.90 in the pair's column
     - 0.50
   * - OUT_P, OUT_N
     - Metal3
     - top
     - 0.60 and 3.90 in the pair's column
     - 0.50
   * - VSS, VDD
     - Metal4
     - right
     - 1.53, 4.47
     - 0.42
   * - VBN, VCM
     - Metal4
     - right
     - 13.53, 16.47
     - 0.42

The AC pair stands on the spine positions of one unit column, so an OTA's
lines continue straight into a twist, a comb or an array. The DC ports sit at
the rib heights of the first and third unit rows, which lets a unit
capacitor tap each pair (the DC route wrappers below use this), and all four
lie in the lower half of a tile at least 34 µm tall, so the mirrored ports of
the backward OTA never meet them in the channel. A port role is the position
(P or N) for the AC lines and the net name for the DC ports. A wrapper can carry
a DC port on a net of its own (REFERENCE_VSS beside VSS), so the rule is kept by
the assembler, which refuses to join DC ports of different nets, and not by
the tile.

Twist
~~~~~

``twist(columns, column)`` crosses the pair of one column over a height of
one unit row (6.0 µm), which is how a fully balanced OTA multiplies by −1.
Nets are named at the bottom edge, so P leaves the top edge at the N
position. One line climbs a middle track between the two and jogs twice on
Metal4, 1.1 µm below and above the middle, and the other jogs once across
the middle track. The line that turns only two corners runs on 0.3 µm past
its jog on both layers, and this extra metal was chosen so that the two
lines carry the same capacitance: extracted alone (a probe outside CI, with
the bare twist listed in a scratch configuration) the two lines had
0.5220 and 0.5230 fF to the substrate, 0.18 % apart. Wider twists place the
crossing in any column of a row and leave the others empty.

.. list-table:: Ports of the twist
   :header-rows: 1

   * - Net
     - Layer
     - Bottom offset (µm)
     - Top offset (µm)
     - Width (µm)
   * - P
     - Metal3
     - 0.60
     - 3.90
     - 0.50
   * - N
     - Metal3
     - 3.90
     - 0.60
     - 0.50

Combs
~~~~~

``comb(direction, sign, columns)`` joins an OTA's pair to every column of an
array row. Two Metal4 buses run the width of the row, P nearer the OTA, and
each column's spines drop onto them with one Via3 each. The OTA's pair
arrives in column 0 (or the given column). The positive form carries the
OTA's P line to the P bus. The negative form crosses the pair first with the
twist's geometry, so the OTA's P line lands on the N bus. ``comb_out`` has
the OTA below and the array above, and ``comb_in`` is its mirror image with
the array below and the OTA above. Every comb is 5.4 µm tall and
``columns`` × 4.5 µm wide, which is the array's row width.

.. list-table:: Ports of comb_out (comb_in swaps bottom and top)
   :header-rows: 1

   * - Port
     - Layer
     - Edge
     - Offset (µm)
     - Width (µm)
   * - OTA pair (P, N positions)
     - Metal3
     - bottom
     - 0.60 and 3.90 in the pair's column
     - 0.50
   * - P, N of every column
     - Metal3
     - top
     - 0.60 and 3.90 in each column
     - 0.50

DC route
~~~~~~~~

``dc_route(height)`` is the channel between two OTAs, three unit columns
(13.5 µm) wide and as tall as the OTA (36.0 µm by default). VSS, VBN, VCM and
VDD run up the channel on Metal3 and leave by its top and bottom edges, so
channel tiles stack. Each OTA's DC ports meet Metal4 jogs to their lines: the
forward OTA's at the left edge, the backward OTA's at the right edge at the
mirrored heights. The generator refuses port heights whose jogs come closer
than the Metal4 space, a height that a port does not fit, and a set of DC
ports that is not VDD, VSS, VBN and VCM. The first column of the channel is
kept for a termination's feedback pair.

.. list-table:: Channel lines
   :header-rows: 1

   * - Net
     - Centre (µm)
     - Width (µm)
   * - VSS
     - 6.00
     - 2.0
   * - VBN
     - 7.85
     - 0.5
   * - VCM
     - 8.95
     - 0.5
   * - VDD
     - 10.80
     - 2.0

.. list-table:: Ports of dc_route (height H)
   :header-rows: 1

   * - Net
     - Layer
     - Edges
     - Offset (µm)
     - Width (µm)
   * - VSS, VBN, VCM, VDD
     - Metal3
     - bottom, top
     - the line centres above
     - the line widths above
   * - VSS, VDD, VBN, VCM
     - Metal4
     - left
     - 1.53, 4.47, 13.53, 16.47
     - 0.42
   * - VSS, VDD, VBN, VCM
     - Metal4
     - right
     - H − 1.53, H − 4.47, H − 13.53, H − 16.47
     - 0.42
   * - P, N (dc_route_load)
     - Metal3
     - bottom
     - 0.60, 3.90
     - 0.50
   * - N, P (dc_route_load)
     - Metal3
     - top
     - 0.60, 3.90
     - 0.50

The supply lines carry the whole filter, 1.3 mA at the hot fast point
(ff, bcs, 125 °C, 1.32 V). The kit's technology LEF for its standard cells
gives Metal3 an average DC current density of 2 mA/µm, so a 2.0 µm line
carries 4 mA, three times the worst current. Each channel tile is 18 squares
of Metal3, and its extraction gives 1.584 Ω a tile for VSS and VDD and
6.336 Ω for VBN and VCM, the kit's typical 88 mΩ/sq times the squares. The
former hand figure of 1.85 Ω took the deck's high-end 103 mΩ/sq. A tile then
drops 2.1 mV at 1.3 mA. An OTA draws at
most 150 µA through its 0.42 µm jog, a fifth of what the jog can carry.

``dc_route(load=True)`` (dc_route_load) is the same channel, with the same
width and ports, plus a termination's feedback pair on the spine positions
of its first column. The pair enters at the top edge from the OTA's output
node and leaves at the bottom edge to its input node, crossed once, so each
output feeds the opposite input as the thesis asks (Library Maintenance). The
crossing sits in the tallest gap between the left edge's jogs, at 26.2 µm.
In the channel, the line at the N position runs beside the VSS line below
the crossing and the other line above it, so the pair is not balanced
(2.20 and 2.55 fF to VSS in its table); only the twist has a balance
requirement.

The bridge tiles that carry the channel through the array rows and the comb
rows belong to the filter's assembly and are not built yet.

Wrappers and tables
~~~~~~~~~~~~~~~~~~~

lvs refuses a schematic without a device, so each wiring tile is signed off
inside a wrapper (``eritile/tiles/wrappers.py``) that puts kit devices on
every net through characterised device tiles. A wrapper is drawn as parts
15 µm apart, which in the extractions left no coupling between parts (the
``other_parts`` figure of each table is 0.0000 fF). At 5 µm the parts still
shielded each other by up to 0.15 fF a net.

.. list-table:: Wrappers in signoff/tiles.toml
   :header-rows: 1

   * - Wrapper
     - Parts
     - Taken off
   * - comb_in_wrapper, comb_out_wrapper
     - both forms at 4 and 8 columns, each with one array row on its spines
     - cap_array_n4_w4 and cap_array_n8_w8, extracted alone
   * - twist_wrapper
     - the twist under a pair extension and a unit; the same extension and
       unit without the twist; a sense part
     - the second part
   * - dc_route_wrapper
     - two units feeding the channel's left ports through 10 µm Metal4 stubs;
       the same units and stubs without the channel
     - the second part
   * - dc_route_load_wrapper
     - as dc_route_wrapper, with a pair extension and a unit on the feedback
       pair, and the same in the second part
     - the second part
   * - dc_route_line_wrapper
     - two units feeding a channel of one tile, and the same feeding a
       channel of two, each net pinned only at the top of its channel
     - the first channel's resistance, from the second's

``make characterise`` writes each wiring tile's table as its wrapper's
extraction less what is taken off (``eritile/wiring_tables.py``). Magic's rc
extraction keeps a resistor only on the path from a net's pin to its
devices, so a line that has pins at both ends is never measured end to end.
In dc_route_line_wrapper each net has one pin, at the top of its channel,
and one unit, at the foot, and every piece stands clear of the other edges,
so that no second pin appears. The two-tile channel's resistance less the
one-tile channel's is one whole tile of line, including the joint, and it
goes into the dc_route table as its resistance entries.
``test_committed_line_resistance_by_hand`` compares each entry with the
sheet resistance times the squares, to 2 %. A comb's
table keeps what abutting the array row changes, because a comb always faces
an array, and it gives each entry as ``fixed + per_column * columns``,
fitted through the 4 and 8 column parts. The N bus of comb_out has a
negative per-column term to VSS (−0.049 fF), because the comb shields the
array's bottom edge. The twist and the DC route are measured as what they
add to a line that runs on at both ends, because with the unit abutting the
twist directly the lines read 0.35 and 0.45 fF, and most of that difference
was the unit's bottom edge losing its fringe to the substrate.

.. list-table:: Comb tables (``make characterise``, signoff extract of the wrappers, fF)
   :header-rows: 1

   * - Table
     - P to N, fixed
     - P to N, per column
     - P to VSS, per column
     - N to VSS, per column
   * - comb_out_positive
     - 0.019
     - 0.735
     - 0.205
     - −0.049
   * - comb_out_negative
     - 1.032
     - 0.735
     - 0.205
     - −0.049
   * - comb_in_positive
     - −0.001
     - 0.875
     - 0.095
     - 0.061
   * - comb_in_negative
     - 1.014
     - 0.875
     - 0.095
     - 0.061

.. list-table:: Twist and DC route tables (``make characterise``, fF)
   :header-rows: 1

   * - Table
     - Entry
     - Value
   * - twist
     - P to N
     - 0.829
   * - twist
     - P to VSS, N to VSS
     - 0.481, 0.487
   * - dc_route
     - VDD to VSS
     - 3.446
   * - dc_route
     - VBN to VSS, VCM to VSS
     - 3.640, 1.199
   * - dc_route
     - VBN to VCM
     - 2.837
   * - dc_route_load
     - P to N
     - 1.238
   * - dc_route_load
     - P to VSS, N to VSS
     - 2.204, 2.547

The twist's table also records its balance, the largest difference between
the two lines' capacitance to any other net over their mean, which must not
exceed 2 % (``make characterise`` fails otherwise). It is 1.14 %, to VSS. The
P-to-N entry of the twist matches the bare twist's probe extraction (0.829
against 0.828 fF), while each line to VSS reads 7 to 8 % less than the
bare twist, which is the fringe that the line ends lose where the twist abuts the
extension.

The twist and the reference part beside it have one pin a net, at the bottom
edge, so the difference of their rc extractions is the twist's series
resistance: 37.6 Ω on P and 19.6 Ω on N. P jogs twice, through four single
Via3 cuts at 9 Ω each, and N crosses once, through two, so the lines differ
by two cuts. At an OTA input the 18 Ω difference against 22 fF is a phase
of about 0.001°, and at an output it sits in series with a current source,
so the twist keeps single cuts. ``test_committed_twist_resistance_by_hand``
compares both lines with the cuts and the squares of line, to 5 %.

The comb tables hold no resistance. In its wrapper a comb is measured with
its array row, and the row extracted alone is fed from its corner label,
not through the comb, so the row's resistance can't be taken off. The
wrapper's own table gives the resistance from each comb pin through the
comb and its row, 12.1 to 50.2 Ω in comb_out_wrapper and 6.3 to 13.5 Ω in
comb_in_wrapper. A node's series resistance as a whole is measured on the
assembled test nodes of the predistortion-accuracy work.

Sense check
~~~~~~~~~~~

twist_wrapper and comb_out_wrapper hold sense parts: the tile with an
rppd_strip_w1_l10_s1 on each output line, whose far ends are the pins
OUT_P and OUT_N. ``make characterise`` runs ngspice on each wrapper's
extraction with 0.65 V on IN_P and 0.55 V on IN_N and prints
(V(OUT_P) − V(OUT_N)) / (V(IN_P) − V(IN_N)). The strips carry no current, so
the gain must be +1 or −1 within 0.01, and the step fails otherwise
(``eritile/sense.py``). The run that wrote the committed tables gave −1.0000
for the twist, +1.0000 for comb_out_positive and −1.0000 for
comb_out_negative, and each table records its figure.

Abutment cases
~~~~~~~~~~~~~~

``tests/test_wiring.py`` stacks ota_standin, an 8-column twist, an 8-column
positive comb_out and cap_array_n16_w8, which builds, and shows that the
OTA's P output reaches the array's N spines. It also shows three refusals,
each naming both tiles and the port:

.. list-table::
   :header-rows: 1

   * - Case
     - Refused with
   * - comb_out_positive_w7 under cap_array_n16_w8
     - port P_bottom_R0C7 of the array has no partner on the comb
   * - the twist turned a quarter turn
     - port OUT_P_top of ota_standin has no partner on the twist
   * - a dc_route whose VBN port is 1 µm off
     - port VBN_right of ota_standin has no partner on the route

A net group joined across a twist holds both roles, so the assembler names
it after the net of the first placed tile that it contains (OUT_P above).
