"""Batch ngspice runs: a deck's text in, named vectors out, each run in a folder of its own."""

import argparse
import os
import resource
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

KIT = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
       / "libs.tech" / "combined")
DEVICE = "sky130_fd_pr__nfet_g5v0d10v5"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {None: ("nom", "typical"), "low": ("low", "low"), "high": ("high", "high")}
LOG_TAIL = 15

# ngbehavior=hsa acts while the kit's files are read, so it must be in .spiceinit
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set norefvalue
"""


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    name: str
    deck: str
    vectors: tuple


def default_workers():
    if "DRAMUL_WORKERS" in os.environ:
        return max(1, int(os.environ["DRAMUL_WORKERS"]))
    return max(1, (os.cpu_count() or 2) // 2)


def batch_arguments(program, out, argv=None):
    """--out and --workers of a batch command, with the worker count resolved."""
    parser = argparse.ArgumentParser(prog=program)
    parser.add_argument("--out", default=out)
    parser.add_argument("--workers", type=int, default=None,
                        help="ngspice runs at a time (default DRAMUL_WORKERS or half the cores)")
    args = parser.parse_args(argv)
    args.workers = args.workers or default_workers()
    return args


def batch_cost(start):
    """Wall seconds since start, and the CPU seconds of the ngspice runs started since the process began."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.monotonic() - start, children.ru_utime + children.ru_stime


def model_header(process="tt", temp=27, res=None, cap=None, seed=None):
    """The kit's continuous model files for one corner, loaded as signoff loads them.

    A seed switches the kit's mismatch on and fixes the draw, which ngspice makes while it
    reads the netlist. `set rndseed` did not repeat a draw in a plain run here, and
    `.option seed` does."""
    if process not in PROCESSES:
        raise SpiceError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    if res not in PASSIVES or cap not in PASSIVES:
        raise SpiceError(f"passives res={res!r} cap={cap!r}: each must be low, high or nominal")
    res_file, res_name = PASSIVES[res]
    cap_file, cap_name = PASSIVES[cap]
    continuous = KIT / "continuous"
    lines = [
        f".param MC_MM_SWITCH={0 if seed is None else 1}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_{res_file}.spice",
        f".include {continuous}/parameters_cap_{cap_file}.spice",
        *(f".include {continuous}/models_{kind}.spice"
          for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/res_{res_name}__cap_{cap_name}.spice",
        f".include {KIT}/rescap/res_{res_name}__cap_{cap_name}__lin.spice",
    ]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines.append(f".temp {temp:g}")
    return "\n".join(lines) + "\n"


def _tail(log):
    try:
        lines = log.read_text(errors="replace").splitlines()
    except OSError:
        return "(no log was written)"
    return "\n".join(lines[-LOG_TAIL:]) or "(the log is empty)"


def run(deck, vectors, folder):
    """Runs one deck in folder and returns its vectors by name, as numpy arrays."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    netlist = folder / "deck.spice"
    netlist.write_text(deck)
    raw = netlist.with_suffix(".raw")
    log = netlist.with_suffix(".log")
    raw.unlink(missing_ok=True)

    with open(log, "w") as stream:
        code = NGspiceSimulator.run(netlist.name, cwd=folder, stdout=stream, stderr=stream)
    text = log.read_text(errors="replace")
    if code != 0 or "\nError" in text or text.startswith("Error"):
        raise SpiceError(f"{netlist}: ngspice rejected the deck (exit {code}); its log ends:\n{_tail(log)}")
    if not raw.exists() or raw.stat().st_size == 0:
        raise SpiceError(f"{netlist}: ngspice wrote no raw file; its log ends:\n{_tail(log)}")

    # read every trace in one pass, because each later get_trace would read the whole file again
    data = RawRead(str(raw), traces_to_read="*", verbose=False)
    names = {name.lower(): name for name in data.get_trace_names()}
    result = {}
    for vector in vectors:
        if vector.lower() not in names:
            raise SpiceError(f"{netlist}: vector {vector} is missing from {raw.name} "
                             f"(it holds {', '.join(sorted(names))}); the log ends:\n{_tail(log)}")
        wave = data.get_trace(names[vector.lower()]).get_wave()
        result[vector] = np.real(np.asarray(wave)) if not np.iscomplexobj(wave) else np.asarray(wave)
    return result


def run_all(runs, root, workers=None):
    """Runs every Run in root/<name>, a fixed number at a time, and returns their vectors in order."""
    root = Path(root)
    names = [r.name for r in runs]
    if len(set(names)) != len(names):
        raise SpiceError(f"two runs share a folder name under {root}")
    with ThreadPoolExecutor(max_workers=workers or default_workers()) as pool:
        return list(pool.map(lambda r: run(r.deck, r.vectors, root / r.name), runs))


def remove_raw(folder):
    for raw in Path(folder).rglob("*.raw"):
        raw.unlink()
