Design review
=============

ellip3 is a 10 MHz third-order elliptic low-pass filter on IHP SG13G2. Every
ladder node is a differential pair of nets with a capacitor array across it,
driven by fully balanced OTAs with their own common-mode feedback, and a
constant-gm bias makes G follow 1/R of an rppd resistor so that the corner
tracks R·C. The arrays are predistorted so that each node, parasitics
included, holds the capacitance of the ladder prototype.

The plan (*eritile architecture*) was reviewed before any design work, in a
first pass (findings 1 to 9) and a second pass on the revised OTA and bias
(findings 10 to 14), both recorded in *Design review of the architecture*.
Their figures come from the short runs on the kit's models and on a nodal
model of the ladder recorded there. Finding 15 comes from a second review of
the plan in which nothing was simulated, and its figures are estimates worked
from the plan's own numbers. Findings 16 to 20 come from a third pass on the
first OTA and bias candidates, worked by reading and by arithmetic on a nodal
model of the ladder. The fourth and fifth passes (findings 21 to 30) are not
entered here yet. Findings 31 to 36 and 42 come from a review of the landed
bias cell and OTA with loop-gain, transient and mismatch decks of the
reviewers' own, and the rest of that review (findings 37 to 41) is not
entered here yet.

First pass
----------

.. list-table::
   :header-rows: 1
   :widths: 4 42 8 46

   * - No.
     - Failing case
     - Severity
     - Fix
   * - 1
     - **OTA gain too low.** A simple pair at VCM runs its input devices at
       VDS = VGS and reached G/go of only 11 to 17 with L = 0.5 µm and 24
       with L = 2 µm. The ladder then showed 1.03 to 1.30 dB of ripple and
       an f−3dB 3 to 7 % low, and even G/go = 25 left 0.84 dB.
     - high
     - G/go ≥ 100, or the same residual loss after cancellation, is an OTA
       requirement at every corner and crossing, and the characterised go
       is part of the sympy reference. The folded cascode first proposed
       was withdrawn after findings 10 and 11, and the topology is left to
       the release-2 study.
   * - 2
     - **shunt_units_halved escapes ripple and stopband.** Halving node 1's
       array leaves ripple at 0.66 to 0.85 dB and stopband at 29.7 to
       31.0 dB on the ideal ladder, and ripple at 0.86 to 0.95 dB with G/go
       of 100 to 50. Only f−3dB moves (+6.1 to +6.7 %), which fails the
       f3db row at the fast corner alone.
     - high
     - The entry stays on spec:ripple, as the requirements name it, and is
       listed as a miss if the run confirms the analysis. A second entry
       (shunt_units_halved_f3db) with the same patch must fail spec:f3db.
       The prototype is left as it is, because a design is never made
       weaker to catch a fault.
   * - 3
     - **gm-R servo without a workable ΔV.** The replica's large-signal gm
       stays within 2 % of its small-signal value only up to about 15 mV,
       while a 16/0.5 µm pair has a 3σ offset near 6 mV, a 39 % error in
       G. An offset error under 2 % needs ΔV near 290 mV.
     - high
     - The servo on an undegenerated replica is dropped. The beta-multiplier
       with a degenerated OTA that replaced it was broken by finding 13, so
       the release-2 study picks the bias from measured candidates, with a
       servo on a degenerated replica of several input stages still open.
   * - 4
     - **f−3dB slack oversubscribed.** Rounding by half a 38 fF unit moved
       f−3dB by 1.0 % on node L alone. With a 2 % servo error and the shift
       from OTA loss, the slow end fell to 7.41 MHz and the fast end rose to
       12.61 MHz.
     - medium
     - Fixed terms are taken out at typical by the compiler (characterised
       G, OTA loss in the reference). Every array uses one 2.5 × 2.5 µm
       unit, so rounding stays under 0.26 %, and only corner-dependent terms
       share the 4 % slack. The datasheet gives the measured budget.
   * - 5
     - **OTA operating point inconsistent, HD3 far off.** A 16/0.5 µm pair
       at G = 100 µS runs at 3.5 µA per side (gm/Id 28), not at the planned
       20 to 25 µA tail, and gave −19 dBc of HD3 at 200 mVpp. A 1.5/0.5 µm
       pair at gm/Id 13 reached −35 dBc, and doubling G changes neither.
     - medium
     - Device sizes come from the kit's own figures, A_in gets degeneration
       or another linearisation, and the budget is about 90 µA per OTA at
       typical and 150 µA at the hot fast point.
   * - 6
     - **Tail collapses with VCM at VDD/2.** At 1.08 V a VCM of VDD/2 is
       0.54 V. At the hot slow corner, which needs the most current, the
       tail kept 7 to 46 mV, the bias railed and f−3dB fell to 7.34 MHz.
     - high
     - VCM is held independent of VDD, at 0.60 V ± 20 mV since finding 11.
       Current is sized at the hot corners and VGS at ss, −40 °C, and the
       benches print VDD − VBN and every tail's VDS.
   * - 7
     - **Start-up row passes a railed bias.** With no regulated state, the
       transient and the .nodeset operating point settle on the same rail,
       idd_ratio reads 1.00 and the row passes. The bias configuration had
       no other row.
     - medium
     - The locked gm_tracking row holds G·R drift to 3 %. The startup bench
       also prints VDD − VBN and checks the .nodeset point against the
       design values.
   * - 8
     - **CI time scaled the wrong way.** Steps planned as 20 minutes on 8
       cores take about 80 minutes on 2 cores, past the 60-minute limit.
     - medium
     - Every step is budgeted on 2 cores (48 minutes in all, table below).
       One extracted ellip3 start-up transient is timed as soon as the
       filter exists, start-up transients use a bounded time step, and
       ``.ci/run`` fails a step that overruns.
   * - 9
     - **Wiring tiles block release 1.** signoff's lvs refuses a schematic
       without a device, so bare dc_route, comb, twist and cap_null cells
       would hold permanent 'tool:' rows and ``signoff run --release`` could
       never pass. A probe showed that ``signoff extract`` does extract a
       wire-only cell, but only one that a configuration lists.
     - medium
     - Wiring tiles are signed off inside wrappers that put one device on
       every port net, and only the wrappers are listed. A wiring tile's
       table is its wrapper's extraction less the wrapper devices' own
       characterised part. cap_null needs no wrapper, because it is signed
       off inside the cap_array cells that complete a last row with it.

Second pass
-----------

The fixes of findings 1, 3 and 5 had put a folded-cascode, source-degenerated
OTA and a beta-multiplier bias into the plan. The second pass ran short
simulations of that revision on the kit's models and broke it, so the plan now
states requirements (see the OTA page of this manual) and leaves both
topologies to a schematic study at the start of release 2. The study must
answer each of these findings.

.. list-table::
   :header-rows: 1
   :widths: 4 42 8 46

   * - No.
     - Failing case
     - Severity
     - Fix
   * - 10
     - **Excess phase of the folded cascode.** A degenerated 24/2 µm pair
       with 16/1 µm PMOS lagged 5.1° at 10 MHz and 11.3° at 22 MHz (input
       Cgs about 0.44 pF, folding pole near 180 MHz). The nodal ladder then
       showed 1.9 dB of ripple and an f−3dB 10 % high.
     - high
     - The phase of G at 22 MHz (about 1°) is an OTA requirement, because
       predistortion can't absorb a phase error. Short-channel devices and
       a phase-lead capacitor across R_deg are directions for the study,
       and the characterised phase goes into the table and the reference.
   * - 11
     - **PMOS side does not fit hot at low supply.** At 1.08 V and 125 °C,
       VDD − VCM = 0.43 V left the folding source out of saturation. G/go
       fell to 22 (ss, wcs) and 9 (ff, bcs), and reached only about 70 even
       with 64/1 and 48/1 µm PMOS.
     - high
     - ff, bcs, 125 °C, 1.08 V is a sizing point, VCM is 0.60 V ± 20 mV,
       and every device must stay 50 mV above VDS,sat.
   * - 12
     - **Degeneration factor out of reach.** An 8/2 µm pair at 30 µA gave
       gm of 197 to 333 µS. A degeneration factor x = 3 at G = 100 µS then
       needs 62 to 124 µA, or a 24/2 µm pair with three times the gate
       capacitance.
     - high
     - The plan fixes no size and no x. The study states gm/Id, current
       and input capacitance for the device it chooses.
   * - 13
     - **G·R tracks to 3 %, not 2 %.** The beta-multiplier's gm·R ran
       −9.5 % to +8.4 % and the degenerated OTA's G·R −3.0 % to +2.9 %,
       because the input pair and the reference device differ in VSB and
       VDS and the supply moves the multiplier by ±1.3 %. The tails' output
       resistance, close to R_deg/2, caps x. The f3db row then fails at
       7.47 and 12.52 MHz.
     - medium
     - A G·R change of at most ±2 % from typical to every corner and
       crossing is a requirement, and the study chooses the bias among
       measured candidates. If none meets it, f3db stays the principal risk
       and the bias trim DAC of a later release is the remedy. No row is
       weakened.
   * - 14
     - **Worst current is hot, and the mirror fault breaks the OTA.** A
       constant-gm bias carried 1.73 times its typical current at ff, bcs,
       125 °C, 1.32 V, which took the planned 0.80 mA to 1.38 mA. Doubling
       only the tails pushed 60 µA into a 45 µA folding source, so the OTA
       lost its operating point instead of doubling G.
     - medium
     - The budget is at most 0.75 mA in total at typical and 150 µA per OTA
       at the hot point. bias_mirror_doubled doubles the whole bias of every
       OTA, and its expected figure is taken from a run before the entry is
       written.

A concern that ``signoff extract`` can't write a netlist for a cell without
devices was checked by the same probe as finding 9 and did not hold. Only the
listing requirement of finding 9 remains.

Second review
-------------

The plan contains no common-mode stability test, and the finding below holds
for it as written. The loop gain assumes 100 µS of common-mode
transconductance in each OTA's CMFB and the equivalent pole of the plan's
folded-cascode candidate.

.. list-table::
   :header-rows: 1
   :widths: 4 42 8 46

   * - No.
     - Failing case
     - Severity
     - Fix
   * - 15
     - **Common mode of a node left to its parasitics.** The arrays float
       between P and N, so node 1's common mode sees only about 0.25 pF per
       side while three CMFB loops (A_in, A_rs, A_b1) drive it together.
       Their unity-gain frequency is 300 µS/(2π · 0.25 pF), about 190 MHz.
       The folded-cascode candidate lags 11.3° at 22 MHz (a pole near
       110 MHz), and with one more pole near 200 MHz the loop crosses near
       115 MHz with about 14° of phase margin. A single-tile test sees one
       CMFB and a different load, and the ac rows are differential and
       linearised, so they pass even if the common mode oscillates.
     - high
     - The OTA requirements add a CMFB phase margin of at least 45° with
       every OTA of a node connected and that node's real common-mode load,
       at every corner and crossing. A gating row of the project's own,
       cm_step, goes into signoff/ellip3.toml. It is a common-mode step on
       the extracted ellip3 at every corner and crossing, with the
       common-mode overshoot of every node at most 25 % (a second-order loop
       reaches that near 45°).
       Part of a floating array can be split into two grounded arrays to
       load the common mode.

Third pass
----------

The candidates of release 2 were probed on the kit's models before the OTA
study, and the revised plan then gained a binding mismatch row for f3db and a
fault on node L. The figures below are the plan's and the probes'. Where the
OTA study has measured the same quantity again, the coverage table names it.

.. list-table::
   :header-rows: 1
   :widths: 4 42 8 46

   * - No.
     - Failing case
     - Severity
     - Fix
   * - 16
     - **The first OTA candidate breaks the supply row.** It drew 136 µA at
       typical against a budget of 90 µA. Seven of them and the bias's 78 µA
       come to 1.03 mA at typical, and at the bias probe's hot fast ratio of
       1.54 each OTA takes 209 µA at ff, bcs, 125 °C, 1.32 V, so the filter
       would draw 1.58 mA against the specification's 1.5 mA.
     - high
     - The OTA is sized for about 34 µA a tail with x near 4, and it must
       draw at most 90 µA at typical and 150 µA at the hot fast point, CMFB
       included. The bias issue measures the current again with the real
       bias.
   * - 17
     - **No budget term for the phase of G.** A lead of 1° at 22 MHz lowers
       f−3dB by about 1 %. The candidate went from +0.83° at typical to
       +4.67° at the slow corner, which alone takes the slow f−3dB from
       7.81 to 7.49 MHz, and the ripple limit would let 1.6° to 3.1°
       through.
     - high
     - The change of the phase of G at 22 MHz from its typical value must
       stay within ±0.5° at every corner and crossing, and it is a term of
       the f−3dB budget. The compiler centres the design with the typical
       G(f).
   * - 18
     - **Rounding and mismatch understated.** Half a unit is 0.40 % of nodes
       1 and 3, 0.47 % of node L and 2.1 % of a 24-unit zero array, so with
       the sensitivities the worst rounding is 0.60 %, not 0.26 %. The
       largest of 8 mismatch samples sits at 1.4 σ only at the median, and
       2.5 σ covers it with 90 % confidence.
     - medium
     - Floor or ceiling is chosen jointly for every array (under ±0.07 %),
       σ(G·R) is held to 0.28 %, and the worst-case sum is stated as
       overrunning the slack, so the rows decide.
   * - 19
     - **The node-L fault does not halve L2.** Node L's array is only 87 to
       90 % of the node, so halving its units leaves L2 at 0.55 to 0.565 and
       ripple at 0.90 to 1.10 dB, not the 1.18 dB of halving the whole node.
     - medium
     - The expected ripple is computed on the reference with the realised
       counts at every corner before the entry is written. A miss is listed,
       and the filter is not changed to catch it.
   * - 20
     - **bias_mirror_doubled barely caught with degeneration.** With x = 6.1,
       doubling every OTA's current raises G by only 4.3 to 7.6 %, so only
       the fast corner at −40 °C, 1.32 V would fail, and a healthy fast
       corner 1.2 % low would let it pass.
     - medium
     - The fault doubles the mirror that feeds the K× device inside the
       constant-gm core, in the direction that lowers the reference gm, so
       G falls 25 to 30 %. Doubling the output mirror is kept as a second
       entry, bias_output_doubled, listed as a miss if it passes.

Review of the landed bias
-------------------------

The cell that first landed met its tracking and start-up rows on the
schematic, but its loop had never been measured, and its start-up benches use
gear integration with a 10 ns step.

.. list-table::
   :header-rows: 1
   :widths: 4 42 8 46

   * - No.
     - Failing case
     - Severity
     - Fix
   * - 31
     - **The bias loop oscillates when cold.** The loop gain at VBP with one
       OTA attached had +4.1° of phase margin at typical (crossing near
       12.6 MHz) and −1° to −2.7° at −40 °C. With trapezoidal integration at
       0.5 ns the start-up deck rang at 12.4 MHz for good at ff, bcs,
       −40 °C, 1.32 V, while gear integration at 10 ns damped the ring and
       read an IDD ratio of 1.0000.
     - high
     - The amplifier runs on a hundredth of the core current and a Miller
       capacitor from ND to VBP splits the loop's two high-impedance nodes
       (Constant-gm bias page). The project's row bias_loop_margin holds at
       least 45° from an AC double-injection bench, and stability is judged
       by that row and a trapezoidal kick, never by a gear transient. The
       landed compensation is kept as a deliberate test-bug patch.
   * - 35
     - **The start-up relaxes when let go from zero at −40 °C.** Released
       from the zero state with the supply up, the cell toggled its start-up
       node every 38.5 ns and drew 119 to 573 µA for as long as the run
       lasted at all five pairings at −40 °C, 1.32 V and at ff, wcs, −40 °C,
       1.08 V. The locked 1 µs and 100 µs ramps locked, so the start-up
       bench could not see it.
     - high
     - The relaxation was the loop of finding 31 ringing through the
       start-up's threshold, and it is gone with the new compensation. MS
       is also made sixteen times weaker, because its leakage at 125 °C
       offset the new amplifier. The
       project's row startup_from_zero lets the cell go from zero with the
       supply up and on a 100 ns ramp, and a swing row fails any current
       that still moves over the last microsecond. A test deck with 30 mV
       at the amplifier's input shows that the start-up device is needed.
   * - 32
     - **G is three times more sensitive to the VSS drop than planned.**
       Raising the OTA's VSS against the bias cell's lowers G by 0.395 %/mV
       at typical, 0.248 at ff, bcs, 125 °C, 1.32 V, 0.296 at ss, wcs,
       125 °C, 1.08 V and 0.518 at ss, bcs, −40 °C, 1.08 V, against the
       plan's 0.13 %/mV, because the tails take VBN as a voltage from the
       cell. Row g_spread's ±0.2 % then allows about 0.4 mV at the far OTA.
     - high
     - The bias is distributed as currents, one line an OTA, into a diode of
       tail units inside every OTA tile, so the drop no longer enters G. VCM
       stays a voltage.
   * - 33
     - **The landed OTA is far larger than the floorplan's frame.** 1,346 µm
       of MOS width and 16 rppd segments put the tile at 5,000 to
       12,000 µm², against the plan's 1,200 µm².
     - high
     - The OTA tile's drawn size sets the floorplan, the channel and the
       area goal.
   * - 34
     - **go is read on one output side.** Over 20 mismatch samples the
       one-sided go/G spread −2.15 % to +1.42 % at ff, bcs, −40 °C, 1.32 V
       (8 of 20 past ±1 %), while (i_p − i_n)/2 stayed within −0.52 % and
       −0.17 %. The spread is common-mode conversion through the CMFB sense
       pairs.
     - medium
     - G and go are read from the differential output current, and the
       conversion is printed as a figure of its own.
   * - 36
     - **The OTAs' drain capacitance moves more over the corners than
       budgeted.** Each output port read 150.4 fF and each input 47.3 fF at
       typical, 22 % of node 1, and the share changes by +1.26 % of the node
       at the slow corner and +2.64 % to −1.28 % over the grid, against
       ±0.5 % budgeted.
     - high
     - The OTA tile's table gives the port capacitance at every corner, and
       the compiler's design centre is taken from that table's corner
       columns.
   * - 42
     - **The whole ladder oscillates in common mode when cold.** A schematic
       ladder of seven OTAs on one cgm_bias, kicked into every node side,
       grew by 1.2 to 7.7 times a microsecond at 12 to 15 MHz at nine of ten
       −40 °C points. Ideal copies of both VCM and VBN for every OTA were
       needed to stop it, and every bench had one OTA on the cell.
     - high
     - The ladder is a test cell of signoff/bias.toml with a kick bench and
       the row ladder_cm_decay at every corner and grid point, and the bias
       loop's margin is measured with the seven OTAs as well as with one.
       The cause was the bias loop of finding 31, already mended (Constant-gm
       bias page, Seven OTAs on the cell).

Coverage
--------

Several of the covering checks run now. ``.ci/run`` times every step against
its budget below on every run, cap_null is signed off inside the cap_array
cells that contain it, ``make`` prints the build report of the unit-count
rule, pytest compares the array table's site entry with an estimate from the
tile's geometry, and the Devices page holds the device study. The OTA study
and bias study tables are made by ``make ota-study`` and ``make bias-study``
outside CI, and the rows of the OTA and of cgm_bias in signoff/bias.toml run
on their schematics in every CI run. Every other test or
run belongs to a later part. Until it exists, its open row stays on the
pending list (signoff/pending), which CI prints, and no release is cut while
its configuration holds a row. Stretch rows are measured and printed and gate
nothing.

.. list-table::
   :header-rows: 1
   :widths: 6 52 16 26

   * - No.
     - Test or run
     - Part
     - Open row meanwhile
   * - 1
     - OTA characterisation table with G/go at every corner
     - release 2
     - ``bias:lvs:*`` (the OTA is not built)
   * -
     - ac bench ripple row of signoff/ellip3.toml at every corner and
       crossing
     - release 3
     - ``ellip3:spec:ripple``
   * - 2
     - sympy reference analysis of the halved array, with OTA loss
     - release 3
     - ``eritile:reference:sympy``
   * -
     - [[fault]] shunt_units_halved on spec:ripple in signoff/ellip3.toml,
       listed as a miss if the run confirms the analysis
     - release 3
     - ``ellip3:faults:shunt_units_halved``
   * -
     - [[fault]] shunt_units_halved_f3db on spec:f3db
     - release 3
     - ``ellip3:faults:shunt_units_halved_f3db``
   * - 3
     - gm_tracking and gr_product rows of signoff/bias.toml at every corner
       (0.50 % to 1.21 % and 0.9845 to 1.0030 on the schematic)
     - release 2, on the schematic now
     - ``bias:spec:gm_tracking``, ``bias:spec:gr_product`` (cgm_bias has no
       layout yet)
   * -
     - f3db_spread, 40 fixed-seed mismatch samples. It is a stretch row, so
       the offset error of the finding is measured and gates nothing.
     - release 3
     - none (stretch)
   * - 4
     - build report with the requested and realised capacitance and the
       rounding error of every node (build/predistortion.txt, printed by
       ``make``; Predistortion page)
     - now
     - none
   * -
     - f3db row at every corner and crossing
     - release 3
     - ``ellip3:spec:f3db``
   * - 5
     - OTA characterisation at every corner
     - release 2
     - ``bias:lvs:*`` (ota)
   * -
     - hd3 stretch row
     - release 3
     - none (stretch)
   * - 6
     - startup and track benches printing VDD − VBN and the tails' least VDS,
       and VCM from the cell, at every corner and combination
     - release 2, on the schematic now
     - ``bias:spec:startup``, ``bias:spec:gm_tracking`` (cgm_bias has no
       layout yet)
   * -
     - crossing runs outside CI (slow and cold, fast and hot at low supply,
       passives against transistors); ``make bias-study`` runs them for the
       bias
     - every release
     - ``eritile:study:crossings``
   * - 7
     - gm_tracking and startup rows of signoff/bias.toml, and the preset
       point of the start-up bench against the design values
       (tests/test_cgm_bias.py)
     - release 2, on the schematic now
     - ``bias:spec:gm_tracking``, ``bias:spec:startup`` (cgm_bias has no
       layout yet)
   * - 8
     - step times printed by ``.ci/run``, which fails a step over its
       budget
     - now, every CI run
     - none
   * - 9
     - dc_route_wrapper, dc_route_load_wrapper, comb_in_wrapper,
       comb_out_wrapper and twist_wrapper in signoff/tiles.toml, and the
       wiring tables that ``make characterise`` writes from them
     - now
     - none
   * -
     - guard_ring_wrapper in signoff/tiles.toml
     - now
     - none
   * -
     - cap_null inside the cap_array cells that contain it
     - now
     - none
   * -
     - a characterisation table entry against a parallel-plate and fringe
       estimate from the tile's geometry (tests/test_rib_estimate.py)
     - now
     - none
   * - 10
     - OTA study tables, with the phase of G at 10 and 22 MHz
     - now
     - none
   * -
     - ac bench ripple row
     - release 3
     - ``ellip3:spec:ripple``
   * - 11
     - OTA study tables at every crossing, with the least saturation margin
     - now
     - none
   * - 12
     - device study of the active primitives (Devices page of this manual)
     - now
     - none
   * -
     - OTA study, with the current and input capacitance of the chosen
       device (OTA page)
     - now
     - none
   * - 13
     - bias study tables (``make bias-study``, bias study tables page)
     - now
     - none
   * -
     - gm_tracking row
     - release 2
     - ``bias:spec:gm_tracking``
   * -
     - f3db row at every corner and crossing
     - release 3
     - ``ellip3:spec:f3db``
   * - 14
     - supply_current row at every crossing
     - release 3
     - ``ellip3:spec:supply_current``
   * -
     - [[fault]] bias_mirror_doubled, with its expected figure from a run
     - release 3
     - ``ellip3:faults:bias_mirror_doubled``
   * - 15
     - OTA study, common-mode step with a node's three OTAs and its load
     - now
     - none
   * -
     - cm_step row of signoff/ellip3.toml at every corner and crossing
     - release 3
     - ``ellip3:spec:cm_step``
   * -
     - ota_cm_step row of signoff/bias.toml, three OTAs on one node with
       0.25 pF a side, at every corner and combination (7.1 to 10.5 %
       overshoot on the schematic)
     - release 2, on the schematic now
     - ``bias:spec:ota_cm_step`` (the OTA has no layout yet)
   * - 16
     - ota_supply_typical and ota_supply rows of signoff/bias.toml, and the
       supply column of the OTA study tables (74.7 µA at typical and at most
       128.9 µA, biased by cgm_bias)
     - release 2, on the schematic now
     - ``bias:spec:ota_supply_typical``, ``bias:spec:ota_supply`` (the OTA
       has no layout yet)
   * -
     - supply_current of signoff/ellip3.toml
     - release 3
     - ``ellip3:spec:supply_current``
   * - 17
     - ota_phase22_change row of signoff/bias.toml at every corner and
       combination, and the phase columns of the OTA study tables (within
       −0.35° and +0.28° on the schematic)
     - release 2, on the schematic now
     - ``bias:spec:ota_phase22_change`` (the OTA has no layout yet)
   * -
     - ladder ripple from the study's phase and go extremes on the nodal
       model (``python -m eritile.nodal``, OTA page), at most 0.45 dB
     - now
     - none
   * -
     - f3db and f3db_mismatch rows, with the design centred on the typical
       G(f)
     - release 3
     - ``ellip3:spec:f3db``, ``ellip3:spec:f3db_mismatch``
   * - 18
     - joint floor or ceiling of every array in the build report, and the
       f3db_mismatch row
     - release 3
     - ``ellip3:spec:f3db``, ``ellip3:spec:f3db_mismatch``
   * -
     - σ(G·R) over 20 fixed-seed samples, the stretch row gr_mismatch of
       signoff/bias.toml (0.48 % on the schematic, missed; the draw of
       0.34 % moved there when a capacitor with no DC effect joined the
       cell)
     - now, on the schematic
     - none (stretch)
   * - 19
     - [[fault]] shunt_units_halved_node_l with its expected ripple from the
       reference at every corner
     - release 3
     - ``ellip3:spec:ripple`` (the filter and the entry are not built)
   * - 20
     - [[fault]] bias_mirror_doubled in the constant-gm core, and
       bias_output_doubled
     - release 3
     - ``ellip3:faults:bias_mirror_doubled``, ``ellip3:spec:f3db``
   * -
     - dG/G for +20 % of every bias current, a column of the OTA study tables
       (+3.6 to +5.2 % at x near 4.3)
     - release 2, now
     - none
   * - 31
     - bias_loop_margin of signoff/bias.toml, the loop gain by double
       injection at VBP at every corner with −40, 27 and 125 °C and 1.08, 1.2
       and 1.32 V (73.2° to 82.6° on the schematic), and the loop table of
       ``make bias-study`` at the 21 points (73.2° to 83.9°)
     - release 2, on the schematic now
     - ``bias:spec:bias_loop_margin`` (cgm_bias has no layout yet)
   * -
     - bias_kick_margin, the margin that a trapezoidal kick's ringing implies,
       at typical (76.3°, no ringing), and tests/test_cgm_bias.py holding the
       kick against the loop bench on the landed compensation (4.50° against
       4.54°)
     - release 2, on the schematic now
     - ``bias:spec:bias_kick_margin`` (cgm_bias has no layout yet)
   * -
     - [[fault]] bias_loop_undercompensated and
       bias_loop_undercompensated_kick, the landed compensation as a patch
       (caught at −2.5° and 4.5°)
     - release 2, now
     - none
   * - 35
     - startup_from_zero and startup_from_zero_swing of signoff/bias.toml at
       every corner with −40 and 125 °C and 1.08 and 1.32 V, released and on
       a 100 ns ramp, and the start table of ``make bias-study`` at the 21
       points
     - release 2, on the schematic now
     - ``bias:spec:startup_from_zero``, ``bias:spec:startup_from_zero_swing``
       (cgm_bias has no layout yet)
   * -
     - tests/test_cgm_bias.py: the six points of the finding released from
       zero, the start-up needed with 30 mV of offset at three corners, and
       both start benches failing on the cell as it first landed
     - now
     - none
   * - 32
     - the VSS-offset run on one OTA with VBN as a voltage, ``make
       vss-offset`` (0.395 %/mV at typical, 0.248 to 0.518 %/mV at the other
       three points, beside a hand figure within 4 %), in the OTA page's
       cross-checks
     - release 2, now
     - none
   * -
     - the OTA's current input with its own diode, row g_spread on the
       extracted bias_distribution, and the same run on the far OTA with the
       extracted drop
     - release 2 (OTA tile, bias tile and distribution)
     - ``bias:lvs:*`` (the OTA tile and bias_distribution are not built,
       and g_spread comes with the distribution)
   * - 33
     - the OTA tile's area table and the build report's area
     - release 2 (OTA tile), release 3
     - ``bias:drc:*``, ``bias:lvs:*`` (the OTA is not laid out)
   * - 34
     - ota_ac reads G and go from (i_p − i_n)/2 and prints the one-sided
       forms and the common-mode conversion; rows ota_g_over_go and
       ota_phase22_change read the differential figures; ``make
       ota-mismatch``, 20 samples at the fast and slow corners in both forms
       (differential go/G −0.48 % to +0.82 %, none past ±1 %)
     - release 2, now
     - none
   * - 36
     - the OTA tile's characterisation table with the port capacitance at
       every corner, and the design centre taken from it
     - release 2 (OTA tile), release 3
     - ``eritile:characterisation:ota``, ``ellip3:spec:f3db``
   * - 42
     - row ladder_cm_decay of signoff/bias.toml on the schematic ladder at
       every corner with −40 and 125 °C and 1.08 and 1.32 V, row
       bias_loop_margin_ladder at the same points, and tests/test_ladder.py
       failing the kick on the landed compensation (7.8 a microsecond at
       ff, bcs, −40 °C, 1.32 V)
     - release 2, on the schematic now
     - ``bias:spec:ladder_cm_decay``, ``bias:spec:bias_loop_margin_ladder``
       (the ladder has no layout)
   * -
     - the same rows with the extracted OTA and bias tiles
     - release 2 (bias tile)
     - ``bias:pex:*``

.. list-table:: CI step budgets on 2 cores
   :header-rows: 1
   :widths: 70 30

   * - Step
     - Budget
   * - environment, views and netlists
     - 3 min
   * - pytest and mypy
     - 7.5 min
   * - characterisation
     - 2.5 min
   * - signoff tiles
     - 5 min
   * - signoff bias
     - 20 min
   * - signoff ellip3
     - 10 min

The signoff bias step had 8 minutes until the loop-gain, kick and
start-from-zero benches came in. On a clean clone run with ``.ci/run`` on
two cores (taskset to cores 0 and 1, empty HOME) it then took 480 s, 432 s of
them in the spec rows and 45 s in the faults, which left no room, so it was
given 10 minutes. A second clean-clone run in the same way, at the commit that
set the new budget, took 402 s (356 s spec, 44 s faults) of the 600 s.

The ladder rows (ladder_cm_decay and bias_loop_margin_ladder, 24 runs of
the seven-OTA ladder) then took the step to 559 s (517 s spec, 40 s faults)
in one run of ``make signoff-bias`` taskset to two cores while the test
suite ran on four others, which left 7 % of the 600 s. The signoff
bias step was then given 13 minutes, and the signoff ellip3 step gave up
3 minutes of its 20 to keep the sum at 48 minutes: with the filter not yet
built it took 4 s in the same way. The filter's own runs will need the
ellip3 budget set again when it lands. A clean-clone run with ``.ci/run`` on
two cores (cores 0 and 1, empty HOME), at the commit that set these
budgets, took 577 s of the 780 s for the signoff bias step and 4 s for the
signoff ellip3 step, and 172 s of 300 s for pytest and mypy.

The same clean-clone run at the commit that gave the filter's start-up row
its new reason on signoff/pending, with no change to a bench or a row,
stopped the signoff bias step at its 780 s with the spec rows alone at
752 s, and took 236 s of 300 s for pytest and mypy and 20 s for the
characterisation: the same work ran about 1.3 to 1.45 times as long as in
the runs above. The budgets in the table are the ones set then: the signoff
bias step has 20 minutes, pytest and mypy 7.5 and the characterisation 2.5,
and the signoff ellip3 step gives up 7 more minutes to keep the sum at 48.
A clean-clone run in the same way at the commit that set these budgets took
579 s of the 1200 s for the signoff bias step, 185 s of 450 s for pytest and
mypy, 14 s of 150 s for the characterisation and 3 s of 600 s for the
signoff ellip3 step.
