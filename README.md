# eritile

eritile is a Python tile library and layout compiler for gm-C ladder filters on
IHP SG13G2 (1.2 V CMOS), after the tiling method of *Automatic Synthesis of
VLSI Layout for Analog Continuous-time Filters* (Robinson, 1995). Tiles route
by abutment and carry characterised parasitics, and every capacitor array is
predistorted so that its node lands on the prototype's value. The first
product is ellip3, a 10 MHz third-order elliptic low-pass filter with fully
balanced OTAs, CMFB and a constant-gm bias.

One frozen description of each tile writes its ngspice netlist, its GDS
(through klayout.db and the kit's SG13_dev PCells) and its LEF abstract, so
the views can't drift apart. The reference manual is in doc/.

## Fresh machine

```
make              # creates .venv, installs eritile, builds every layout, netlist and LEF into build/,
                  # and prints the unit-count report of the filter's nodes
make characterise # signoff extract on every listed cell, tables into characterisation/,
                  # the wiring tiles' tables from their wrappers, the sense runs of twist and combs
                  # and the arrays' series resistance at 10 MHz
make devices      # ngspice runs of the candidate MOS sizes at five points, written to doc/devices.rst
make ota-study    # both OTA candidates through the OTA benches at 21 points, written to doc/ota_study.rst,
                  # and the chosen OTA's typical phase of G into benches/ota_typical.toml
make bias-study   # the bias cell's tracking, loop gain, start-up, start from zero and operating points over
                  # the same grid, written to doc/bias_study.rst, and the typical G·R into benches/bias_typical.toml
make ota-mismatch # 20 mismatch samples of ota_ac at the fast and slow corners, written to doc/ota_mismatch.rst
make vss-offset   # G of one OTA against its VSS raised by 0 to 4 mV at four points, written to doc/ota_vss_offset.rst
make ladder-study # the seven-OTA schematic ladder's differential response at every corner and grid point,
                  # written to doc/ladder_response.rst
make check-guard-rings  # the project's guard-ring check on every tile that holds a MOS device
make check-wide-spacing # the project's check of the kit's rules M1.e, M1.f, Mn.e and Mn.f on every tile,
                        # which the kit's DRC deck misses between two wide lines
make test         # pytest and mypy --strict
make describe-time  # time to describe capacitor arrays of 126, 504 and 2,016 units
```

`make signoff` runs `signoff run` on signoff/tiles.toml, signoff/bias.toml and
signoff/ellip3.toml. .ci/run installs the Debian packages it needs, runs these
commands with a time budget for each step, fails when the regenerated
characterisation tables differ from the committed ones, and prints
signoff/pending.

## Tools the project needs

| tool | use |
|---|---|
| `signoff` | the project's sign-off: the kit's KLayout DRC, Magic and netgen LVS, Magic extraction and the testbenches over the corners |
| ngspice (with the kit's OSDI models) | unit-capacitance cross-check, the pairs' operating points, the device study and the testbenches |
| KLayout, Magic, netgen | called by `signoff` |
| the IHP SG13G2 kit under `$PDK_ROOT` | layers, PCells and models |
| Python 3.11 or newer with venv | the generator (numpy, scipy, sympy, gdstk, klayout, psutil; pytest and mypy for the tests) |

Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on signoff/pending, the one list of what
is not met yet, and no release is cut while it holds a row.

Every package that the requirements name is served from PyPI, so none is
replaced. psutil is added because the kit's pycell library asks for it when it
loads.

## Layout of the repository

| path | contents |
|---|---|
| eritile/ | the typed generator: units, PDK access, tiles and abutment, netlists, GDS and LEF, characterisation and the unit-count rule |
| eritile/tiles/ | one module for each family of tiles |
| eritile/checks/ | the project's own layout checks (guard rings, space beside wide metal lines) |
| benches/ | ngspice testbenches that `signoff` runs on extracted netlists; bias_loop.sp runs through eritile.loop_gain, which opens the loop in a copy of the netlist |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| characterisation/ | generated tables of every characterised tile and the capacitor-array fit |
| tests/ | pytest; tests/cases/ holds inputs the project writes, tests/fixtures/ files from elsewhere, tests/faults/ the planted faults' patches |
| doc/ | the reference manual |
