# Dramul

Dramul sizes, draws and signs off analog computing cells on the SKY130 thick-oxide devices. The first block is `stacked_multiplier`, the current-reused four-quadrant multiplier with a single-ended current output. Two halves of triode devices under source followers are stacked between vdd and vss, and the current tapped at the mid node z is the product of the two differential inputs. The cell is drawn from `sky130_fd_pr__nfet_g5v0d10v5` and `res_xhigh_po` and must work from 3.0 to 5.0 V and from -40 to 125 C.

## Commands

Both commands work on a fresh clone. They create a virtual environment in `.venv` and install the package into it first.

| command | what it does |
|---|---|
| `make` | renders the schematic and netlists it, draws the devices and the cell layout, and runs sign-off |
| `make test` | runs the unit tests, then one `signoff run signoff/stacked_multiplier.toml` |
| `make layout-check` | runs the project's own layout check on the cell and writes `build/layout_check/report.txt` (part of `make` and `make test`) |

## Tools

The project needs xschem, ngspice, Magic, KLayout (with its Python module in `$PYTHON_EXE`), netgen (called by sign-off) and the machine's `signoff` command, with the SKY130 PDK in `$PDK_ROOT`. `.ci/run` checks that each is present.

## Sign-off

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Until then the run ends in `SIGNOFF OPEN`, and `signoff/pending` lists every row of the specification that is not built or met yet, with its reason.

## Layout of the repository

| path | contents |
|---|---|
| `dramul/` | the Python package (batch ngspice runner, equations, device tables, sizes loader, placement, schematic rendering, device list, command line) |
| `templates/` | jinja2 template of the xschem schematic |
| `xschem/` | rendered schematic, generated and committed |
| `design/sizes.toml` | device and divider sizes |
| `layout/` | `devices.tcl` (Magic device generators) and `assemble.py` (cell assembly in klayout.db) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, test inputs (`cases/`) and the planted faults (`faults/`) |
| `studies/` | short ngspice studies behind the sizes and the design notes |
| `docs/` | design notes, interface and a picture of the layout |
| `doc/design_review.rst` | the design review table, one row a finding |
