# Dramul

Dramul sizes, draws and signs off analog computing cells on the SKY130 thick-oxide devices. The first block is `stacked_multiplier`, the current-reused four-quadrant multiplier with a single-ended current output. Two halves of triode devices under source followers are stacked between vdd and vss, and the current tapped at the mid node z is the product of the two differential inputs. The cell is drawn from `sky130_fd_pr__nfet_g5v0d10v5` and `res_xhigh_po` and must work from 3.0 to 5.0 V and from -40 to 125 C.

## Commands

Every command works on a fresh clone. Each creates a virtual environment in `.venv` and installs the package into it first.

| command | what it does |
|---|---|
| `make` | builds everything below and runs sign-off |
| `make test` | runs the unit tests, builds the equations, tables, sizes, netlists, layout and layout check, then runs one `signoff run signoff/stacked_multiplier.toml` (the CI job) |
| `make equations` | writes the paper's equations and their reductions to `build/equations/report.txt` |
| `make tables` | sweeps nfet_g5v0d10v5 into `build/tables/`, one table a process and temperature |
| `make sizes` | solves the sizes into `build/sizing/sizes.toml`, which `design/sizes.toml` must equal |
| `make verify-sizes` | runs the benches on the sized schematic through `signoff sim` and writes `build/sizing/report.md` (outside CI, several minutes) |
| `make schematics benches` | renders the cell and its testbenches in xschem and netlists them |
| `make gds` | draws the device views in Magic and assembles the cell |
| `make layout-check` | runs the project's own layout check on the cell and writes `build/layout_check/report.txt` |

`WORKERS=N` sets how many ngspice runs the tables and the sizer start at once (default half the cores).

## Tools

The project needs xschem, ngspice, Magic, KLayout (with its Python module in `$PYTHON_EXE`), netgen (called by sign-off) and the machine's `signoff` command, with the SKY130 PDK in `$PDK_ROOT`. `.ci/run` checks that each is present.

## Sign-off

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Until then the run ends in `SIGNOFF OPEN`, and `signoff/pending` lists every row of the specification that is not built or met yet, with its reason.

## Layout of the repository

| path | contents |
|---|---|
| `dramul/` | the Python package (batch ngspice runner, equations, device tables, sizer and sizing check, sizes and limits loaders, placement, schematic and bench rendering, measurements, layout check, command line) |
| `templates/` | jinja2 templates of the cell's schematic and symbol and of the testbenches |
| `xschem/` | rendered schematic, symbol and testbenches, generated and committed, and the xschem flags |
| `design/` | `sizes.toml` (the sizer's output, committed) and `guard_bands.toml` |
| `layout/` | `devices.tcl` (Magic device generators) and `assemble.py` (cell assembly in klayout.db) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, test inputs (`cases/`) and the planted faults (`faults/`) |
| `studies/` | short ngspice studies behind the sizes and the design notes |
| `doc/` | design notes, sizing notes, interface, a picture of the layout and the design review table (`design_review.rst`, one row a finding) |
