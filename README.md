# ecotone-phase

A cell library for IHP SG13G2 that carries the TSEL family (true single-phase
energy-recovering logic) into a static-CMOS block. TSEL gates are powered by
the power clock PHI and the DC references PREF and NREF. The library holds the
TSEL gates, matched launch flops, dual-rail capture flops timed at the crest
of PHI, and the row cells that OpenROAD needs. The first product is the
pipelined 4-bit carry-lookahead adder of the TSEL paper, resized for the
kit's 1.2 V devices.

## Set-up

On a fresh machine of the project's kind, from the repository's root:

    make          # builds the library and the routed block into build/, and runs signoff
    make test     # runs the tests, then `signoff run signoff/ecotone.toml`, then compares the datasheets

`make` creates the two Python environments it needs on first use (`.venv`
with pytest and matplotlib on top of the machine's KLayout Python, and `.venv-hdl` with
Hdl21 and ihp-hdl21). No Debian package beyond the machine's image is used.

## Tools

The project needs these tools on the machine: `signoff`, ngspice, Magic,
Netgen, KLayout with its Python module (`$PYTHON_EXE`), OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), and the
ihp-sg13g2 kit under `$PDK_ROOT`. Every ngspice run uses `PDK=ihp-sg13g2`, which the
Makefile exports, because the machine's default kit is another one.

`signoff` is the project's sign-off. Only a run whose last line reads
`SIGNOFF PASS` is signed off. While items stand in `signoff/pending`, the
last line reads `SIGNOFF OPEN`, and `make test` prints the list.

## Layout

| path | contents |
|---|---|
| `ecotone/` | the Python package: rule table, sticks, layout, LEF, schematics |
| `rules/sg13g2.toml` | the rule table, each value with its rule name |
| `cells/CELL/` | stick diagram, schematic generator and its SPICE netlist |
| `lef/`, `verilog/` | committed views; `lef/` is compared with the rebuilt one |
| `benches/` | ngspice decks of the specification rows |
| `signoff/` | `ecotone.toml`, the locked `ecotone.limits.toml`, `pending` |
| `block/platform/` | our part of the OpenROAD platform: tracks, grid, row packing |
| `block/pipe/` | the routed block: structural netlist, SDC, flow configuration |
| `doc/` | template, design review, budget, routed block |
| `doc/datasheets/` | one generated datasheet per cell |
| `tests/` | pytest tests, with our own inputs in `tests/cases/` |

Schematics are written in Hdl21 with ihp-hdl21 (7.0.0, in `.venv-hdl`). Each
cell has a generator `cells/CELL/CELL_schematic.py` that builds its devices
with `ecotone.schematic.nmos` and `pmos` (sizes in um) and writes
`cells/CELL/CELL.spice`: one flat subcircuit of `sg13_lv_nmos` and
`sg13_lv_pmos` lines in the kit's form (`w=0.74u l=0.13u ng=1 m=1`), with a
`*.PININFO` line giving each port's direction. The writer takes Hdl21's own
SPICE output and rewrites it one line per device, and refuses a size without a
unit, an off-grid or too small size, a bulk off its rail, and a port list that
does not match the cell. The netlists are generated files, committed with
their generators. Regenerate them with `make schematics`, or one cell with
`.venv-hdl/bin/python cells/CELL/CELL_schematic.py`. A test checks that each
committed netlist equals a fresh run.

Cells are drawn from stick diagrams (`cells/CELL/CELL.stick`, described in
`doc/template.rst`) by `python -m ecotone.layout`, which sizes every shape
from the rule table and writes `build/gds/CELL.gds`. `python -m ecotone.lef`
writes the LEF abstracts from the built GDS. After a layout change,
`make update-views` copies them into `lef/`.

The routed block is built by `make block`, which assembles the platform in
`build/platform` from the kit's ORFS platform and `block/platform`, then runs
OpenROAD-flow-scripts with `NUM_CORES` taken from `nproc`. The results are
copied to `build/block/pipe/` (`6_final.odb`, `.gds`, `.def`, `.v`), and the
flow's log is `build/block/flow.log`.

## Datasheets

Every cell of the library has a datasheet, `doc/datasheets/CELL.rst`. It is
written by `python -m ecotone.datasheet` from the committed Liberty, Verilog
model and LEF, and from the spec figures in the report of the last `signoff
run` (`build/signoff/ecotone/report.json`), and it names the file and corner
or the bench and corner behind each figure. The sheets are generated files,
committed with their generator. A missing or unreadable report or Liberty
file, or a figure that the report lacks, stops the writer.

`make datasheets` writes the sheets into `build/datasheets/rst` and draws the
pictures into `build/datasheets/`: each layout from `build/gds` by KLayout,
and PHI, Y and YN of every TSEL gate from one ngspice run of the cascade
bench on the extracted netlists. The pictures are never committed.
`make update-datasheets` copies the rebuilt sheets into `doc/datasheets/`.
`make test` runs `make check-datasheets` after its sign-off run, so a sheet
that differs from a fresh build fails the test and the file is named.
