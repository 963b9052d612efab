# Madfeed

Madfeed is a library of compact RF layout primitives for IHP SG13G2. Each primitive is a Python
function that takes a frozen parameter class and a `klayout.db.Layout`, draws its devices with the
kit's SG13_dev PCells, and returns a GDS cell, a SPICE subcircuit of kit devices, a pin list and an
area. We prove the library on a 2 to 10 GHz LNA with inductive shunt feedback at 1.2 V and on a 2-bit
switched pi attenuator.

## Commands

| command | what it does |
|---|---|
| `make` | sets up what is missing (Debian tools, a virtualenv in `.venv` with `--system-site-packages`) and builds every layout, netlist and area table into `build/`, with the LNA's schematic and bench netlists (xschem, headless) in `build/lna/` |
| `make test` | runs the pytest cases and the layout checks, then `signoff run` on every configuration in `signoff/`, and ends with the verdicts and the pending list |

The layout checks are ours and run on every built cell beside signoff.

| command | module | what it checks |
|---|---|---|
| `make rules` | `madfeed.checks.rules` | LU.b and wide-metal spacing |
| `make turns-check` | `madfeed.checks.turns` | spiral turns and diameter against the netlist |
| `make ring-check` | `madfeed.checks.ring` | substrate rings around HBTs, mirrors and spirals |

`make digest` writes a geometry view of each library cell (polygons, area and bounding box by
layer) to `tests/cases/digest/`, and `make param-tables` writes the parameter tables of the
Primitive datasheet. Because tests hold the build and the classes to them, a change of geometry or of
a range shows in review.

`make` also builds the range sweep (`tests/cases/sweep/sweep.toml`, every primitive at the corners
of its accepted ranges) into `build/sweep/`, and `make test` signs it off with
`signoff/sweep.toml`. `make random SEED=1 COUNT=20` draws a sizing file at random from the accepted
ranges and runs it through DRC, LVS and extraction for review. CI does not run it (Primitive
datasheet, Range sweep).

`make study` writes the figures of the equation study, the inductor model fit and the LNA budgets
(area, gain, noise and the IIP3 model) into `build/study/`. `make trade` runs the sizing levers of the
LNA through the benches at three corners (about 5 minutes a variant) and writes the NF against IIP3
plot and its table into `build/study/lna/trade/`. `make datasheet` writes the generated tables of
the Primitive datasheet from `build/` and the last signoff run of `signoff/primitives.toml`.
`tests/test_datasheet.py` writes them again and compares. It reads the run's figures from a copy of
its `values.csv` in `tests/cases/datasheet/`, which must be copied again with each new run.

`.ci/run` installs the Debian tools it needs and calls `make test`. It passes with an empty HOME,
because the Makefile points HOME and KLAYOUT_HOME into `build/home`.
On a clean clone at commit acf9354 (2026-12-24), `.ci/run` took 1884 s on 8 cores and 1909 s
pinned to 2 cores with `taskset -c 0,1`, where `make test` runs `signoff run -j 2`. About 14 minutes
of either run is the pytest suite, which runs on one core.

## Tools

The EDA programs come with the machine, not with a Debian package. `make` checks each of them
(`scripts/check_tools.sh`) and stops with a message when one is missing or of another version.

| program | used for |
|---|---|
| klayout 0.30 | drawing with the kit's PCells (`klayout -zz -r madfeed/build.py`) and the kit's DRC deck |
| magic 8.3, netgen 1.5 | extraction and matching, inside signoff |
| ngspice 45 | benches and characterisation |
| xschem 3.4, openvaf | schematics and compact models |
| klayout-pex | extraction of spiral cells where Magic cannot run, in `.venv-kpex` (Python 3.12, made by `make`) |
| signoff | the project's sign-off |

The kit is `ihp-sg13g2` under `PDK_ROOT`. The Makefile sets `PDK=ihp-sg13g2` and `KLAYOUT_PATH` to
the kit's `libs.tech/klayout`. `make PDK=NAME` with any other kit stops at once, and a `PDK` of another
kit in the environment is replaced with a note.

## Python API

The primitives draw in the project's Python (`.venv/bin/python`) as well as under `klayout -zz -r`.
Where KLayout has not loaded the kit's SG13_dev PCells, the package loads them from the kit under
`PDK_ROOT` itself. `make` puts the project on the path of `.venv/bin/python`, which lets
`import madfeed` work from any folder. A `.venv` that is a link to the virtualenv of another checkout is left alone, and
there the package is imported from the project folder. Under KLayout, the project folder goes in
`KLAYOUT_PYTHONPATH`.

```python
import madfeed

layout = madfeed.new_layout()
params = madfeed.MimArrayParams(w=12.8, l=12.8, rows=2, columns=2, name="cap_1p")
cap = madfeed.mim_array(params, layout)

# out/gds/cap_1p.gds, out/cells/cap_1p.spice and out/cells/cap_1p.pins.json
madfeed.write_cell(cap, params, "out")
print(cap.subckt)
for pin in cap.pins:
    print(pin.name, pin.layer, pin.box)
print(f"area {cap.area_um2:.1f} um2")
```

The parameter classes, their defaults and ranges are tabled in the Primitive datasheet (section
Parameter classes). A value out of range or off the 5 nm grid is refused when the class is made, and a
cell name that is no plain identifier when it is drawn. A size that cannot be drawn raises
`madfeed.DrawingError`, which names the cell and the primitive, and the parameter where the drawing
knows it (otherwise every parameter).

## Sign-off

`signoff` is a tool this project needs and does not contain. It judges the built cells against the
locked limits (`signoff/*.limits.toml`, copies of the specification's files) and our benches.
Only a run whose last line is `SIGNOFF PASS` is signed off. Everything not met or not built yet is
listed in `signoff/pending`, which `make test` prints. A row whose reason starts with `tool:` is an
item that signoff itself cannot judge, and the row names the project check that stands in for it.

## Folders

| path | contents |
|---|---|
| `madfeed/` | the package: `kit.py` (paths, layers, the metal and via stack, tracks, rule values read from the kit's DRC rule file), `primitive.py` (types, checks, drawing, pin file), `inductor_model.py`, `partial_inductance.py` (the sum over a spiral's drawn metal), `extract.py`, `spice.py` (runs, corners read from the locked limits files), `build.py`, `digest.py` (the geometry views) |
| `madfeed/primitives/` | one module per primitive (`hbt_array`, `nmos_mirror`, `resistor_string`, `mim_array`, `inductor`, `guard_ring`) |
| `madfeed/checks/` | our layout checks (`rules.py`, `turns.py`, `ring.py`) and `drc.py`, the kit's DRC deck run on the lone guard ring |
| `madfeed/blocks/` | block generators, empty until the LNA is built |
| `designs/` | sizing files (TOML), the only place that holds element values |
| `benches/primitives/` | ngspice decks of the primitives that signoff runs |
| `benches/lna/` | post scripts of the LNA benches (the two-tone FFT and the ringing after a kick) |
| `xschem/` | the schematic writer (`sheet.py`), the project's spiral symbol and `xschemrc` |
| `xschem/lna/` | the LNA's generated sheets, its symbols and its testbenches with their generators |
| `models/` | the generated inductor model library |
| `study/` | the equation study of the input stage (`study/equations/`), the fit of the inductor model and its skin check (`study/inductor/`), and the LNA's budgets, IIP3 model and sizing trade with its variants (`study/lna/`) |
| `signoff/` | configurations, locked limits, `pending` |
| `scripts/` | the tool check, the signoff driver of `make test`, the datasheet generator, the parameter tables and the random draw of sizes |
| `doc/` | the Primitive datasheet with its generated tables, the LNA sizing note, the LNA datasheet draft and the design review table |
| `tests/` | pytest cases, their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |

The primitives and their parameters are described in the Primitive datasheet.
