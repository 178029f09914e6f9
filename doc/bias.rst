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
current. Its input devices MA1 and MA2 are eighth-size replicas of the
reference device without a tail, with their gates on ND and NG, working into
a PMOS mirror (MP3, MP4) of one mirror unit, and MA2's drain is VBP itself.
When the current runs high, ND rises, MA1 pulls the mirror's diode down,
MP4 raises VBP, and the current falls. A 30 × 30 µm MIM capacitor from VBP to
VDD sets the loop's dominant pole and holds VBP to VDD during a supply step.

The start-up is an inverter of a weak long PMOS (MSP, 0.5/20 µm, its gate on
VSS) and a reference-sized sense device on NG (MSN). While NG sits near
ground its output SU is high and MS pulls VBP down. Once the core carries
current, MSN holds SU within 25 mV of ground and MS is off. Near zero
current the four copies sink more than the reference at the same gate
voltage, so the amplifier itself also pulls VBP down from the zero state. In
the runs below the cell started even with MS removed (tests/test_cgm_bias.py
keeps that case as a listed miss), and MS is kept so that the start does not
rest on leakage.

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
     - NMOS 5/2
     - 2
     - amplifier inputs
   * - MP3, MP4
     - PMOS 10/2, 4 fingers
     - 2
     - amplifier mirror
   * - CC
     - MIM 30 × 30
     - 1
     - compensation
   * - MSP, MSN, MS
     - PMOS 0.5/20, NMOS 10/2, NMOS 2/0.5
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
     - 21.04 µA
   * - NG and ND
     - 0.2720 and 0.2725 V
   * - VBN
     - 0.282 V
   * - VCM
     - 0.581 V
   * - OTA tail current
     - 30.8 µA a side
   * - cell supply current
     - 70.4 µA (47.6 to 114.5 µA over the grid)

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

The first loop had 46 to 50 dB of loop gain and up to 14 dB of peaking in VBN
for a current injected into ND, a phase margin near 15°. A Miller capacitor
from VBP to ND left up to 3.5 dB, and the 30 × 30 µm capacitor from VBP to
VDD left at most 0.3 dB at every grid point.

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
stays on signoff/pending. startup runs both ramps (1 µs and 100 µs) at every
corner with −40 and 125 °C and 1.08 and 1.32 V, 24 runs. The track bench
sweeps −40, 27 and 125 °C and 1.08, 1.2 and 1.32 V inside the deck at each
corner. The figures are those of ``signoff run signoff/bias.toml`` on the
schematic.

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
   * - gm_tracking (locked)
     - largest change of G·R over temperature and supply at a corner
     - at most 3 %
     - 0.50 % to 1.21 %
   * - gr_product
     - G·R over its typical design value, at the sweep point farthest from it
     - 0.98 to 1.02
     - 0.9845 (slow) to 1.0030
   * - gr_mismatch (stretch)
     - σ/mean of G·R over 20 samples at typical
     - at most 0.0028
     - 0.0034, missed

The OTA's own rows now run on the OTA biased by cgm_bias and are tabled in
doc/ota.rst. ota_supply holds at most 128.7 µA per OTA at ff, bcs, 125 °C,
1.32 V against 150 µA.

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
point's current. VCM lies between 0.570 and 0.605 V, the tails keep at least
183 mV of VDS and VDD − VBN is at least 0.726 V.

Leaving out the diode-connected devices, the start-up inverter and the four
MN2 copies, every device of the cell is at least 147 mV above VDS,sat (MP4 at
ff, wcs, 125 °C, 1.32 V). MN2 works at VDS = VGS, because the amplifier holds
its drain at NG, so it is saturated as a diode is. The PSP model's VDS,sat
lies above that VGS by up to 34 mV at ff, wcs, 125 °C, where the core runs in
weak inversion, as the study run committed with eritile/bias_study.py, which
still judged MN2, tabled. The cell draws 70.4 µA at typical and at most
114.5 µA (ss, bcs, 125 °C, 1.32 V), above the plan's 100 µA at the hot
points. With seven OTAs at 128.7 µA the hot fast point (ff, bcs, 125 °C,
1.32 V) comes to about 1.01 mA against the specification's 1.5 mA.

Cross-checks
------------

tests/test_cgm_bias.py compares the core current at typical with a second
calculation. The multiplier sets the reference device's gm to
2·(1 − 1/√K)/R, so a lone diode-connected copy of the reference device is
swept, and the current at which its gm reaches that value, with R from the
rppd unit alone (2639.2 Ω), is the hand figure: 20.12 µA against 21.04 µA in
the cell, within 5 %. The square-law form 2/(µCox·(W/L)·R²)·(1 − 1/√K)², with
µCox·W/L fitted to the same sweep between 0.45 and 0.55 V, gives 10.68 µA,
about half, because the core works in moderate inversion (VGS − VT near
60 mV). The same test file checks the preset operating point against the
design values: ND within 2 mV of NG (0.5 mV), VCM within 20 mV of 0.58 V
(0.581 V) and VBN between 0.20 and 0.35 V (0.282 V). tests/test_ota.py checks
that each tail carries 1.5 times the core current within 3 %.

Still open
----------

- The cell's layout, its extraction and the benches on the extraction (the
  bias tile), and the rows on signoff/pending until then.
- σ(G·R) is 0.34 % against the budget's 0.28 %. The core and the VBN diode
  are the next devices to enlarge, and the OTA's own 0.20 % sets a floor of
  its own.
- The zero-current state was not shown to hold without the start-up device,
  so the start-up is tested only by the cell starting at every point.
- The cell draws up to 114.5 µA at the hot points against the plan's 100 µA.
- No layout-level figure yet: the loop's phase margin was only estimated from
  the peaking of the scratch runs, and the bias tile's issue measures it.
