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
from the plan's own numbers.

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
     - Every step is budgeted on 2 cores (46 minutes in all, table below).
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

Coverage
--------

Five of the covering checks run now. ``.ci/run`` times every step against its
budget below on every run, cap_null is signed off inside the cap_array cells
that contain it, ``make`` prints the build report of the unit-count rule,
pytest compares the array table's site entry with an estimate from the tile's
geometry, and the Devices page holds the device study. Every other test or run belongs to a later part. Until
it exists, its open row stays on the pending list (signoff/pending), which CI
prints, and no release is cut while its configuration holds a row. Stretch
rows are measured and printed and gate nothing.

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
     - gm_tracking row of signoff/bias.toml at every corner
     - release 2
     - ``bias:spec:gm_tracking``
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
     - startup and track benches printing VDD − VBN and every tail's VDS at
       every crossing
     - release 2
     - ``bias:spec:startup``, ``bias:spec:gm_tracking``
   * -
     - crossing runs outside CI (slow and cold, fast and hot at low supply,
       passives against transistors)
     - every release
     - ``eritile:study:crossings``
   * - 7
     - gm_tracking and startup rows of signoff/bias.toml
     - release 2
     - ``bias:spec:gm_tracking``, ``bias:spec:startup``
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
     - release 2
     - ``bias:lvs:*`` (ota)
   * -
     - ac bench ripple row
     - release 3
     - ``ellip3:spec:ripple``
   * - 11
     - OTA study tables at every crossing
     - release 2
     - ``bias:lvs:*`` (ota)
   * - 12
     - device study of the active primitives (Devices page of this manual)
     - now
     - none
   * -
     - OTA study, with gm/Id, current and input capacitance of the chosen
       device
     - release 2
     - ``bias:lvs:*`` (ota)
   * - 13
     - bias study tables
     - release 2
     - ``bias:lvs:*`` (cgm_bias)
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
     - OTA study, CMFB phase margin with a node's OTAs and load
     - release 2
     - ``bias:lvs:*`` (ota)
   * -
     - cm_step row of signoff/ellip3.toml at every corner and crossing
     - release 3
     - ``ellip3:spec:cm_step``

.. list-table:: CI step budgets on 2 cores
   :header-rows: 1
   :widths: 70 30

   * - Step
     - Budget
   * - environment, views and netlists
     - 3 min
   * - pytest and mypy
     - 5 min
   * - characterisation
     - 5 min
   * - signoff tiles
     - 5 min
   * - signoff bias
     - 8 min
   * - signoff ellip3
     - 20 min
