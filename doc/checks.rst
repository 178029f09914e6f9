Layout checks
=============

Guard rings
-----------

Extraction and LVS can't see a missing guard ring, so every tile that holds a
MOS device is checked by ``eritile check-guard-rings``
(``eritile.checks.guard_rings``). Each MOS device of the cell must lie inside a
closed ring of substrate contact, the ring must be on VSS, and no point of the
device's Activ may lie farther from the ring than the guard distance.

The cell is read flattened, so devices and rings drawn in subcells and in the
kit's PCells are seen. The check derives these shapes from the drawn layers:

.. list-table::
   :header-rows: 1

   * - Shape
     - Derivation
   * - MOS device
     - each merged polygon of GatPoly AND Activ (one per gate finger)
   * - device diffusion
     - the merged Activ polygon that the gate lies on
   * - substrate contact
     - (Activ AND pSD) NOT NWell NOT GatPoly
   * - ring
     - each merged polygon of substrate contact AND Metal1 that has a hole
       and touches Cont

A device is enclosed when its whole diffusion lies inside a hole of a ring.
A gap of one manufacturing grid (5 nm) in the Activ, pSD or Metal1 of the
ring opens it, and a ring whose pieces meet only at a corner is open as well.
A PMOS device is enclosed by a ptap ring drawn around its NWell. A ring of pSD
Activ inside NWell is not a substrate contact and encloses nothing. An rppd
resistor has GatPoly without Activ, so it is not a MOS device.

The ring's net is traced with ``klayout.db.LayoutToNetlist`` from the
substrate contact through Cont, Metal1 and the via stack up to TopMetal1. The
net must carry a label whose text is exactly VSS, placed on the text datatype
(25) or the drawing datatype (0) of any of these metals. Other labels on the
same net are ignored because a short between nets is found by LVS.

The guard distance is 10.0 µm, and ``--distance`` sets another value above 0
and up to 1000 µm. The ring, grown by a disc of that radius, must cover the
device diffusion, so along a straight edge a device exactly 10.0 µm from the
ring passes and one 10.005 µm away fails. The disc is a 64-sided polygon
inscribed in the circle, with vertices on both axes and both diagonals, so
the check is exact along straight lines, within one grid step on the safe
side along diagonal lines, and at most 0.12 % too strict elsewhere. A vertex
whose nearest grid point lies outside the circle is truncated toward the
centre. Sizing the ring instead would square off a ring corner that
points into the opening and let a device through up to 41 % past the
distance. A device inside several rings passes when one of them is on VSS and
near enough.

Running the check
-----------------

::

   eritile check-guard-rings GDS [GDS ...] [--cell NAME] [--distance UM]

The same command is available as ``python -m eritile.checks.guard_rings``.
Without ``--cell`` the single top cell of each file is checked. Each failing
device gives one line on standard output, naming the cell and the centre of
the gate in µm, and each cell ends with a summary line.

.. list-table::
   :header-rows: 1

   * - Output
     - Meaning
   * - ``CELL: no closed guard ring around the MOS device at (X, Y) um``
     - no ring encloses the device, or the ring around it is open
   * - ``CELL: guard ring not on VSS around the MOS device at (X, Y) um (on NET)``
     - every enclosing ring is on another net or on no labelled net
   * - ``CELL: guard ring too far from the MOS device at (X, Y) um (more than D um)``
     - a VSS ring encloses the device, but part of its Activ lies beyond the distance
   * - ``guard rings: N of M devices in CELL pass``
     - summary of one cell

The exit status is 0 only when every device of every file passes. Otherwise
it is 1. A file that is missing or is not a readable GDS, a file with no top
cell or with several and no ``--cell``, an unknown ``--cell``, a cell with no
MOS device and a cell that has MOS devices but no pSD, Cont or Metal1 shape
are each reported in one line on standard error, and the status is 1. A cell
without a MOS device is an error because the check is only run on tiles that
hold one. A usage error, such as a distance out of range, ends with status 2.

``make check-guard-rings`` builds the views and runs the check on the GDS of
every tile that the build makes with a MOS device in it (``eritile tiles
--mos``). The [[fault]] guard_ring_removed of signoff/tiles.toml applies
``tests/faults/guard_ring_removed.patch`` to a copy of the project, which
builds the input pair without its ring, and requires this target to fail and
print "no closed guard ring". In ``signoff run signoff/tiles.toml`` it does.

Wide-line spacing
-----------------

Rules M1.e, M1.f, Mn.e and Mn.f set a larger space beside a wide metal line.
The kit's KLayout deck, which signoff's drc check runs, reports them where a
narrow line faces a wide one, but not between two wide lines or across a
notch of one wide line, in flat or in deep mode. Its metal1 and metaln
tables were run on drawn pairs of each kind to find this. The capacitor
unit's landing and bottom plate are two such wide lines.
``eritile check-wide-spacing`` (``eritile.checks.wide_spacing``) judges every
case of these four rules on Metal1 to Metal5.

.. list-table:: Rules, with the values read from the kit's rule file
   :header-rows: 1

   * - Rule
     - Layers
     - Line wider than (µm)
     - Parallel run over (µm)
     - Min. space (µm)
   * - M1.e
     - Metal1
     - 0.30
     - 1.0
     - 0.22
   * - M1.f
     - Metal1
     - 10.0
     - 10.0
     - 0.60
   * - Mn.e
     - Metal2 to Metal5
     - 0.39
     - 1.0
     - 0.24
   * - Mn.f
     - Metal2 to Metal5
     - 10.0
     - 10.0
     - 0.60

The values come from sg13g2_tech_default.json in the kit's KLayout DRC rule
decks, the file the deck itself reads, with the keys M1_e, M1_e_w and M1_e_cr
and so on. The cell is read flattened and each layer merged. A line is wide
where an opening of the layer by half the rule's width keeps it, so a line of
exactly 0.39 µm is not wide and one of 0.395 µm is. Every pair of facing
edges closer than the rule's space, in the space or in a notch of one
polygon, is a violation when the part of either edge that bounds a wide line
faces the other edge over more than the run. A narrow line beside a wide stub
is therefore judged over the stub's length alone.

The run is judged for each pair of edges, as in the kit's deck. A jog in the
facing edge, even of 5 nm, splits the run, so two runs of 0.9 µm on either
side of it pass where the whole 1.8 µm would fail. tests/test_wide_spacing.py
keeps that case as a listed miss.

::

   eritile check-wide-spacing GDS [GDS ...] [--cell NAME] [--rules JSON]

Each violation gives one line on standard output, and each cell ends with a
summary line.

.. list-table::
   :header-rows: 1

   * - Output
     - Meaning
   * - ``CELL: RULE at (X, Y) um: S um of space over a run of R um beside a line wider than W um, less than D um``
     - one pair of facing edges, located at the centre of the pair
   * - ``wide-line spacing: N violations in CELL``
     - summary of one cell

The exit status is 0 only when no cell has a violation. A missing or
unreadable GDS file, a file with no top cell or with several and no
``--cell``, an unknown ``--cell`` and a cell with no shape on Metal1 to
Metal5 are each reported in one line on standard error, and the status is 1.
So is a rule file that is missing, is not JSON or lacks a positive number for
one of the twelve keys, and a ``PDK_ROOT`` without the kit.

``make check-wide-spacing`` runs the check on the GDS of every tile that the
build makes (``eritile tiles``). ``tests/test_wide_spacing.py`` runs it on
the same files, so ``make test`` fails on a violation. The same test applies
``tests/faults/landing_too_close.patch`` to a copy of the package, which draws
the capacitor unit's Metal5 landing 0.21 µm from the bottom plate, and
requires one M5.e violation in each unit.
