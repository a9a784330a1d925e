# dasher-quartz

dasher-quartz is a Python library of klayout.db layout primitives and blocks for IHP SG13G2 1.2 V CMOS. Its first user is xo32k, an amplitude-regulated 32.768 kHz crystal oscillator with its nA current reference, for the always-on domain of a mixed-signal chip. The library draws every layout from source with the kit's SG13_dev PCells, and the project signs each block off on its extracted netlist at three corners.

## What is built

| Part | Where | State |
| --- | --- | --- |
| Kit layers, rules and PCell access | `src/dasher_quartz/kit.py` | built |
| Transistor, interdigitated mirror, matched pair, serpentine resistor, guard rings, channel router, common-centroid cap_cmim array, shielded route | `src/dasher_quartz/primitives/` | built, see its README |
| bias_ref, the nA current reference and bias tree | device table `src/dasher_quartz/blocks/bias_ref_devices.py`, which `scripts/schematics.py` writes into `cells/bias_ref.spice`, and layout `src/dasher_quartz/blocks/bias_ref.py` | drawn and signed off to SIGNOFF OPEN, see `doc/bias_ref.md` |
| xo_ccap, the four coupling capacitors of the oscillator core | generator `src/dasher_quartz/blocks/xo_ccap.py`, which `scripts/schematics.py` also writes into `cells/xo_ccap.spice` | drawn and signed off to SIGNOFF OPEN, see `doc/xo_ccap.md` |
| xo_route, a test layout of the XA and XB routes, shielded side by side | `src/dasher_quartz/blocks/xo_route.py` | drawn and extracted by a unit test, not signed off, see `doc/xo_route.md` |
| Loop gain by Tian's double injection, on any netlist of a cell | `src/dasher_quartz/loopgain.py`, used by the bench `benches/refloop.py` | built |
| Substrate tie distance check, LU.b | `src/dasher_quartz/checks/latchup.py` | built, run by `make latchup` on every block |
| Centroid check of cap_cmim arrays and transistor rows, traced by their nets | `src/dasher_quartz/checks/centroid.py` | built, run by `make centroid` on every block that declares its groups, see `doc/xo_ccap.md` |
| Wide-metal spacing check, M1.e, M1.f, Mn.e, Mn.f and TM2.bR | `src/dasher_quartz/checks/wide_metal.py` | built, run by `make wide_metal` on every block, see `doc/wide_metal.md` |
| Guard ring and shield presence check, against what each block declares | `src/dasher_quartz/checks/guards.py` | built, run by `make guards` on every block, see `doc/guards.md` |
| Pierce and symmetric-driver analysis, nodal core model, gm/ID tables and sizing | `src/dasher_quartz/analysis/` | built, see `doc/analysis.md` |
| Crystal models for the benches, with their measurement | `models/xtal.spice`, `src/dasher_quartz/crystal.py` | built, see `doc/crystal.md` |
| xo_core, the oscillator core with its driver pairs, clamps and pin loops, and xo32k, which joins it to bias_ref | device table `src/dasher_quartz/blocks/xo_core_devices.py`, which `scripts/schematics.py` writes into `cells/xo_core.spice` and `cells/xo32k.spice` | schematic only, studied by `scripts/core_study.py` and `scripts/core_startup.py` and sized by `scripts/core_sizing.py`, see `doc/core_study.md` |
| Pin loop and start-up figures and the core's benches | `src/dasher_quartz/pinloop.py`, `src/dasher_quartz/startup.py`, `src/dasher_quartz/core_study.py`, `benches/xo_core_*.sp` | built |
| xo_core layout, regulator, clock buffer, top block | | not built yet |

Everything that the specification asks for and that is not built yet stands in `signoff/pending`, one row each.

## Tools you need

You need a chip machine with these tools on the PATH.

| Tool | Use |
| --- | --- |
| `signoff` | the project's sign-off command, which runs DRC, LVS, extraction and the benches |
| KLayout 0.30 with its Python module | draws the layouts through `klayout -zz -r` |
| ngspice 45 | runs the benches and the unit tests |
| Magic and Netgen | extraction and LVS, called by `signoff`, and Magic alone for the extraction of xo_route in a unit test |
| Python 3.11 or later with the klayout module and NumPy | the unit tests and the analysis module, with pytest |

The IHP SG13G2 kit must lie in `$PDK_ROOT/ihp-sg13g2`, with `PDK_ROOT` set to `/opt/pdk` if you don't set it yourself.

## Commands

From the project's root, two commands do all the work on a fresh machine.

| Command | What it does |
| --- | --- |
| `make` | builds every layout from source into `build/gds/` and runs `signoff run signoff/xo32k.toml` |
| `make test` | builds the layouts, runs the unit tests and the project's own layout checks, and then runs the whole `signoff run` |

`make unit` runs only the unit tests, and `make checks` only the project's own layout checks. These are `make latchup` (LU.b), `make centroid`, `make wide_metal` and `make guards`, and each stops at the first block that fails. The kit's DRC deck passes an N+ region as soon as any part of it lies near a tie, so the project checks that every point of it does. A point exactly 20 um from a tie passes. The check prints the farthest N+ Activ point of the block and of each failing region, with its distance in um. `make gds` fails when a cell is unknown or when KLayout leaves no layout or an empty one.

`make test` first prints the versions of the `klayout` binary, which draws the layouts, and of the Python module, which the tests read them with. A test compares the binary's GDS with the module's own drawing layer by layer, so a drift between the two shows.

`.ci/run` installs the system packages that it needs, makes a virtual environment in `build/venv` that also sees the system's klayout module, and installs pytest, NumPy and the package there. It then calls `make PYTHON=build/venv/bin/python test` and prints `signoff/pending`. It does not depend on which Python comes first on your PATH, and it runs with an empty HOME.

## Reading the verdict

The last line of `signoff run` is its verdict. Only SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which is the state while the oscillator is being built. SIGNOFF FAIL means that a check failed that is not on the list, and CI fails with it.

The specification is `signoff/xo32k.limits.toml`. It is a locked copy, and so is `signoff/pending`. Rows leave the pending list only as their parts are met, and its general `miss:*` row is narrowed to one row for each test case that fails today. Such a test is marked as an expected failure that must keep failing, so CI notices when it starts to pass. The project's own rows for bias_ref, xo_ccap and their benches are in `signoff/xo32k.toml`, with the planted faults that signoff must catch.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `src/dasher_quartz/` | the library: kit, primitives, blocks, and the ngspice helpers |
| `cells/` | schematics, one SPICE subcircuit a cell |
| `models/` | crystal subcircuits, the benches' test fixtures, which every `signoff` deck includes |
| `benches/` | ngspice benches that `signoff` runs on the extracted netlists, and the `xo_core_*` benches that the core study runs on the schematic |
| `scripts/` | the KLayout script that draws a block, the gm/ID table generator, the crystal report, and studies that run outside CI |
| `signoff/` | the sign-off configuration, the locked specification and the pending list |
| `doc/` | user guides and the design review |
| `tests/` | unit tests, with the deliberate test bugs in `tests/faults/` that they apply to a copy of the sources |
