"""Helpers for the tests that netlist a bench with xschem and run it as signoff would."""

import os
import subprocess
from pathlib import Path

from dramul import schematic, spice

ROOT = Path(__file__).resolve().parent.parent
RCFILE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/xschemrc"


def netlist_bench(name, folder):
    """The committed bench sheet netlisted as the Makefile netlists it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    flags, settings = schematic.xschem_flags()
    settings = f"set top_is_subckt 0; {settings}; append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}"
    subprocess.run(["xschem", *flags, "--rcfile", str(RCFILE), "--tcl", settings,
                    "-o", str(folder), "-N", f"{name}.spice", str(ROOT / "xschem" / f"{name}.sch")],
                   cwd=folder, check=True, capture_output=True, timeout=120)
    return folder / f"{name}.spice"


def netlist_sheet(sheet, folder):
    """A cell's sheet netlisted as a subcircuit, as the Makefile netlists it, into folder/NAME.spice."""
    sheet, folder = Path(sheet), Path(folder)
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    flags, settings = schematic.xschem_flags()
    subprocess.run(["xschem", *flags, "--rcfile", str(RCFILE), "--tcl", f"set top_is_subckt 1; {settings}",
                    "-o", str(folder), "-N", f"{sheet.stem}.spice", str(sheet)],
                   cwd=folder, check=True, capture_output=True, timeout=120)
    return folder / f"{sheet.stem}.spice"


def cell_netlist(bench, path, cell="stacked_multiplier"):
    """The cell's .subckt that xschem copied into a bench netlist, written alone as signoff hands it over."""
    lines, inside = [], False
    for line in Path(bench).read_text().splitlines():
        if line.lower().startswith(f".subckt {cell} "):
            inside = True
        if inside:
            lines.append(line)
        if inside and line.lower().startswith(".ends"):
            break
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def header(path, process="tt", temp=27, vdd=3.3):
    Path(path).write_text(spice.model_header(process, temp) + f".param vdd={vdd:g}\n")
    return Path(path)


def run_control_deck(deck, folder):
    """Runs a deck that carries its own control block, in folder, as signoff runs a bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "\nError" in log:
        raise AssertionError(f"{folder / 'run.sp'}: ngspice failed (exit {result.returncode}):\n{log[-2000:]}")
    return log
