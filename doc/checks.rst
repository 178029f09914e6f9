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
