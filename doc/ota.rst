OTA
===

The OTA is the only transconductor of ellip3. It is a fully balanced
transconductor with its own common-mode feedback, and all seven OTAs of the
filter (A_in, A_rs, A_l1, A_l3, A_b1, A_b3, A_rl) are the same tile, so its
small-signal figures and parasitics are characterised once. Every ladder node
is both an OTA input and an OTA output, so inputs and outputs sit at the same
common mode.

The OTA is not built yet. It arrives with release 2, and its topology is left
to a schematic study at the start of that release, together with the bias
scheme. The study is held to the requirements below and keeps its tables in
this manual with the runs that made them. The requirements come from
*eritile architecture* (section OTA) and from finding 15 of the design review
page of this manual. Figures given as reasons are that plan's estimates or
come from the short runs on the kit's models recorded in *Design review of
the architecture*. The study replaces them with its own.

Connections
-----------

The tile follows the edge conventions of every tile in the library.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Edge
     - Signals
   * - bottom
     - differential AC input pair
   * - top
     - differential AC output pair
   * - right
     - VDD, VSS, VBN and VCM, taken from the DC route channel by abutment

The compiler takes G, the output conductance go, the phase of G at 10 and
22 MHz and the capacitance at each port from the tile's characterisation table
(ngspice AC runs on the extracted netlist at its operating point). It sizes
the arrays from the typical column, and the other corners feed the f−3dB
budget.

Requirements
------------

Every requirement holds at the typical, slow (ss, wcs, 125 °C, 1.08 V) and
fast (ff, bcs, −40 °C, 1.32 V) corners and at every combination of −40 and
125 °C with 1.08 and 1.32 V. The hardest crossing for headroom and current is
ff, bcs, 125 °C, 1.08 V, and the hardest for threshold is ss, −40 °C. The
supply current limit is set at ff, bcs, 125 °C, 1.32 V, where a constant-gm
bias carries about 1.73 times its typical current.

.. list-table::
   :header-rows: 1
   :widths: 26 34 40

   * - Requirement
     - Value
     - Reason
   * - G at typical
     - about 100 µS, as characterised
     - sets the arrays (G/ω0 = 1.651 pF at the 9.64 MHz design centre)
   * - G·R change from typical, over corners, temperature and supply
     - at most ±2 %
     - the corner-dependent share of the f3db row's ±4 % slack
   * - G/go, or the residual loss after any cancellation
     - at least 100
     - at 100, ripple rises 0.17 dB and f−3dB falls 0.8 %
   * - phase of G from 10 to 22 MHz
     - small enough that the ladder with the characterised G(f) and go keeps
       ripple at or below 0.6 dB at every corner (about 1° at 22 MHz)
     - 11° at 22 MHz gave 1.9 dB of ripple in the nodal model, and
       predistortion can't absorb a phase error
   * - saturation margin
     - VDS ≥ VDS,sat + 50 mV for every device
     - a folding source that left saturation at 1.08 V and 125 °C took G/go
       down to 9
   * - supply current, CMFB included
     - at most 90 µA at typical and 150 µA at ff, bcs, 125 °C, 1.32 V
     - keeps the filter under 1.3 mA at its worst point, against the
       specification's 1.5 mA
   * - input capacitance per port
     - at most 100 fF
     - keeps the parasitic share of node 1 near 10 %
   * - output and input common mode (VCM)
     - 0.60 V ± 20 mV, independent of VDD
     - VDD/2 (0.54 V at 1.08 V) takes the tail's headroom, and 0.70 V takes
       the PMOS side's
   * - CMFB phase margin
     - at least 45° with every OTA of a node connected and that node's
       common-mode load
     - see Common mode below
   * - HD3 of A_in at 200 mVpp differential and 1 MHz
     - at most −40 dBc (stretch row)
     - a plain pair at gm/Id 13 gave −35 dBc, so A_in needs degeneration or
       another linearisation

Common mode
-----------

The capacitor arrays float between P and N, so they add nothing to a node's
common-mode capacitance. A node's common mode is loaded only by its
parasitics (about 0.25 pF per side at node 1, estimated from the plan's
figures), and it is driven by the CMFB loops of every OTA whose output lands
on it.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Node
     - OTAs driving it
     - CMFB loops in parallel
   * - 1
     - A_in, A_rs, A_b1
     - 3
   * - L
     - A_l1, A_l3
     - 2
   * - 3
     - A_b3, A_rl
     - 2

A single OTA tile with one CMFB and a test load therefore says nothing about
the stability of the assembled node, and the differential ac rows can't see
it. The phase margin must be met with every OTA of the node connected and the
node's real common-mode load, at every corner and crossing. It is checked on
the extracted ellip3 by the project's own gating row cm_step, a common-mode
step after which the overshoot of every node's common mode must be at most
25 %. A second-order loop reaches that overshoot near 45°.

Where the margin can't be reached in the OTA, part of a node's floating array
can be moved to ground to load the common mode. A floating part Cf is replaced
by a grounded array of 2·Cf on each side, which keeps the node's differential
capacitance and adds 2·Cf to each side's common-mode load. That part takes
four times the MIM area.
