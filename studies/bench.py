"""Deck writer, runner and figures shared by the multiplier studies."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

LIBRARY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
           / "libs.tech/combined/continuous/sky130.lib.spice")
DEVICE = "sky130_fd_pr__nfet_g5v0d10v5"
STEP = 0.025
GRID = np.round(np.arange(-6, 7) * STEP, 4)
EDGE = 0.15
DIVIDER_OHMS = 1.16e6
WORKERS = 2

# ngbehavior=hsa must be set before the kit's files are parsed
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# name, drain, gate, source, body, role
DEVICES = [
    ("m1", "n1", "xp_hi", "z", "z", "triode"),
    ("m3", "n3", "xn_hi", "z", "z", "triode"),
    ("m5", "vdd", "yp_hi", "n1", "n1", "follower"),
    ("m7", "vdd", "yn_hi", "n3", "n3", "follower"),
    ("m2", "n2", "xn_lo", "0", "0", "triode"),
    ("m4", "n4", "xp_lo", "0", "0", "triode"),
    ("m6", "z", "yp_lo", "n2", "n2", "follower"),
    ("m8", "z", "yn_lo", "n4", "n4", "follower"),
]

INPUTS = """Bxphi xp_hi 0 v=v(z)+v(vcm)+v(x)
Bxnhi xn_hi 0 v=v(z)+v(vcm)-v(x)
Byphi yp_hi 0 v=v(z)+v(vcm)+v(y)
Bynhi yn_hi 0 v=v(z)+v(vcm)-v(y)
Bxplo xp_lo 0 v=v(vcm)+v(x)
Bxnlo xn_lo 0 v=v(vcm)-v(x)
Byplo yp_lo 0 v=v(vcm)+v(y)
Bynlo yn_lo 0 v=v(vcm)-v(y)"""

PROBES = ("vgs", "vds", "vth", "vdsat")


@dataclass
class Sizes:
    triode_length: float = 10.0
    triode_width: float = 10.0
    triode_fingers: int = 2
    follower_length: float = 5.0
    follower_width: float = 10.0
    follower_fingers: int = 2

    def of(self, role):
        if role == "triode":
            return self.triode_length, self.triode_width, self.triode_fingers
        return self.follower_length, self.follower_width, self.follower_fingers


@dataclass
class Case:
    name: str
    corner: str = "tt"
    vdd: float = 5.0
    temp: float = 27.0
    sizes: Sizes = field(default_factory=Sizes)
    seed: int | None = None
    threshold_shift: dict = field(default_factory=dict)
    setup: list = field(default_factory=list)
    region: bool = False
    units: dict = field(default_factory=dict)


def probe(device, quantity):
    return f"@m.x{device}.m{DEVICE}[{quantity}]"


def netlist(case):
    lines = []
    for name, drain, gate, source, body, role in DEVICES:
        length, width, fingers = case.sizes.of(role)
        units = case.units.get(name, (name,))
        if fingers % len(units):
            raise ValueError(f"{name}: {fingers} fingers do not split into {len(units)} units")
        for unit in units:
            unit_gate = gate
            shift = case.threshold_shift.get(unit, 0.0)
            if shift:
                # The subcircuit takes no delvto, so a threshold shift is applied
                # as a series gate source. BSIM4 also uses vth in its mobility
                # term, so this moves Iout a little less than a delvto shift.
                lines.append(f"Vshift_{unit} {gate} g_{unit} dc {shift:.6g}")
                unit_gate = f"g_{unit}"
            lines.append(f"X{unit} {drain} {unit_gate} {source} {body} {DEVICE} "
                         f"L={length:g} W={width / len(units):g} nf={fingers // len(units)}")
    return "\n".join(lines)


def region_control():
    lines = []
    for x in (-EDGE, EDGE):
        for y in (-EDGE, EDGE):
            lines += [f"alter vx dc={x:g}", f"alter vy dc={y:g}", "op",
                      f"echo region {x:g} {y:g}"]
            for name, *_ in DEVICES:
                lines.append("print " + " ".join(probe(name, q) for q in PROBES))
    return "\n".join(lines)


def deck(case):
    half = case.vdd / 2
    control = [*case.setup, f"dc vx {-EDGE:g} {EDGE:g} {STEP:g} vy {-EDGE:g} {EDGE:g} {STEP:g}",
               "wrdata grid.txt v(x) v(y) i(vz) i(vdd)"]
    if case.region:
        control.append(region_control())
    seed = ""
    if case.seed is not None:
        # The mismatch draws are made while the netlist is parsed. A
        # "set rndseed" in .spiceinit or .control did not repeat here, but
        # .options seed does.
        seed = f".options seed={case.seed}\n"
    return f"""stacked multiplier {case.name}
{seed}.lib {LIBRARY} {case.corner}
.temp {case.temp:g}

* supplies and virtual ground
Vdd vdd 0 dc {case.vdd:g}
Rdivider vdd 0 {DIVIDER_OHMS:g}
Vcm vcm 0 dc {half:g}
Vz z 0 dc {half:g}

* bench inputs
Vx x 0 dc 0
Vy y 0 dc 0
{INPUTS}

* cell
{netlist(case)}

.control
set wr_singlescale
set wr_vecnames
{chr(10).join(control)}
quit
.endc
.end
"""


def run(case, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text(deck(case))
    with open(folder / "ngspice.log", "w") as log:
        subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, stdout=log,
                       stderr=subprocess.STDOUT, check=True)
    return figures(case, folder)


def run_all(cases, root, workers=WORKERS):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda case: run(case, root / case.name), cases))


def figures(case, folder):
    table = np.loadtxt(folder / "grid.txt", skiprows=1, usecols=(1, 2, 3, 4))
    if table.shape != (GRID.size ** 2, 4):
        raise RuntimeError(f"{folder}: grid.txt has shape {table.shape}")
    x, y, iout, ivdd = table.T
    product = x * y
    km = np.dot(iout, product) / np.dot(product, product)
    if not np.isfinite(km) or km <= 0:
        raise RuntimeError(f"{folder}: Km = {km}")
    full_scale = km * EDGE ** 2
    centre = np.argmin(np.hypot(x, y))
    result = {
        "case": case,
        "km_ua_per_v2": km * 1e6,
        "full_scale_ua": full_scale * 1e6,
        "supply_ua": -ivdd.min() * 1e6,
        "linearity_pct": 100 * np.abs(iout - km * product).max() / full_scale,
        "iout_zero_na": iout[centre] * 1e9,
        "offset_pct": 100 * iout[centre] / full_scale,
    }
    if case.region:
        result.update(region_margins(folder / "ngspice.log"))
    return result


def region_margins(log):
    values = {}
    pattern = re.compile(r"^@m\.x(m\d)\.m\w+\[(\w+)\]\s*=\s*(\S+)")
    point = None
    for line in log.read_text().splitlines():
        if line.startswith("region "):
            point = tuple(float(v) for v in line.split()[1:])
            continue
        match = pattern.match(line)
        if match and point is not None:
            device, quantity, value = match.groups()
            values[(point, device, quantity)] = float(value)

    triode, follower = [], []
    for x in (-EDGE, EDGE):
        for y in (-EDGE, EDGE):
            for name, *_, role in DEVICES:
                get = lambda q: values[((x, y), name, q)]
                if role == "triode":
                    triode.append((get("vgs") - get("vth") - get("vds"), name, x, y))
                else:
                    follower.append((get("vds") - get("vdsat"), name, x, y))
    worst_triode, worst_follower = min(triode), min(follower)
    return {
        "triode_margin_mv": worst_triode[0] * 1e3,
        "triode_worst": worst_triode[1:],
        "follower_margin_mv": worst_follower[0] * 1e3,
        "follower_worst": worst_follower[1:],
    }
