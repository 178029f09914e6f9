Constant-gm bias
================

The filter's corner is f = G/(2π·C·k), so every OTA's G must follow 1/R of an
on-chip rppd resistor while the capacitors follow the MIM. The cgm_bias cell
does this with a regulated beta multiplier whose reference device has its gm
set by one rppd unit, and hands the OTAs two voltages on the DC channel: VBN,
the gate voltage of every tail unit, and VCM, the common-mode reference of
every CMFB. eritile/tiles/cgm_bias.py describes the cell and writes its
netlist. Its layout, with the extraction and the benches on it, follows with
the bias tile.

Connections
-----------

The cell meets the foot of the DC channel on the channel's own Metal3 lines,
so VBN and VCM reach every OTA by abutment.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Function
   * - VSS
     - ground, and the reference of VBN
   * - VBN
     - gate voltage of every tail unit (4/2 µm, two fingers) in the OTAs
   * - VCM
     - common-mode reference of the OTAs' CMFB, near 0.58 V
   * - VDD
     - supply, 1.08 to 1.32 V

Circuit
-------

The reference device MN1 and four copies of it in parallel (MN2) form the
multiplier with K = 4, and one rppd unit of 1 × 10 µm (2.64 kΩ) sits in the
source of the copies. Two PMOS mirrors of eight units each (MP1, MP2) feed
the two branches from VBP. In the square law the loop sets the reference
device's gm to 2·(1 − 1/√K)/R = 1/R, so a pair biased from the same current
at the same density has its gm, and with its degeneration its G, follow 1/R.

An amplifier holds the drain of the copies (ND) at the drain of the reference
(NG), so both mirrors work at the same VSD and the supply drops out of the
current. Its input devices MA1 and MA2 (1/5 µm) have a hundredth of the
reference device's W/L and no tail, with their gates on ND and NG, so at the
core's gate voltage they carry about 0.21 µA each. They work into a PMOS
mirror (MP3, MP4, 0.8/2 µm) at the current density of the core's mirror
units, and MA2's drain is VBP itself. When the current runs high, ND rises,
MA1 pulls the mirror's diode down, MP4 raises VBP, and the current falls. A
30 × 30 µm MIM capacitor from VBP to VDD holds VBP to VDD during a supply
step.

The loop has two high-impedance nodes, VBP and ND, and the feedforward from
VBP through MP1, NG and MA2 adds a right-half-plane zero that falls with the
capacitance on ND. With the amplifier first drawn (5/2 µm inputs on a whole
mirror unit) the loop crossed unity near 12.5 MHz with 4.5° of phase margin
at typical and −2.5° at ff, bcs, −40 °C, 1.32 V, and no size of CC could
help, because a sixfold CC moved the crossing only from 12.5 to about
7.5 MHz. The loop is therefore compensated twice. The amplifier's
transconductance is a hundredth of the core's, which moves the crossing down
by about 20 dB of loop gain, and CM, an 18 × 18 µm MIM capacitor from ND
(top plate) to VBP, makes ND a low-impedance node above the crossing so that
the zero and the ND pole no longer eat the margin. The compensation adds 324 µm² of MIM to the
900 µm² of CC, and the amplifier's four devices shrink from 60 to 13.2 µm²
of gate.

The start-up is an inverter of a weak long PMOS (MSP, 0.5/20 µm, its gate on
VSS) and a 10/2 µm sense device on NG (MSN). While NG sits near ground its
output SU is high and MS pulls VBP down. Once the core carries current, MSN
holds SU within 25 mV of ground and MS is off. In a scratch run at five
points the inverter tripped at an NG of 0.10 V (ss, wcs, 125 °C, 1.08 V) to
0.28 V (ss, bcs, −40 °C, 1.32 V), 55 and 59 mV under the operating NG at the
two cold points tried. Near zero current the four copies sink more than the reference
at the same gate voltage, so on the nominal models the amplifier itself
also pulls VBP down from the zero state, and the cell leaves zero even
without MS (tests/test_cgm_bias.py keeps that case as a listed miss). An
offset of 8 to 30 mV at the amplifier's input, 5 to 17 σ of the pair's
mismatch, gives the core a stable zero state, so MS is kept.

With the first compensation the start-up relaxed when the cell was let go
from zero at −40 °C: the current overshot past the inverter's trip point,
MS let go, the loop rang back below it and MS pulled again, every 38.5 ns
for as long as the run lasted. With the loop's margin above 73° the current
settles on its first approach, and the cell reaches its operating point from
zero at every grid point.

MS is now 0.5/2 µm, sixteen times weaker than the first 2/0.5 µm device.
Its gate sits within 25 mV of ground in operation, and at 125 °C on the ff
models the short device leaked about a tenth of a microampere out of VBP,
half the new amplifier's current, which held ND 17 to 25 mV above NG at the
ff points at 125 °C and raised the highest VCM of the ff, bcs sweep from
0.595 to 0.600 V. The 0.5/2 µm device leaves 3.6 to 5.1 mV there and 0.3 mV
at typical, and it still sinks several
microamperes from VBP during a start, many times what the amplifier can
source. The weaker pull alone also stops the relaxation in gear runs of the
first compensation, so the test that shows the start benches failing on a
relaxing cell uses the cell as it first landed, with the 2/0.5 µm device
(tests/faults/landed_bias.patch).

VBN is a diode of four tail units fed by three mirror units, so each OTA tail
of sixteen units carries 1.5 times the core current (30.8 µA at typical).

VCM is a share of the VBE of the kit's npn13G2, taken across an rppd divider
(R1, 100 µm, and R2, 147 µm, both 0.5 µm wide), plus two mirror units of the
core current driven into the divider's tap. The VBE share falls with
temperature and the current term rises, so VCM stays within 0.570 and
0.605 V over the grid and moves about 2 mV with VDD. A 20 × 20 µm MIM
capacitor holds VCM to VSS against the CMFB sense gates.

.. list-table:: Devices of cgm_bias (eritile/tiles/cgm_bias.py, CHOSEN)
   :header-rows: 1
   :widths: 34 30 12 24

   * - Device
     - Size (µm)
     - Count
     - Function
   * - MN1, MN2_0 to MN2_3
     - NMOS 40/2, 8 fingers
     - 1 and 4
     - reference and its copies
   * - R0
     - rppd 1 × 10
     - 1
     - sets gm
   * - MP1, MP2, MPO, MPB, MPV units
     - PMOS 10/2, 4 fingers
     - 8, 8, 3, 3, 2
     - mirrors from VBP
   * - MA1, MA2
     - NMOS 1/5
     - 2
     - amplifier inputs
   * - MP3, MP4
     - PMOS 0.8/2
     - 2
     - amplifier mirror
   * - CC
     - MIM 30 × 30
     - 1
     - VBP held to VDD
   * - CM
     - MIM 18 × 18
     - 1
     - Miller capacitor, ND to VBP
   * - MSP, MSN, MS
     - PMOS 0.5/20, NMOS 10/2, NMOS 0.5/2
     - 3
     - start-up
   * - MD0 to MD3
     - NMOS 4/2, 2 fingers
     - 4
     - VBN diode
   * - Q1
     - npn13G2, Nx = 1
     - 1
     - VBE for VCM
   * - R1, R2
     - rppd 0.5 × 25 and 0.5 × 24.5
     - 4 and 6 in series
     - VCM divider
   * - CV
     - MIM 20 × 20
     - 1
     - VCM decoupling

Operating point at typical
--------------------------

From tests/test_cgm_bias.py (the cell alone at tt, typ, 27 °C, 1.2 V) and
the start-up bench's preset point.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Value
   * - core current (MN1)
     - 21.03 µA
   * - NG and ND
     - 0.2720 and 0.2722 V
   * - VBN
     - 0.282 V
   * - VCM
     - 0.581 V
   * - OTA tail current
     - 30.8 µA a side
   * - cell supply current
     - 64.3 µA (43.4 to 104.9 µA over the grid)

How it was sized
----------------

The figures in this section come from scratch runs on the kit's models made
while the cell was sized. They are not kept, and the study and the rows
below measure the chosen cell again.

The plan's bench stand-in for the bias (ideal mirrors, the 4× device's drain
at VDD) ran 34 µA in the core. With the drain held at NG by the amplifier the
same devices run 22 µA, because the 0.5 µm copies lose their drain-induced
barrier lowering, so the mirror ratio to the tails was set at 1.5 (three
units into four diode units, against sixteen tail units) to keep the OTA's
tails near their studied current.

VCM was the hardest part. The OTA's least saturation margin was read at each
of the 21 grid points with VCM swept as an ideal source from 0.50 to 0.675 V
and VBN from the cell. The window that keeps 50 mV everywhere is narrow when
hot: the tails at ss, bcs, 125 °C want VCM above 0.598 V and the cascodes at
ff, bcs, 125 °C, 1.08 V want it below 0.596 V, and at the slow corner the
window is 0.566 to 0.625 V. Generators built from an NMOS VGS plus a current
through rppd either followed the threshold by ±45 mV or, scaled to 0.58 V,
drifted by 215 mV over temperature, because the constant-gm current rises
about 0.4 % a kelvin. The HBT's VBE is set by the kit's single HBT corner
and falls about 1.3 mV a kelvin, and a share of it plus the rising current
term leaves VCM within 0.570 and 0.605 V over the grid, a little higher at
bcs, which is the direction the tails need.

The first loop was judged by the peaking of VBN for a current injected into
ND, and the 30 × 30 µm capacitor left at most 0.3 dB of it at every grid
point. That figure said nothing of the margin, which a double injection at
VBP later found to be 4.5° at typical. The amplifier's size and CM were then
chosen on that loop gain at the 21 grid points with scratch decks that are
not kept: with CM the least margin went from 55° to 73° for an amplifier on
a hundredth of the core current, a Miller capacitor of 0.5 to 1 pF on the
first amplifier left 7° to 12°, four times the area of the amplifier's
inputs or of its mirror cost about 7° each, and twice its current about 15°. A further 0.1 pF on ND and 20 fF on AD, standing for wiring,
took the least margin from 73° to 69°. The loop bench and the study measure
the chosen cell again.

The first sizing (reference 10/0.5 µm, mirror unit 5/1 µm) gave σ(G)/G of
0.98 % over 20 samples at typical. Runs with the mismatch of all but one
group of devices switched off (mm_ok = 0) split it as 0.48 % from the core,
0.29 % from the two mirrors, 0.20 % from the OTA, 0.17 % from the VBN diode,
0.11 % from the output mirror and 0.08 % from the amplifier and start-up.
Every core device and mirror unit was then made four times larger at the
same W/L (reference 40/2 µm, mirror unit 10/2 µm), which brought the figure
to 0.34 %.

Sign-off rows
-------------

signoff/bias.toml lists cgm_bias with ``layout = ""`` until its tile is
drawn, so the tool holds each row's schematic item to it and the row itself
stays on signoff/pending. startup and startup_swing run both ramps (1 µs and
100 µs) at every corner with −40 and 125 °C and 1.08 and 1.32 V, 24 runs.
startup_from_zero and its swing row run the same grid released and on a
100 ns ramp. bias_loop_margin runs at every corner with −40, 27 and 125 °C
and 1.08, 1.2 and 1.32 V, 27 runs, so the typical point itself is among
them. The track bench sweeps −40, 27 and 125 °C and 1.08, 1.2 and 1.32 V
inside the deck at each corner. The figures are those of
``signoff run signoff/bias.toml`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 40 18 20

   * - Row
     - Figure
     - Limit
     - Schematic
   * - startup (locked)
     - supply current 20 µs after the ramp over the preset operating point
     - 0.95 to 1.05
     - 1.000 in all 24 runs
   * - startup_swing
     - peak-to-peak supply current over the start-up bench's last
       microsecond, over the operating point's
     - at most 1 %
     - at most 1.9·10⁻⁶ %
   * - startup_from_zero
     - supply current 10 µs after release from the zero state over the
       preset operating point
     - 0.95 to 1.05
     - 1.000 in all 24 runs
   * - startup_from_zero_swing
     - peak-to-peak supply current over the last microsecond of that run
     - at most 1 %
     - at most 3.8·10⁻⁶ %
   * - bias_loop_margin
     - phase margin of the loop at VBP, one OTA attached
     - at least 45°
     - 73.2° (fast, −40 °C, 1.32 V) to 82.6°
   * - bias_loop_margin_ladder
     - phase margin of the loop at VBP with the seven OTAs of the ladder
       cell on it, 12 points
     - at least 45°
     - 73.2° (fast, −40 °C, 1.32 V) to 82.7°
   * - ladder_cm_decay
     - growth a microsecond of the ladder nodes' common-mode envelope after
       a kick, greatest node, 12 points
     - at most 0.5
     - at most 1.54·10⁻⁷ (a bound: no swing above 10 µV)
   * - bias_kick_margin
     - margin implied by the ringing after a kick into VBP, at typical
     - at least 45°
     - 76.3° (no ringing)
   * - gm_tracking (locked)
     - largest change of G·R over temperature and supply at a corner
     - at most 3 %
     - 0.49 % to 1.21 %
   * - gr_product
     - G·R over its typical design value, at the sweep point farthest from it
     - 0.98 to 1.02
     - 0.9845 (slow) to 1.0030
   * - gr_mismatch (stretch)
     - σ/mean of G·R over 20 samples at typical
     - at most 0.0028
     - 0.0048, missed

The OTA's own rows now run on the OTA biased by cgm_bias and are tabled in
doc/ota.rst. ota_supply holds at most 128.9 µA per OTA at ff, bcs, 125 °C,
1.32 V against 150 µA.

Loop gain and stability
-----------------------

The loop bench (benches/bias_loop.sp with eritile.loop_gain as the sign-off
command) measures the loop gain at VBP by double injection with one OTA
attached as on the tracking bench. The cell is a black box to a deck, so the
command opens the loop in a copy of the netlist that the tool hands it: every
MOS drain or source on VBP (MP4, MA2 and MS) moves to a return node, so the
amplifier's output lies on one side of the cut and the mirror gates, CC and
CM on the other. A voltage source in the cut and a current source into the
gate side give the voltage and current loop gains Tv and Ti in two AC runs
from 10 Hz to 1 GHz, and T = (Tv·Ti − 1)/(Tv + Ti + 2) (Middlebrook's double
injection), which holds whatever each side of the cut loads the other. The
phase margin is read at every crossing of unity and the least is the figure.
A loop gain that is not above unity at 10 Hz, that is still above unity at
1 GHz or whose phase at 10 Hz is more than 90° from zero is refused. On an
extraction the drains sit on pieces of VBP (VBP__*), which the command moves
together, so the wire between those pieces is left out of the loop.

.. list-table:: Loop gain on the schematic, one OTA attached
   :header-rows: 1
   :widths: 34 22 22 22

   * - Point
     - Phase margin
     - Crossing
     - Gain at 10 Hz
   * - tt, typ, 27 °C, 1.2 V
     - 77.0°
     - 0.82 MHz
     - 59.2 dB
   * - fast, −40 °C, 1.32 V (least)
     - 73.2°
     - 1.15 MHz
     - 62.2 dB
   * - fast, 125 °C, 1.08 V (greatest)
     - 82.6°
     - 0.61 MHz
     - 49.1 dB

The kick bench (benches/bias_kick.sp) is the second simulation of that
margin. From the operating point a 20 nA step of current goes into VBP, and
VBP is followed for 2 µs with trapezoidal integration at 0.5 ns. Each swing
between turning points after the first is half a period of the ringing, so
the ratio of successive swings is exp(−πζ/√(1 − ζ²)) of the dominant pole
pair, whatever zeros the path into VBP adds, and the damping ζ gives the
margin of the second-order loop ωn²/(s(s + 2ζωn)). The overshoot past the
final value is printed too, but it is not used, because a step into the
loop node settles to a small offset and its overshoot does not follow the
second-order formula. At typical the repaired loop shows no ringing above
0.1 % of the kick, so ζ is taken as 1 and the implied margin is 76.3°
against 77.0° from the loop bench. With the first compensation (the fault
patch below) the kick rings at 12.5 MHz with 0.884 of each swing left after
the next, and the two benches give 4.50° and 4.54°.

A transient with gear integration is never taken as evidence of stability
here. Gear integration adds damping that grows with a mode's frequency
times the time step, so with a step of several nanoseconds it removes a ring
at 12 MHz that
trapezoidal integration at 0.5 ns shows for good. The first compensation
read an IDD ratio of 1.0000 on the start-up bench with gear at 10 ns while it
oscillated. Stability is judged by bias_loop_margin and by the trapezoidal
kick, and the start-up benches, which keep gear with a 10 ns step for run
time, only show that the current reaches its operating point. Their swing
rows still fail a relaxation, which gear does not hide.

The fault bias_loop_undercompensated applies
tests/faults/bias_loop_undercompensated.patch, the first amplifier without
CM, and must fail bias_loop_margin (caught at −2.5°, fast, −40 °C, 1.32 V),
and bias_loop_undercompensated_kick must fail bias_kick_margin (4.5°).

Seven OTAs on the cell
----------------------

Every other bench has one OTA on the cell, so none of them can see a loop
that closes through the seven OTAs of the filter. The ladder cell
(eritile/tiles/ladder.py) is a schematic test assembly of the nodal model's
topology: the seven OTAs of the plan's OTA table on one cgm_bias, twists
where the couplings of the nodal model have a sign of −1, and one cap_cmim
device from P to N at node 1, node L and node 3 and on each side between
nodes 1 and 3 for the zero. Each device is sized on the kit's typical MIM
model from the node file's half-circuit capacitance less what the OTAs'
ports put on the node (1031.1, 906.6, 1065.6 and 231.8 fF), as a square.
It has no layout and is listed in signoff/bias.toml with ``layout = ""``.

The kick bench (benches/ladder_kick.sp) starts from the operating point,
drives 5 µA for 20 ns into every node side at 200 ns, and follows the
common mode of the three nodes to 2.2 µs with trapezoidal integration at
0.5 ns. eritile/ladder_kick.py takes each node's peak-to-peak swing over
seven windows of 0.25 µs from 0.45 µs and fits the growth of the envelope a
microsecond over the last four. A swing under 10 µV, ten times ngspice's
default voltage tolerance, is not resolved, so once a node's envelope stays
under it the figure is the bound that the fall from the kick's excursion
to 10 µV sets. The post refuses a node that swings more than 1 % of its
kick before the kick, or a kick under 1 mV. ladder_cm_decay takes the
greatest of the three nodes and holds it to at most 0.5 a microsecond at
every corner with −40 and 125 °C and 1.08 and 1.32 V.
bias_loop_margin_ladder is bias_loop_margin with the seven OTAs on the cell
(benches/ladder_loop.sp, the same double injection at VBP), at the same 12
points rather than the 27 of the one-OTA row, for CI time.

With the repaired bias the common mode decays at all 12 points. The kick
moves it by 26 to 33 mV, and every node is under 10 µV from 0.7 µs on, so
each figure is a bound: ``signoff run signoff/bias.toml`` reads
0.93·10⁻⁷ to 1.54·10⁻⁷ a microsecond over the 12 points. With the first
compensation (tests/faults/bias_loop_undercompensated.patch applied to a
copy) the envelope grows at the −40 °C points, by 1.7 to 6.8 times a
microsecond at tt and ff in scratch runs and by 7.79 times at ff, bcs,
−40 °C, 1.32 V through the post, as design review finding 42 saw (7.7).
tests/test_ladder.py runs that point with the patched cell and checks that
the figure lies above the row's limit as signoff/bias.toml gives it.

The cause is the bias loop's compensation (finding 31), not the seven OTAs.
The loop's margin with the ladder on the cell equals the one-OTA figure
within about 0.1°. ``signoff run signoff/bias.toml`` reads 73.2° (fast,
−40 °C, 1.32 V) to 82.7° over its 12 points, against 73.2° to 82.6° with
one OTA over 27, and with the first compensation scratch runs read
−0.8° and −2.6° at −40 °C and +4.4° at typical, against −0.7°, −2.5° and
+4.5° with one OTA. The first compensation let the loop ring at 12 to
15 MHz, and that ring reaches every node by two paths, VBN through the
OTAs' tails and output mirrors and VCM through the MPV mirror from VBP,
which is why finding 42 needed ideal copies of both to stop it. The
repair of the bias loop removed the oscillation, so no further change to
the circuit was made. VCM's impedance at 10 to 20 MHz and the CMFB's own
margin were not measured on their own.

Started by a 1 µs supply ramp from 0 V at ss, wcs, −40 °C, the ladder fails
the filter's start-up row (ellip3:spec:startup on signoff/pending): in
scratch runs of the cell on a ramped supply, with gear integration at 5 ns,
the nodes' common mode is left in a large-signal oscillation of 0.49 to
1.10 V peak to peak, and 20 µs after the ramp the supply current reads 0.777
(1.08 V) and 0.869 (1.32 V) of its operating point's. Five of 40 MOS
mismatch samples at tt, −40 °C, 1.08 V fail the same way (0.790 to 0.925).

The ladder's differential response at the same 12 points and at typical,
from benches/ladder_ac.sp through ``make ladder-study``
(eritile/ladder_study.py), reads f−3dB, ripple and stopband as the nodal
model does. f−3dB lies about 5 % under the nodal model's (9.173 MHz against
9.674 MHz at typical), because the OTA's port capacitance as measured in
finding 36 (about 150 fF at an output and 47 fF at an input) exceeds the
119.0 and 22.4 fF the node file subtracts. tests/test_ladder.py compares
the typical f−3dB with the nodal model given the OTA's measured G, phase
and go within 8 %, and checks the DC gain (0.4987 in both).

.. include:: ladder_response.rst

Start from zero
---------------

The start bench (benches/bias_start.sp) lets the cell go from its zero state,
VBP at VDD and NG and ND at ground, held while the transient's first point is
solved. With ramp = 0 the supply is already up, and with ramp = 100 ns it
rises from 0 V. The supply current 10 µs later is compared with the
operating point that the deck solves with NG preset near its working value,
and the peak-to-peak current over the last microsecond must stay within 1 %
of it. The start-up bench reads the same swing over its own last
microsecond.

A test deck in tests/test_cgm_bias.py shows that the start-up device is
needed. A source in series with MA1's gate makes the amplifier see ND 30 mV
lower than it is, which gives the core a zero state. Released with the
supply up at typical, slow and fast, the cell without MS (the deliberate
test bug tests/faults/start_up_removed.patch) stays below 0.2 % of its
operating current, and with MS it reaches it. On a 100 ns ramp the offset
alone does not hold every point at zero, because the ramp itself kicks the
core at the hot fast points, so the test uses the release.

The same file starts the cell from zero at the six points where the first
start-up relaxed (all five pairings at −40 °C, 1.32 V and ff, wcs, −40 °C,
1.08 V), three of which are crossings that the sign-off corners don't hold,
and runs both start benches on the cell as it first landed at ff, bcs,
−40 °C, 1.32 V, where the start bench reads a swing of 397 % and the
start-up bench on a 100 ns ramp 403 %.

The track bench prints G·R itself. G is read as on the OTA's ac bench (0.5 V
on each input side in opposite phase, the outputs held at a copy of the
cell's VCM, at 1 MHz), and R is a separate rppd unit of the core's geometry,
printed at the same temperature. That reference resistor carries no
mismatch (mm_ok = 0), because it stands for the resistor's corner value,
while the core's own resistor keeps its mismatch. The typical design value of
G·R is kept in benches/bias_typical.toml, written by ``make bias-study``.

Study
-----

``make bias-study`` (eritile/bias_study.py) runs the track bench at the five
pairings of MOS and passive corner (tt and typ, ss and wcs, ff and bcs, and
the crossings ff and wcs, ss and bcs), the start-up bench at every pairing
with −40 and 125 °C, 1.08 and 1.32 V and both ramps, and an operating point
of the cell at each of the 21 grid points for its saturation margins and
its own supply current. Its tables are on the bias study tables page.

Over the five pairings G·R stays between 0.9839 (ss, bcs) and 1.0062
(ff, wcs) of its design value of 0.26625, and over the 21 grid points it moves
−1.61 % to +0.48 %. The largest drift within one pairing's sweep is 1.21 %
(ss, wcs), so the crossings meet the bounds of gr_product and gm_tracking as
the corners do. All 40 start-up runs end within 4·10⁻⁷ of the preset
point's current, and so do the 42 starts from zero, which settle within
6.0 µs (ff, bcs, 125 °C, 1.08 V, 100 ns ramp). The loop's phase margin is
73.2° to 83.9° over the 21 points, least at ff, bcs, −40 °C, 1.32 V. VCM
lies between 0.571 and 0.605 V, the tails keep at least
183 mV of VDS and VDD − VBN is at least 0.726 V.

Leaving out the diode-connected devices, the start-up inverter and the four
MN2 copies, every device of the cell is at least 149 mV above VDS,sat (MP4 at
ff, wcs, 125 °C, 1.32 V). MN2 works at VDS = VGS, because the amplifier holds
its drain at NG, so it is saturated as a diode is. The PSP model's VDS,sat
lies above that VGS by up to 34 mV at ff, wcs, 125 °C, where the core runs in
weak inversion, as the study run committed with eritile/bias_study.py, which
still judged MN2, tabled. The cell draws 64.3 µA at typical and at most
104.9 µA (ss, bcs, 125 °C, 1.32 V), above the plan's 100 µA at the hot
points. With seven OTAs at 128.9 µA the hot fast point (ff, bcs, 125 °C,
1.32 V) comes to about 1.00 mA against the specification's 1.5 mA.

Cross-checks
------------

tests/test_cgm_bias.py compares the core current at typical with a second
calculation. The multiplier sets the reference device's gm to
2·(1 − 1/√K)/R, so a lone diode-connected copy of the reference device is
swept, and the current at which its gm reaches that value, with R from the
rppd unit alone (2639.2 Ω), is the hand figure: 20.12 µA against 21.03 µA in
the cell, within 5 %. The square-law form 2/(µCox·(W/L)·R²)·(1 − 1/√K)², with
µCox·W/L fitted to the same sweep between 0.45 and 0.55 V, gives 10.68 µA,
about half, because the core works in moderate inversion (VGS − VT near
60 mV). The same test file checks the preset operating point against the
design values: ND within 2 mV of NG (0.2 mV), VCM within 20 mV of 0.58 V
(0.581 V) and VBN between 0.20 and 0.35 V (0.282 V). tests/test_ota.py checks
that each tail carries 1.5 times the core current within 3 %.

tests/test_loop_gain.py runs the loop bench's two AC runs on a loop of linear
elements (a VCCS into an RC node, a second VCCS back into the cut, RC loads
on both sides of it), whose loop gain is g1·Z1·g2·(ZA ∥ ZB) in closed form, and the
double injection matches it within 10⁻⁴ at every frequency. The kick is held
against the loop bench at typical as the section above says.

Still open
----------

- The cell's layout, its extraction and the benches on the extraction (the
  bias tile), and the rows on signoff/pending until then.
- σ(G·R) reads 0.48 % against the budget's 0.28 %. It read 0.34 % before
  the repair, and adding CM alone, a capacitor with no effect at DC, moved it
  to 0.48 % because every later device draws other samples. Twenty samples
  don't estimate σ better than about ±16 %, so the figure is a draw, and
  the core and the VBN diode are still the next devices to enlarge.
- The cell draws up to 104.9 µA at the hot points against the plan's 100 µA.
- The ladder cell carries the seven OTAs at schematic level with single MIM
  devices for its arrays. The ladder kick and its loop margin must be run
  again once the OTA takes its bias as a current and on the extracted
  tiles.
- No layout-level figure yet. The loop bench takes extracted netlists, but
  wiring on ND and AD lowers the margin (0.1 pF and 20 fF took it from 73°
  to 69° in a scratch run), so the bias tile must measure it again.
