# Dramul

Dramul sizes, draws and signs off analog computing cells on the SKY130 thick-oxide devices. The first block is `stacked_multiplier`, the current-reused four-quadrant multiplier with a single-ended current output. Two halves of triode devices under source followers are stacked between vdd and vss, and the current tapped at the mid node z is the product of the two differential inputs. The cell is drawn from `sky130_fd_pr__nfet_g5v0d10v5` and `res_xhigh_po` and must work from 3.0 to 5.0 V and from -40 to 125 C. The second block, `differential_multiplier`, holds that stack beside its reversed copy for a differential output Id = I(zp) - I(zn), with one divider for both, under its own locked specification. It is sized by the same search, netlisted and benched like the stacked cell, drawn as two mirrored copies of the stacked cell's arrays beside one divider, and signed off on its extracted layout.

## Commands

Every command works on a fresh clone. Each creates a virtual environment in `.venv` and installs the package into it first.

| command | what it does |
|---|---|
| `make` | builds everything below, runs both sign-offs side by side and then the reference comparison and both coupling checks, and ends with both datasheets |
| `make test` | runs the unit tests, builds the equations, tables, the three sizes, netlists, both layouts and their layout checks, then runs both sign-offs side by side (`make signoffs`), `make reference`, `make coupling` and `make differential-coupling` (the CI job). It does not write the datasheets |
| `make unit` | runs the unit tests alone |
| `make equations` | writes the paper's equations and their reductions to `build/equations/report.txt` |
| `make tables` | sweeps nfet_g5v0d10v5 into `build/tables/`, one table a process and temperature |
| `make sizes` | solves the sizes into `build/sizing/sizes.toml`, which `design/sizes.toml` must equal |
| `make reference-sizes` | solves the parallel reference's sizes into `build/sizing/reference_sizes.toml`, which `design/reference_sizes.toml` must equal |
| `make differential-sizes` | solves the differential block's sizes from its own limits and guard bands into `build/sizing/differential_sizes.toml`, which `design/differential_sizes.toml` must equal |
| `make differential-schematics differential-benches` | renders the differential block and its five testbenches in xschem and netlists them |
| `make differential-gds` | draws the differential block's device views into `build/gds/differential_devices/` and assembles `build/gds/differential_multiplier.gds` |
| `make differential-layout-check` | runs the layout check on the differential block and writes `build/layout_check/differential_multiplier/report.txt` |
| `make differential-signoff` | runs `signoff run signoff/differential_multiplier.toml` on the extracted block |
| `make signoffs` | runs `make signoff` and `make differential-signoff` side by side, each printed when it ends |
| `make differential-coupling` | holds every wiring coupling of the extracted block against its mirror under the block's symmetries and writes `build/coupling/differential_multiplier.txt` (after sign-off) |
| `make differential-verify-sizes` | runs the block's benches on its sized schematic through `signoff sim` and writes `build/sizing/differential_report.md` (outside CI) |
| `make verify-sizes` | runs the benches on the sized schematic through `signoff sim` and writes `build/sizing/report.md` (outside CI, several minutes) |
| `make schematics benches` | renders the cell and its testbenches in xschem and netlists them |
| `make reference-schematics reference-benches` | the same for the parallel reference |
| `make reference` | runs the reference's benches on its schematic through `signoff sim` and prints the supply comparison with the stacked cell, after sign-off (`build/reference/comparison.md`) |
| `make gds` | draws the device views in Magic and assembles the cell |
| `make layout-check` | runs the project's own layout check on the cell and writes `build/layout_check/report.txt` |
| `make coupling` | holds every wiring coupling of the extracted cell that `signoff run` leaves against its mirror under x -> -x, y -> -y and writes `build/coupling/report.txt` (after sign-off) |
| `make datasheet` | writes `doc/datasheet.md` and its plots in `doc/datasheet/` from the run folder `build/signoff/stacked_multiplier` (`DATASHEET_RUN`) and the comparison beside it, then the differential block's `doc/differential_datasheet.md` and `doc/differential_datasheet/` from `build/signoff/differential_multiplier` (`DIFFERENTIAL_DATASHEET_RUN`). A missing run folder fails it |
| `make differential-datasheet` | writes the differential block's datasheet alone |
| `make picture`, `make differential-picture` | draw each cell's layout into `doc/stacked_multiplier_layout.png` and `doc/differential_multiplier_layout.png` for its datasheet |

`WORKERS=N` sets how many ngspice runs the tables and the sizer start at once (default half the cores).

Each datasheet names its run by the commit of this tree. report.json records no commit, only a hash of each input, so `make datasheet` refuses a run whose inputs hash differently here, and a tree with uncommitted changes to tracked files other than the datasheets' own. Each run's report.json must name the cell whose datasheet is written from it. For runs left in another checkout, `DATASHEET_RUN`, `DIFFERENTIAL_DATASHEET_RUN` and `DATASHEET_TREE` name that checkout's run folders and root.

## Tools

The project needs xschem, ngspice, Magic, KLayout (with its Python module in `$PYTHON_EXE`), netgen (called by sign-off) and the machine's `signoff` command, with the SKY130 PDK in `$PDK_ROOT`. `.ci/run` checks that each is present.

## Python packages

`make venv` installs these from pyproject.toml. The layout steps use the KLayout module of the kit's Python (`$PYTHON_EXE`) instead.

| package | used here for |
|---|---|
| numpy | device tables, the sizer's search, the bench figures (grid fits, band edges) and the studies |
| scipy | `scipy.stats` in the datasheet (normal probability plot and the chi-square bound of the offset sigma), and root finding in the bandwidth tests |
| sympy | the paper's equations and their reductions in `dramul/equations.py` |
| spicelib | batch ngspice runs and their raw files in `dramul/spice.py` |
| jinja2 | the schematic, symbol and testbench templates, and the decks of the study bench_crosscheck |
| matplotlib | the datasheet's plots |
| pytest | the unit tests (`pip install -e '.[test]'`) |

## Sign-off

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Until then the run ends in `SIGNOFF OPEN`, and `signoff/pending` lists every row of the specification that is not built or met yet, with its reason.

## Layout of the repository

| path | contents |
|---|---|
| `dramul/` | the Python package (batch ngspice runner, cell descriptions, equations, device tables, sizer and sizing check, sizes and limits loaders, placement, schematic and bench rendering, measurements, layout and coupling checks, reference rows and supply comparison, datasheet, command line) |
| `templates/` | jinja2 templates of the cell's schematic and symbol and of the testbenches |
| `xschem/` | rendered schematic, symbol and testbenches, generated and committed, and the xschem flags |
| `design/` | `sizes.toml`, `reference_sizes.toml` and `differential_sizes.toml` (the sizer's output for each cell, committed), and the guard bands `guard_bands.toml` (stacked cell and reference) and `differential_guard_bands.toml` (differential block) |
| `layout/` | `devices.tcl` (Magic device generators) and `assemble.py` (cell assembly in klayout.db) |
| `signoff/` | sign-off configurations of the stacked cell and the differential block, the locked limits of both, the pending list, and the reference's configuration with its rows generated by `python -m dramul.reference_rows` |
| `tests/` | unit tests, test inputs written here (`cases/`), trimmed copies of tool output (`fixtures/`) and the planted faults (`faults/`) |
| `studies/` | short ngspice studies behind the sizes and the design notes |
| `doc/` | design notes, sizing notes, interface, the comparison notes, a picture of each layout, the design review table (`design_review.rst`, one row a finding) and the generated datasheets |
