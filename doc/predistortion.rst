Predistortion
=============

Every ladder node is a differential pair of nets with a floating capacitor
array across it. The OTA ports on the node, the array's own ribs and spines
and the plates of its units all add capacitance, so the array is made smaller
by exactly that amount and the node as a whole lands on the prototype's value.
This follows *Automatic Synthesis of VLSI Layout for Analog Continuous-time
Filters*, Chapter II, OTACC, do_fs(G,C), equation (2).

Half-circuit convention
-----------------------

All arithmetic is done on the half circuit of the node. A capacitor across the
pair counts twice. A capacitor from one side to ground counts once, and the
two sides are averaged, because a differential drive sees the mean of the two.
For any set of table entries the half-circuit value is therefore

   C_half = 2 · C(P, N) + (C(P, VSS) + C(N, VSS)) / 2

Unit-count rule
---------------

``eritile.predistort.size`` computes

   N = (C_requested − C_io − C_routing) / (C_unit + C_unit,parasitic)

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Term
     - Source
   * - C_requested
     - the prototype's value of the node, as a half-circuit capacitance
   * - C_io
     - the OTA ports on the node and any fixed load (the 50 fF per side of
       the next stage on node 3)
   * - C_routing
     - the array's ribs and spines from the array table, as a fixed part and
       a part per row of the chosen row width
   * - C_unit
     - twice the model capacitance of one 2.5 × 2.5 µm cap_cmim at the
       typical corner, 2 × 9.775 fF = 19.55 fF
   * - C_unit,parasitic
     - what one unit adds over a null site, averaged over both orientations

C_routing depends on N through the number of rows, ceil(N / row width), so N
is iterated from the count that ignores every parasitic until it no longer
changes. Each count is rounded to the nearest whole unit, and exactly half a
unit rounds up. The iteration stops with an error after 20 steps. In practice
this happens only where the node sits on a row boundary: the count that fills
the last row rounds to one more unit, whose extra row of ribs rounds it back.
The error names the node and the counts it swung between, and the node is
given another row width.

A request at or below the parasitics already on the node (C_io and the fixed
part of the routing) is refused with an error that names the node and both
values. A request just above that point gives N = 0, which the report shows.

The uncompensated build, which ``ellip3_uncompensated`` will use, runs the
same rule with C_io, C_routing and C_unit,parasitic set to zero. It is chosen
by ``eritile size --uncompensated`` and never changes the predistorted build.
Its realised value still counts every parasitic, so its report shows how far
the node lands from the request without predistortion.

Characterisation tables
-----------------------

``make characterise`` runs ``signoff extract`` on every cell that a sign-off
configuration lists and the build makes, and writes one table for each under
characterisation/. It then fits the array family table (below) from the unit
and array cells. Every table starts with a line that says it is generated and
names the command. Cells listed but not built yet get no table and are named
in the step's output. The step fails, and writes nothing, when an extraction
is missing, a card can't be parsed, a node belongs to no net of the tile, a
resistor joins two nets, or wire resistors appear where the configuration
extracts capacitance alone. .ci/run checks that the regenerated tables are
identical to the committed ones.

A tile table holds the capacitance between every two port nets and from each
port net to VSS, in fF. Magic's ``untied_substrate`` and node 0 count as VSS.
Where a tile is extracted with ``parasitics = "rc"``, Magic splits a net into
pieces (``NET__n``) joined by wire resistors. The pieces are folded back into
their net for the capacitance, and the table adds one resistance for each net:
the largest resistance from the net's port node to any of its pieces, in ohm.
A net inside the tile, with no port, is named in lower case by Magic and is
matched to the tile's net regardless of case. Every tile of
signoff/tiles.toml is extracted with "rc". The one exception is
cap_array_n126_w12_c, the same array as cap_array_n126_w12 under another
name, extracted with "c" alone. Magic's extresist can fold a floating
coupling into two capacitors to the substrate, so
``test_committed_array_coupling_rc_against_c`` holds the two tables against
each other. They agree to 0.0001 fF (P to N 308.980 fF in both).

The tables of the input pairs also hold one operating point, with gm, the
source voltages and the capacitance at each port, measured by ngspice on the
extraction (Tiles page, Input pair).

LVS merges series resistors before it matches nets, so the nodes between the
segments of an rppd, rhigh or rsil chain come back under Magic's own names.
The step walks the chain in the extraction and in the tile from each port
that ends it, and gives those nodes the tile's net names (N1, N2 and so on).
A node that signoff ties to ground through an Rfloat card is left out with
its capacitors. In an rppd strip these nodes are the resistor bodies, whose
capacitance the kit's rppd model already holds.

Capacitor array table
---------------------

The array table (characterisation/cap_array.toml) models each capacitance of
an array of ``rows`` by ``columns`` sites as

   fixed + per_row · rows + per_column · columns + per_site · rows · columns
   + per_unit_p · units_p + per_unit_n · units_n

where units_p and units_n count the units whose top plate is on P and on N.
The edges of the array account for the per-row and per-column terms, a site
with its ribs and spines for per_site, and the plates of a unit for the
per-unit terms. The fit uses the two single units and the ten arrays of
signoff/tiles.toml, from 1 × 1 to 11 × 12 sites. The values below are those
that ``make characterise`` wrote into the committed table.

.. list-table:: Array table (fF)
   :header-rows: 1

   * - Term
     - P to N
     - P to VSS
     - N to VSS
     - Half circuit
   * - fixed
     - −0.0301
     - −0.0152
     - −0.0189
     - −0.077
   * - per_row
     - −0.7753
     - 0.4627
     - 0.4653
     - −1.087
   * - per_column
     - −0.5332
     - 0.3083
     - 0.3102
     - −0.757
   * - per_site
     - 0.8019
     - 0.1727
     - 0.1809
     - 1.781
   * - per_unit_p
     - 1.7989
     - 0.1677
     - −0.0140
     - 3.675
   * - per_unit_n
     - 1.6630
     - 0.0038
     - 0.1678
     - 3.412
   * - worst residual
     - 0.0852 (n7_w4)
     - 0.0135 (n60_w12)
     - 0.0142 (cap_unit_n)
     -

The edge terms from P to N are negative because a site on the edge of an
array lacks a neighbour, either the next column's spine 0.7 µm away or the
next row's rib. The spines of adjacent columns dominate the P-to-N wiring,
which is why an array site carries about twice the P-to-N coupling of a lone
unit tile.

.. list-table:: Extracted cells (fF, ``make characterise``)
   :header-rows: 1

   * - Cell
     - Rows × columns
     - P to N
     - P to VSS
     - N to VSS
   * - cap_unit_p
     - 1 × 1
     - 1.209
     - 1.091
     - 0.926
   * - cap_unit_n
     - 1 × 1
     - 1.209
     - 0.926
     - 1.091
   * - cap_array_n4_w4
     - 1 × 4
     - 7.198
     - 2.726
     - 2.726
   * - cap_array_n8_w8
     - 1 × 8
     - 15.181
     - 4.992
     - 4.992
   * - cap_array_n7_w4
     - 2 × 4
     - 14.665
     - 4.035
     - 4.237
   * - cap_array_n8_w4
     - 2 × 4
     - 16.549
     - 4.222
     - 4.222
   * - cap_array_n9_w4
     - 3 × 4
     - 20.831
     - 5.523
     - 5.381
   * - cap_array_n16_w4
     - 4 × 4
     - 35.254
     - 7.211
     - 7.211
   * - cap_array_n24_w6
     - 4 × 6
     - 54.454
     - 9.892
     - 9.892
   * - cap_array_n40_w8
     - 5 × 8
     - 93.148
     - 15.098
     - 15.098
   * - cap_array_n60_w12
     - 5 × 12
     - 141.690
     - 21.492
     - 21.492
   * - cap_array_n126_w12
     - 11 × 12
     - 308.980
     - 42.383
     - 42.395

In the half circuit a unit in the middle of an array therefore adds
19.55 fF of MIM, 3.54 fF of plate parasitics and 1.78 fF of ribs and spines,
about 25 fF in all. The wiring is 27 % of the MIM, and the rule must take it
out.

Series resistance
-----------------

An array's wire resistance enters the filter as phase. Each array table
therefore holds, under ``[series]``, the effective series resistance from P
to N at 10 MHz and the phase ω·R·C that it costs the node
(``eritile/series_resistance.py``). ngspice drives P of the rc extraction
with N held at AC ground, and the current is taken in the N source, so the
plates' capacitance to the substrate stays out of the figure. The resistance
is the real part of the impedance and the capacitance follows from its
imaginary part, so C includes the MIM. The array table fits both the
resistance and the phase to the same model as the capacitances, under
``[[series]]``.

.. list-table:: Series resistance at 10 MHz (``make characterise``)
   :header-rows: 1

   * - Cell
     - R (Ω)
     - C (fF)
     - ω·R·C (mdeg)
     - Mesh estimate (Ω)
   * - cap_unit_p, cap_unit_n
     - 8.70
     - 10.98
     - 0.34
     - 8.31
   * - cap_array_n4_w4
     - 4.58
     - 46.30
     - 0.76
     - 4.44
   * - cap_array_n8_w4
     - 6.15
     - 94.75
     - 2.10
     - 5.79
   * - cap_array_n16_w4
     - 7.01
     - 191.65
     - 4.84
     - 6.74
   * - cap_array_n24_w6
     - 6.70
     - 289.05
     - 6.97
     - 6.23
   * - cap_array_n60_w12
     - 7.15
     - 728.19
     - 18.74
     - 6.75
   * - cap_array_n126_w12
     - 7.31
     - 1540.63
     - 40.53
     - 6.99

The resistance hardly grows with the array. Each unit's plates reach the
ribs through three Via4 (9 Ω each in the kit's Magic extraction deck) and
the top plate also through two TopVia1, about 7 Ω for a lone unit, and the
ribs and spines of a larger array spread the current over many such stacks
while adding their own length. Magic feeds each net at one pin, the rib
label at the array's lower-left corner, so the figure is the one for an
array fed from a corner. In the filter the combs feed every spine, which
can only lower it. The resistance fit is poor (worst residual 2.27 Ω, on
cap_array_n4_w4) because the resistance is not linear in rows and columns.
The phase fit, which the build report uses, leaves 1.0 mdeg at most
(cap_array_n40_w8), because the phase follows the capacitance.

``tests/test_series_resistance.py`` compares the extracted resistance with a
second estimate. It builds each net's mesh of ribs, spines and vias from the
tile geometry and the deck's sheet resistances (88 mΩ/sq for Metal3 to
Metal5, 18 mΩ/sq for TopMetal1, 9 Ω a Via3 or Via4, 2.2 Ω a TopVia1), feeds
it at the lower-left rib label, and takes wᵀKw, where K is the mesh's
resistance matrix to the feed and w each unit's share of the capacitance.
The estimates in the table above lie 3 to 8 % under the extraction. The
plan's probe of the 126-unit array gave about 7 Ω and 0.04°, as here. The
test's bar is 15 %, which a factor of two or a lost net can't meet. The
phase at node 1's array (0.041°) is far inside the OTA's phase budget, but
the compiler adds it to the node's phase all the same.

Build report
------------

``make`` sizes the nodes of eritile/filters/ellip3_nodes.toml and prints
build/predistortion.txt and build/predistortion_uncompensated.txt. The node
file holds the plan's backbone values (G/ω0 = 1.651 pF) and port estimates of
the starting OTA candidate (22.4 fF at an input, 119.0 fF at an output). The
ladder synthesis and the OTA's characterisation replace both. The combs,
twist and DC route have tables now (Tiles page, Wrappers and tables), and
they join the nodes when the assembled nodes are measured against them. Node
L uses rows of 11, because rows of 12 put it on a row boundary.

.. list-table:: Report of ``make`` on this node file (half circuit, fF)
   :header-rows: 1

   * - Node
     - Build
     - Units
     - Rows
     - Requested
     - Parasitic
     - Realised
     - Error
   * - node_1
     - predistorted
     - 84
     - 7
     - 2464.0
     - 832.2
     - 2474.4
     - +0.423 %
   * - node_3
     - predistorted
     - 86
     - 8
     - 2464.0
     - 790.6
     - 2471.9
     - +0.321 %
   * - node_L
     - predistorted
     - 73
     - 7
     - 2096.0
     - 662.5
     - 2089.7
     - −0.301 %
   * - node_1
     - uncompensated
     - 126
     - 11
     - 2464.0
     - 1062.2
     - 3525.5
     - +43.1 %
   * - node_3
     - uncompensated
     - 126
     - 11
     - 2464.0
     - 993.2
     - 3456.5
     - +40.3 %
   * - node_L
     - uncompensated
     - 107
     - 10
     - 2096.0
     - 838.5
     - 2930.4
     - +39.8 %

The report's last column is the phase ω·R·C of each node's array at 10 MHz,
from the array table's phase fit: 26.2, 27.9 and 23.0 mdeg for nodes 1, 3 and
L of the predistorted build, and 40.5, 40.5 and 33.9 mdeg for the
uncompensated one.

The parasitic column holds C_io, the routing and the plate parasitics of the
units. The remaining error of the predistorted build is the rounding to whole
units, up to half a unit (about 12.5 fF, 0.5 % of a node). The filter compiler
will choose floor or ceiling for every array jointly to bring it down.

Cross-checks
------------

``tests/test_predistort.py`` writes out a hand calculation of node 1 of
tests/cases/predistortion/ from the coefficients of the array table and
compares every step with the rule: the half-circuit terms, C_io = 401.8 fF, the counts 106, 81 and 83
with 9, 7 and 7 rows, and a realised 2459.23 fF. The uncompensated count of
126 in 11 rows and its realised 3537.40 fF are worked the same way.

``tests/test_rib_estimate.py`` compares per_site from P and from N to VSS
with an estimate from the tile's drawn geometry and the kit's layer stack
(the ITF file of the kit's parasitics folder). A finite-difference solution
of the cross-section gives the capacitance per µm to the substrate of a
Metal3 spine among the spines of its neighbours (24.1 aF/µm) and of a Metal4
rib among its neighbours (23.9 aF/µm). One site holds 6.0 µm of spine and
3.5 µm of rib clear of the spines, 0.228 fF in all, of which 0.049 fF is the
parallel-plate part. The table holds 0.170 fF from P and 0.180 fF from N, 0.75
and 0.79 of the estimate, inside the test's bar of 0.7 to 1.3, which a table
off by a factor of two in either direction fails. The same solver gives
61.7 aF/µm for a lone 0.42 µm Metal4 line, against 67.9 aF/µm from Sakurai
and Tamaru's closed form. A probe outside the tests, on arrays of null tiles
12 and 16 sites a side that were extracted once and not kept, put an inner
site at 0.196 fF, so the estimate stands about 15 % above Magic inside an
array and the fitted per_site term a further 13 % below that, where the edge
terms take part of the site's share.

Open points
-----------

- The same-layer coupling of a table is not yet compared with the kit's
  sidewall coefficient (pending row ``eritile:crosscheck:sidewall``).
- The active, wiring and OTA tiles have no tables yet (pending rows
  ``eritile:characterisation:active``, ``:wiring`` and ``:ota``).
- Whether the tables of tiles characterised one by one add up on an abutted
  node is not measured yet.
