OTA
===

The OTA is the only transconductor of ellip3. It is a fully balanced
transconductor with its own common-mode feedback, and all seven OTAs of the
filter (A_in, A_rs, A_l1, A_l3, A_b1, A_b3, A_rl) are the same tile, so its
small-signal figures and parasitics are characterised once. Every ladder node
is both an OTA input and an OTA output, so inputs and outputs sit at the same
common mode.

The OTA is a source-degenerated NMOS pair with cascoded PMOS loads, a
cross-coupled NMOS pair that cancels most of its output conductance, and a
CMFB of two sense pairs against VCM. It was chosen by the schematic study
below, and eritile/tiles/ota.py describes it and writes its netlist. Its
layout, and with it the characterisation table that the compiler reads,
follow with the OTA tile.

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

Circuit
-------

Each input drives one pair device (24/0.75 µm), and the pair's split sources
are joined by an rppd strip of four 15.5 µm segments (16.2 kΩ) of the
rppd_strip geometry. Each source has its own tail of 16 units of 4/2 µm at
VBN, 30.8 µA at typical. The gate on IN_P drives OUT_N, so a rise of IN_P raises
OUT_P and G is positive from one input side to the output of the same side.
With gm·R/2 at 4.65 the pair's large-signal range covers the 200 mVpp of the
HD3 row with room to spare.

Each output is loaded by a PMOS of 36/1 µm on the CMFB control CMC and a PMOS
of 264/1 µm on CMF, a copy of CMC behind an rppd low-pass of about 83 kΩ, and
both feed the output through a 192/0.5 µm cascode. At high frequency only the
direct part carries the common-mode loop gain, so the three CMFB loops that
share a node stay stable together. The cascode gate VCP is one diode of the
cascode's current density below an rppd drop of Ib·R (two tail units, 4.6 µA,
through 48 kΩ). That drop sets the loads' VSD near 0.21 V at typical, and because Ib
follows 1/R of the bias it holds over the resistor corners.

The NMOS side alone has a G/go equal to the pair device's intrinsic gain
(about 21 at typical), whatever the degeneration, so the cross-coupled pair
(0.8/2 µm, its gates on the opposite outputs) cancels the rest. Its tail is a
chain of six 4/0.75 µm devices at VBN. A chain of short devices carries a
current that rises with temperature faster than a tail unit's, and that
follows the process corner in the same sense as go, so the residual loss
stays within 1 % of G over the grid (Study below). In the scratch probes made
while sizing, which are not kept, a chain of eight such devices rose 1.6 times
against a tail unit between −40 and 125 °C at typical, while a chain of tail
units tracked the process but stayed flat in temperature and left \|G/go\| at
about 55 to 88 at the ends of the temperature range.

The sense pairs (4/1 µm, two tail units each) compare each output with VCM.
The VCM-side devices work into the control diode (36/1 µm PMOS) on CMC, and
the output-side devices into a dummy diode of the same size, so both sense
devices of a pair see the same drain voltage.

.. list-table:: Devices of the chosen OTA (eritile/tiles/ota.py, CHOSEN), currents from the typical operating point of ``make ota-study``
   :header-rows: 1
   :widths: 28 26 14 32

   * - Device
     - W/L (µm)
     - Count
     - Current (typical)
   * - pair, MA and MB
     - 24/0.75, 8 fingers
     - 2
     - 30.8 µA each
   * - degeneration, RD0 to RD3
     - rppd 1 × 15.5
     - 4 in series
     - none at rest
   * - tail units, MTA and MTB
     - 4/2
     - 2 × 16
     - 1.92 µA each
   * - loads on CMC, MPA and MPB
     - 36/1 PMOS
     - 2
     - 3.9 µA, and 27.2 µA in the filtered part
   * - loads on CMF, MFA and MFB
     - 264/1 PMOS
     - 2
     -
   * - low-pass, RF0 to RF7
     - rppd 0.5 × 20
     - 8 in series
     - none
   * - cascodes, MCA and MCB
     - 192/0.5 PMOS
     - 2
     - 31.1 µA each
   * - cascode bias, RB0 to RB3, MCD and MCN0, MCN1
     - rppd 0.5 × 23, 48/0.5 PMOS diode, two tail units
     - 4, 1, 2
     - 4.6 µA
   * - cross pair, MXA and MXB
     - 0.8/2
     - 2
     - 0.23 µA each
   * - cancelling tail, MXT0 to MXT5
     - 4/0.75
     - 6 in series
     - 0.46 µA
   * - sense pairs, MSAO, MSAR, MSBO, MSBR
     - 4/1
     - 4
     - 1.98 µA each
   * - sense tails, MSTA and MSTB
     - 4/2
     - 2 × 2
     - 4.0 µA a pair
   * - control and dummy diodes, MDC and MDD
     - 36/1 PMOS
     - 2
     - 4.0 µA each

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

On the benches the same loop is tested on one node: a termination OTA (its
outputs fed back to its inputs crossed) and two OTAs with their inputs at
0.6 V drive a node with node 1's 1.232 pF floating array and 0.25 pF from
each side to ground, and the CMFB reference of all three steps by 10 mV. The
project's row ota_cm_step holds the overshoot of the node's common mode at or
under 25 % on every corner and combination, as a stand-in for the filter's
cm_step row until the filter exists.

Benches
-------

Three benches in benches/ run the OTA, each on the sign-off tool's corners.
They take the OTA's bias from benches/ota_bias.inc, which places the cgm_bias
cell (doc/bias.rst) on a supply source of its own, so that the supply figure
is the OTA's alone. VBN is the cell's own diode of four tail units, so each
tail carries 30.8 µA at typical, and VCM is the cell's. Where a bench holds
the OTA's inputs or outputs at VCM, it does so through a voltage-controlled
copy of the cell's VCM, so that no bench current loads the cell's divider.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Bench
     - What it does
   * - ota_ac.sp
     - Drives 0.5 V on each input side in opposite phase with the outputs held
       at VCM, and writes the currents of both outputs and of IN_P at 1, 10
       and 22 MHz. A second AC run drives the outputs instead and writes both
       output currents. It prints the supply current and the resistance of a
       bias-geometry rppd unit.
   * - ota_cm_step.sp
     - The node of three OTAs above, a 10 mV step of VCM at 100 ns, the
       node's common mode written out to 3 µs.
   * - ota_hd3.sp
     - 50 mV peak on each input side at 1 MHz, outputs held at VCM, the
       differential output current on a 1 ns grid to 7 µs.

``python -m eritile.bench_post`` turns the written data into the figures.
For ota_ac.sp, i_p and i_n are the currents driven out of OUT_P and OUT_N
(ngspice's i(vout_p) and i(vout_n)), and G and go are read from the
differential current (i_p − i_n)/2 for the 0.5 V on each side. Under mismatch
the CMFB sense pairs turn part of a differential signal into common-mode
output current, which one output alone would count as G or go. The post
therefore prints the one-sided forms and that conversion beside the
differential figures.

.. list-table:: Figures of ota_ac.sp
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Definition
   * - g_us
     - G, (i_p − i_n)/2 over 0.5 V at 1 MHz
   * - phase10_deg, phase22_deg
     - phase of (i_p − i_n)/2 at 10 and 22 MHz, a lead positive
   * - phase22_change_deg
     - phase22_deg less the typical value in benches/ota_typical.toml
   * - go_us, go_pct, g_over_go
     - go, −(i_p − i_n)/2 over 0.5 V in the output-driven run, and go/G in
       percent and G/go
   * - cin_ff
     - capacitance into IN_P at 10 MHz
   * - g_r
     - G times the rppd unit's resistance
   * - g_one_side_us, go_one_side_us, go_one_side_pct
     - G, go and go/G from i_p alone
   * - cm_conversion_pct
     - (i_p + i_n)/2 over 0.5 V for the input drive, as a share of G
   * - go_cm_conversion_pct
     - −(i_p + i_n)/2 over 0.5 V for the output drive, as a share of G

Each one-sided G or go is the differential value plus its common-mode part,
and without mismatch the two are equal. For the other benches the post gives
the overshoot and final level of the common-mode step, and HD3 and HD2 over
the five whole periods after 2 µs. Any missing file, garbled line or short
window stops it with an error, as does an ota_ac.sp data file that holds one
output's current alone.

Study
-----

Two candidates were sized and run through the benches at 21 points: typical,
and each pairing of MOS and passive corner (tt and typ, ss and wcs, ff and
bcs, ff and wcs, ss and bcs) at −40 and 125 °C with 1.08 and 1.32 V. That grid
holds the slow and fast corners, the hot fast points at both supplies, the
slow cold point at low supply and the crossings of transistors against
passives. Both candidates share the pair, the degeneration, the tails and the
CMFB. The plain candidate is the plan's starting candidate resized to about
33 µA a tail, with plain PMOS loads and no cancellation, and the chosen one
adds the cascodes and the cancelling pair. Every point's figures, the least
saturation margin and G for a bias 20 % higher are tabled on the OTA study
tables page, written by ``make ota-study`` (eritile/ota_study.py) with
ngspice-45. The summary below comes from that run.

.. list-table:: Over the 21 points of ``make ota-study``
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Plain
     - Chosen
     - Requirement
   * - G at typical
     - 100.9 µS
     - 100.9 µS
     - about 100 µS
   * - G·R change from typical
     - −1.60 % to +0.48 %
     - −1.60 % to +0.48 %
     - ±2 %
   * - least \|G/go\|
     - 11
     - 153
     - 100
   * - phase of G at 22 MHz, typical
     - +0.40°
     - +0.40°
     - ripple at most 0.6 dB
   * - change of that phase from typical
     - −0.35° to +0.28°
     - −0.35° to +0.28°
     - within ±0.5°
   * - supply current, typical and greatest
     - 72.7 and 124.5 µA
     - 74.7 and 128.9 µA
     - 90 and 150 µA
   * - input capacitance per port
     - 44.5 to 51.9 fF
     - 44.5 to 51.9 fF
     - at most 100 fF
   * - least saturation margin
     - 56 mV
     - 53 mV
     - at least 50 mV
   * - dG/G for +20 % of the bias
     - +3.7 % to +5.0 %
     - +3.7 % to +5.0 %
     -
   * - common-mode step overshoot
     - under 1 %
     - 7.1 to 10.5 %
     - at most 25 %
   * - node common mode after the step
     - 0.584 to 0.625 V
     - 0.580 to 0.620 V
     - VCM, held near 0.60 V
   * - HD3 at typical
     - −71.3 dBc
     - −71.3 dBc
     - at most −40 dBc

The plain candidate fails G/go by a factor of nine, as the plan foresaw:
degeneration divides G and the NMOS side's go alike, so G/go stays at the
pair device's intrinsic gain. The chosen candidate meets every requirement at
every point. Its tightest saturation margins are 53 mV in a load
(ss, wcs, −40 °C, 1.08 V) and 55 mV in a cross-pair device (ff, wcs, 125 °C)
and in the load at ss, bcs, −40 °C, 1.08 V. The loads
and the cascodes share VDD − VCM = 0.48 V at 1.08 V, and the loads' VSD rises
with temperature, so the loads are tightest when cold and the cascodes when
hot. A first sizing with 150 µm loads and 128/0.5 µm cascodes, whose study
run was committed before this one, left a cascode only 41 mV above VDS,sat at
ff, bcs, 125 °C, 1.08 V. The loads were doubled,
which lowers their VDS,sat, and the bias resistor trimmed from 24.25 to 23 µm
a segment, which moves about 10 mV from the loads to the cascodes. A
resistor of rhigh, whose negative temperature coefficient slows the rise of
the loads' VSD, was tried as well and lost more across its own ±25 % corners.
G, its phase and the input capacitance are the same for both candidates to
within 0.1 %, because the output current is the NMOS side's.

Where these figures differ from the plan's probe of a similar candidate:
the phase lead at 22 MHz is smaller (+0.05° to +0.68° against +0.90° to
+1.37°), the input capacitance larger (44 to 52 fF against 22 to 24 fF, from
the longer 24/0.75 µm pair), the hot fast current about the same (128.9 µA against
124.8 µA), the least margin about the same (53 mV
against 54 mV), and the common-mode overshoot lower (7.1 to 10.5 % against
13.5 to 21.6 %). G·R moves −1.60 % to +0.48 % with cgm_bias against the
plan's −1.22 % to +0.57 % with its regulated bias. An earlier run of the same
OTA on a bench stand-in for the bias (ideal mirrors, the 4× device's drain at
VDD and an ideal VCM of 0.600 V), committed before this one, gave −2.29 % to
+1.83 %, \|G/go\| of at least 123 and 134.4 µA at the hot fast point.

In the scratch probes one device more or less in the cancelling chain moved
go by about 1 µS, and the chosen chain leaves go/G within −0.35 % and +0.65 % over
the grid. Its spread under mismatch follows below.

Mismatch
~~~~~~~~

``make ota-mismatch`` (eritile/ota_mismatch.py) runs 20 fixed-seed mismatch
samples of ota_ac.sp at the fast corner (ff, bcs, −40 °C, 1.32 V) and the
slow corner (ss, wcs, 125 °C, 1.08 V) through ``signoff sim ... --samples 20
--schematic``. The sign-off tool switches the kit's MOS, resistor and MIM
libraries to their mismatch sections, so the OTA and its cgm_bias cell both
carry mismatch. Every sample is tabled on the page OTA mismatch samples,
and the summary below comes from that run.

.. list-table:: go/G over 20 mismatch samples (``make ota-mismatch``)
   :header-rows: 1
   :widths: 16 20 16 16 16 16

   * - Corner
     - Read from
     - Least
     - Greatest
     - Sigma
     - Past ±1 %
   * - fast
     - OUT_P alone
     - −2.36 %
     - +3.11 %
     - 1.36 %
     - 6 of 20
   * - fast
     - (i_p − i_n)/2
     - −0.48 %
     - −0.11 %
     - 0.11 %
     - 0 of 20
   * - slow
     - OUT_P alone
     - −0.14 %
     - +2.17 %
     - 0.59 %
     - 6 of 20
   * - slow
     - (i_p − i_n)/2
     - +0.52 %
     - +0.82 %
     - 0.08 %
     - 0 of 20

The differential go/G, which the row ota_g_over_go reads and the ladder's
differential signal sees, stays within ±1 % in every sample, and \|G/go\| is
at least 122. The one-sided spread is common-mode conversion. The
common-mode output current of the output-driven run spans −1.89 % to
+3.30 % of G at the fast corner and −0.71 % to +1.41 % at the slow one, and
the one-sided go/G follows it sample for sample, while that of the input
drive stays within −0.06 % and +0.12 %. A scratch run of the same decks with
the resistor and MIM libraries at their plain corner sections (MOS mismatch
alone), which is not kept, gave a differential go/G of −0.52 % to −0.17 % at
the fast corner and +0.58 % to +0.76 % at the slow one, with 8 and 4 samples
past ±1 % on OUT_P alone.

Ripple with the measured figures
--------------------------------

``python -m eritile.nodal`` solves the gm-C ladder of ellip3 on the half
circuit with every OTA's G turned by its phase, taken proportional to
frequency from the value at 22 MHz, and every OTA's go on the node its output
lands on. Ripple is read from 0.01 to the prototype's ripple-band edge
(0.817 of f−3dB, found on the ideal model), moved with the f−3dB found. With
the ideal OTA it gives 0.250 dB and an f−3dB 0.05 % below 1, which checks the
model against the prototype.

.. list-table:: Ladder ripple from the study's figures (``python -m eritile.nodal``)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Case
     - Ripple
     - f−3dB shift
     - Stopband
   * - typical: +0.40°, go/G +0.07 %
     - 0.31 dB
     - −0.46 %
     - 35.0 dB
   * - greatest lead and go/G: +0.68°, +0.65 %
     - 0.45 dB
     - −1.21 %
     - 34.9 dB
   * - greatest lead, least go/G: +0.68°, −0.35 %
     - 0.27 dB
     - −0.43 %
     - 35.2 dB
   * - least lead, greatest go/G: +0.05°, +0.65 %
     - 0.37 dB
     - −0.55 %
     - 34.8 dB
   * - least lead and go/G: +0.05°, −0.35 %
     - 0.30 dB
     - +0.21 %
     - 35.2 dB

Every combination of the grid's extremes keeps ripple under 0.6 dB. The same
model reproduces the plan's figures for the loss and the phase (f−3dB −0.77 %
at G/go = 100, −1.03 % for a 1° lead), and two of its ripple figures come out
a little higher (a rise of 0.175 dB at G/go = 100 against 0.17 dB, and
1.96 dB at 11° of lag against 1.9 dB), which tests/test_nodal.py keeps as
listed misses. Ripple reaches 0.6 dB at a lead of 3.05° or a lag of 3.30° at
22 MHz with no loss.

Sign-off rows
-------------

signoff/bias.toml lists the OTA with ``layout = ""`` until its tile is drawn,
so the tool holds each row's schematic item to it (ROW/schematic) and keeps
the row itself open on signoff/pending. Every row runs at the typical, slow
and fast corners at −40 and 125 °C with 1.08 and 1.32 V, the typical supply
row at typical alone. The figures are those of ``signoff run
signoff/bias.toml`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 26 30 22 22

   * - Row
     - Figure
     - Limit
     - Schematic, over 12 runs
   * - ota_g_over_go
     - go/G
     - within ±1 %
     - −0.35 % to +0.65 %
   * - ota_phase22_change
     - phase of G at 22 MHz less typical
     - within ±0.5°
     - −0.35° to +0.28°
   * - ota_supply_typical
     - supply current at typical
     - at most 90 µA
     - 74.7 µA
   * - ota_supply
     - supply current
     - at most 150 µA
     - 45.0 to 128.9 µA
   * - ota_input_capacitance
     - capacitance per input port
     - at most 100 fF
     - 44.5 to 51.9 fF
   * - ota_cm_step
     - overshoot of the node's common mode
     - at most 25 %
     - 7.1 to 10.5 %
   * - ota_hd3 (stretch)
     - HD3 at 200 mVpp, 1 MHz, typical
     - at most −40 dBc
     - −71.3 dBc

G has no row of its own, because the bias sets G·R. The saturation margin is
a study figure, tabled at every point of the study.

Cross-checks
------------

tests/test_ota.py holds two figures of the benches against a second
calculation at typical. G from the bench (100.88 µS) equals the hand figure
gm/(1 + (gm + gmb + gds)·R/2), with the tails' output conductance in parallel
with R/2, from the pair device's operating point (gm 553.3 µS, gmb 64.3 µS,
gds 26.2 µS, tails 20.2 µS) and the strip's 16.21 kΩ, to the fourth digit
(the test allows 3 %). go from the
bench equals go found by injecting a current into the outputs, each held at
VCM for the operating point by a 1 H inductor to a copy of the cell's VCM
that adds only a susceptance at 1 MHz: 6.707 µS on the plain candidate and
+0.074 µS on the chosen one, equal to the bench's figures within 1 % and
0.01 µS.

VSS offset
~~~~~~~~~~

The tails take their gate voltage VBN from the bias cell, so a rise of the
OTA's VSS against the cell's lowers the tails' VGS by the same amount, and G
falls with their current. ``make vss-offset`` (eritile/vss_offset.py) runs the
circuit of ota_ac.sp with the OTA's VSS pin alone raised by 0 to 4 mV, which
moves the OTA's NMOS bodies and rppd substrate terminals with it. VDD, the
OTA's VCM pin and the copy of VCM that holds the inputs and outputs stay on
the cell's VSS, as in the bench. G is read from (i_p − i_n)/2 at 1 MHz, and
every figure is tabled on the page OTA VSS offset tables.

A rise ΔV cuts the tail current by (gm/Id)·ΔV of the tail and the pair
device's gm by α times that share, where α = d ln gm/d ln Id is 1 in weak
inversion and 1/2 in square law. G = gm/(1 + x) with
x = (gm + gmb + gds)/(2/R + gt), as in the G cross-check above, keeps
1/(1 + x) of the change if x follows gm, which gives the pair term
−α·(gm/Id)/(1 + x) per volt. The tails' gds (gt) falls with the current as
well and loosens the degeneration, so the full figure adds x·s·β to α, with
s = gt/(2/R + gt) and β = d ln gt/d ln Id, both exponents taken from the
operating points at 0 and 1 mV.

.. list-table:: Fall of G in %/mV
   :header-rows: 1
   :widths: 28 14 14 14 16 14

   * - Point
     - Fit, 0 to 4 mV
     - Step, 0 to 1 mV
     - Pair term
     - With the tails' gds
     - Scratch run of the review
   * - typical
     - 0.397
     - 0.395
     - 0.235
     - 0.390
     - 0.395
   * - ff, bcs, 125 °C, 1.32 V
     - 0.249
     - 0.248
     - 0.141
     - 0.239
     - 0.248
   * - ss, wcs, 125 °C, 1.08 V
     - 0.296
     - 0.296
     - 0.162
     - 0.287
     - 0.296
   * - ss, bcs, −40 °C, 1.08 V
     - 0.522
     - 0.518
     - 0.325
     - 0.516
     - 0.518

The simulated steps equal the scratch figures of design review finding 32 to
the third digit, and the fits are steeper by at most 0.004 %/mV. The
explanation given with those figures does not hold in detail. The tails sit
at a gm/Id of 11.8 to 24.0 /V (18.3 /V at typical), in moderate inversion, so
their current falls by 1.2 to 2.4 % a millivolt rather than about 3 %, and G
keeps about a fifth of that (0.21 to 0.23) rather than an eighth. The pair
term alone comes to 55 to 62 % of the fit, 38 to 45 % short. The
tails' gds term makes up the rest, and the full figure is within 4 % of the
fit at every point.

The run moves the OTA's NMOS bodies with its VSS pin, because the tile ties
them there. Where the substrate under the tails stays at the cell's VSS, the
tails also see a back-bias of ΔV, and their gmb (13 to 15 % of gm at these
points) should steepen the fall by about as much. That case has not been
simulated.

This is the figure that moved the bias distribution to currents. The OTA
tile will take its bias as a current into a diode of its own, which removes
the VSS drop from G.

Still open
----------

- The OTA tile's layout, its extraction and its characterisation table
  (``eritile:characterisation:ota``). Until then the rows hold on the
  schematic only, and the bias:spec:ota_* rows stay on signoff/pending.
- G/go under mismatch as a sign-off row. The samples under Mismatch are a
  study run at the fast and slow corners on the schematic, and the row
  ota_g_over_go holds no samples.
