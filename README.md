# aither-kick

A 5.2 GHz class-C LC voltage-controlled oscillator with automatic start-up and a power-on and brown-out supervisor, on IHP SG13G2 (sg13_lv_nmos and sg13_lv_pmos, cap_cmim, rppd), carried through layout and sign-off. The core follows the class-C VCO with robust start-up of "A Low-Power Class-C Voltage-Controlled Oscillator with Robust Start-Up and Compact High-Q Capacitor Array" (Sections II and III), scaled from 20 GHz to 5.2 GHz.

The Python package `kick` in `src/kick` is the project's sizing tool. It turns the specification into device sizes from gm/ID tables and checks its predictions against ngspice:

| Command | Does |
|---|---|
| `kick lut` | ngspice sweeps of sg13_lv_nmos and sg13_lv_pmos at every corner into gm/ID tables in `build/lut` (`doc/tables.rst`) |
| `kick plot` | the gm/ID charts of the tables as PNG files in `build/plots` |
| `kick size` | the tank spiral's turns, width and diameter for the budget's inductance, sizes of vco_core for the hardest point, of cap_bank for the band and of the tank supply regulator ldo (`src/kick/ldo.py`), from `signoff/vco.toml` and `design/targets.toml`, written to `design/sizes.toml` with the predicted figures (`doc/sizing.rst`) |
| `kick apply` | the sizes into the xschem schematics of vco_core, cap_bank, ldo and the top cell vco (its spiral) (`--check` only lists differences) |
| `kick verify` | each relation against an ngspice run, the regulator's predictions against the ldo bench, and the tuning and pushing predictions against the rows of the last sign-off run, into `doc/predicted_vs_ngspice.rst`; a miss not listed in `design/verify_misses.toml` fails |

Each command works on the project of the current directory, which is the nearest folder at or above it that holds both `pyproject.toml` and `signoff/vco.toml`, and the paths above are taken from that folder. Called outside a project, or where one of those two files does not parse, a command stops before it reads or writes anything else.

`design/sizes.toml` is the one place of the sizes: the layout generators read it, and a test fails when a schematic differs from it. `python3 scripts/bench_sizing.py` compares the tables' search for the pair width with an ngspice-in-the-loop search (outside CI).

## Commands

On a fresh machine, from the project root:

| Command | Does |
|---|---|
| `make all` | the main job: setup, tables, sizing, netlists, layout, extracted netlists, sign-off and the checks against ngspice |
| `make check` | setup, tables, the tests, sign-off and the checks against ngspice (the test command that CI runs) |

`make extracted` writes the netlists that sign-off simulates. `signoff extract` on `signoff/extract.toml` gives Magic's flat extraction of each cell in `build/extracted-flat`, and `scripts/group_extracted.py` groups its identical parallel kit MOS fingers into one line with m=N in `build/extracted-grouped`, which `signoff/vco.toml` names as each cell's `extracted` netlist. The top cell vco holds the inductor3 spiral, which Magic cannot extract: `scripts/spiral_netlist.py` cuts the spiral from a copy, which is extracted on `signoff/extract_cut.toml` and grouped, and then adds the schematic's inductor line with the drawn geometry (`doc/top_cell.rst`). `python3 scripts/bench_grouping.py` runs the spec group on both and prints the ratio of their CPU times (outside CI). `doc/extraction.rst` describes the grouping and what it means under mismatch.

`make setup` installs the Debian and Python packages that the project uses where they are missing. The flow needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) and xschem, KLayout, Magic, Netgen and ngspice on the PATH.

## Sign-off

The project needs the `signoff` tool. `make signoff` runs `signoff run signoff/vco.toml` on what was just built, at every corner of the specification and on the extracted netlists. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints after every run; no release is cut while that list holds a row.

The limits and corners are in `signoff/vco.limits.toml`, a copy of the locked specification.

The kit's KLayout DRC deck, which sign-off runs, measures TV2.d as an enclosure and so finds nothing where no TopMetal2 lies over a TopVia2 at all. `python3 scripts/cut_landing.py GDS...` checks that every cut lies wholly inside the layers under and over it, and the tests run it on the four cells.

Neither the kit's LVS deck nor sign-off judges which nets tap an n-well. `python3 scripts/well_taps.py GDS...` checks that every n-well of a cell is tapped from exactly one supply port (VDD or VDDA), with the spiral's windings counted as wire, because they join VP, VN and VDDT at DC. The tests run it on the four cells and on a copy of the top cell with a planted fault (`doc/top_cell.rst`).

## Known issues

- The tank spiral is the 2-turn inductor3 of 2.8 nH, and both of its turns carry current (tests/test_spiral_netlist.py). At an odd number of turns the kit's PCell leaves the outermost turn open, so `kick size` draws even counts only ("Sizing of vco_core", section The spiral).

## Layout of the repository

| Folder | Contents |
|---|---|
| src/kick | the sizing tool |
| design | targets.toml (design targets), sizes.toml (written by kick size), verify_misses.toml (known misses of kick verify) |
| scripts | set-up, extraction grouping and study scripts |
| xschem | schematics and symbols, one per cell, and xschemrc |
| layout | KLayout Python generators, one per cell, and shared drawing helpers |
| models | the stated lumped model of the tank inductor |
| benches | ngspice decks, named as the benches of the sign-off configuration |
| signoff | vco.toml, vco.limits.toml, pending |
| doc | design notes |
| tests | pytest tests, tests/cases (inputs we wrote), tests/fixtures (files from elsewhere), tests/faults (planted faults) |
