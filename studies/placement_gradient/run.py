#!/usr/bin/env python3
"""Iout(0, 0) under a linear threshold gradient over the placed units."""

import csv
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import bench  # noqa: E402

TOP = HERE.parents[1]
PLACEMENT = TOP / "build/gds/stacked_multiplier.placement.csv"
SIZES = TOP / "design/sizes.toml"
ACROSS_FOLLOWERS = 1e-3
HALF_STEP = 0.5e-3
UPPER, LOWER = ("M5", "M7"), ("M6", "M8")
UPPER_TRIODES, LOWER_TRIODES = ("M1", "M3"), ("M2", "M4")
AXES = ("x", "y")
ROLES = {name: role for name, *_, role in bench.DEVICES}

# follower columns left to right, as (upper row, lower row)
UNMATCHED_COLUMNS = (("M5", "M7"), ("M7", "M5"), ("M6", "M8"), ("M8", "M6"))


def read_sizes():
    by_role = {}
    for spec in tomllib.loads(SIZES.read_text())["device"].values():
        by_role.setdefault(spec["role"], set()).add((spec["l"], spec["w"], spec["fingers"]))
    if any(len(found) != 1 for found in by_role.values()):
        raise SystemExit(f"{SIZES}: devices of one role differ in size")
    (triode,), (follower,) = by_role["triode"], by_role["follower"]
    return bench.Sizes(triode_length=triode[0], triode_width=triode[1], triode_fingers=triode[2],
                       follower_length=follower[0], follower_width=follower[1], follower_fingers=follower[2])


def read_placement():
    if not PLACEMENT.exists():
        raise SystemExit(f"{PLACEMENT} is missing, run make gds at the top first")
    units = {}
    with open(PLACEMENT, newline="") as file:
        for row in csv.DictReader(file):
            if row["cell"] in ("triode_unit", "follower_unit"):
                units[row["unit"]] = {"device": row["device"], "cell": row["cell"], "row": row["row"],
                                      "x": float(row["x_um"]), "y": float(row["y_um"])}
    return units


def unmatched(drawn):
    followers = [unit for unit in drawn.values() if unit["cell"] == "follower_unit"]
    columns = sorted({unit["x"] for unit in followers})
    row_y = {unit["row"]: unit["y"] for unit in followers}
    placement = {name: unit for name, unit in drawn.items() if unit["cell"] == "triode_unit"}
    used = {}
    for x, devices in zip(columns, UNMATCHED_COLUMNS, strict=True):
        for row, device in zip(("upper", "lower"), devices):
            used[device] = used.get(device, 0) + 1
            name = device + "ab"[used[device] - 1]
            placement[name] = {"device": device, "cell": "follower_unit", "row": row,
                               "x": x, "y": row_y[row]}
    return placement


def gradient(drawn, axis):
    followers = [unit[axis] for unit in drawn.values() if unit["cell"] == "follower_unit"]
    everything = [unit[axis] for unit in drawn.values()]
    slope = ACROSS_FOLLOWERS / (max(followers) - min(followers))
    centre = (max(everything) + min(everything)) / 2
    return slope, centre


def device_units(placement, sizes):
    units = {}
    for name, unit in sorted(placement.items()):
        units.setdefault(unit["device"].lower(), []).append(name.lower())
    for device, names in units.items():
        fingers = sizes.of(ROLES[device])[2]
        if len(names) != fingers:
            raise SystemExit(f"{device} has {len(names)} placed units but {fingers} fingers in sizes.toml")
    return {device: tuple(names) for device, names in units.items()}


def step(device):
    if device in UPPER:
        return HALF_STEP
    if device in LOWER:
        return -HALF_STEP
    return 0.0


def alter_delvto(shifts):
    return [f"alter {bench.probe(unit, 'delvto')}={shift:.6g}" for unit, shift in shifts.items() if shift]


def pair_difference(placement, shifts, upper, lower):
    def mean(devices):
        values = [shifts[name.lower()] for name, unit in placement.items() if unit["device"] in devices]
        return sum(values) / len(values)
    return mean(upper) - mean(lower)


def main():
    sizes = read_sizes()
    drawn = read_placement()
    placements = {"drawn": drawn, "unmatched": unmatched(drawn)}
    gradients = {axis: gradient(drawn, axis) for axis in AXES}

    # name, placement, gradient
    plan = [("nominal", "drawn", None), ("follower_step", "drawn", "step"),
            ("x_drawn", "drawn", "x"), ("y_drawn", "drawn", "y"), ("x_unmatched", "unmatched", "x")]

    cases, shifts = [], {}
    for name, placement_name, kind in plan:
        placement = placements[placement_name]
        if kind in AXES:
            slope, centre = gradients[kind]
            shift = {unit.lower(): slope * (spec[kind] - centre) for unit, spec in placement.items()}
        elif kind == "step":
            shift = {unit.lower(): step(spec["device"]) for unit, spec in placement.items()}
        else:
            shift = {unit.lower(): 0.0 for unit in placement}
        shifts[name] = shift
        cases.append(bench.Case(name=name, sizes=sizes, units=device_units(placement, sizes),
                                setup=alter_delvto(shift)))

    # one ngspice at a time
    results = {r["case"].name: r for r in bench.run_all(cases, HERE / "runs", workers=1)}
    nominal = results["nominal"]

    x_slope, x_centre = gradients["x"]
    y_slope, y_centre = gradients["y"]
    lines = [
        f"Written by run.py from the placement in build/gds. Decks run: {', '.join(name for name, *_ in plan)}.",
        "",
        f"All decks are at 5.0 V tt 27 C without mismatch, triode units W = "
        f"{sizes.triode_width / sizes.triode_fingers:g} um L = {sizes.triode_length:g} um and follower units W = "
        f"{sizes.follower_width / sizes.follower_fingers:g} um "
        f"L = {sizes.follower_length:g} um, one instance per placed unit.",
        f"The x gradient is {x_slope * 1e6:.2f} uV/um about x0 = {x_centre:.2f} um and the y gradient "
        f"{y_slope * 1e6:.2f} uV/um about y0 = {y_centre:.2f} um (the centre of the device units). "
        "Each gives 1 mV between the outermost follower unit centres in its direction.",
        "",
        "| run | placement | threshold shift | follower pair difference (mV) | triode pair difference (mV) "
        "| Iout(0, 0) (nA) | change (% of nominal FS) | own FS (uA) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    described = {None: "none", "step": "+0.5 mV on M5/M7, -0.5 mV on M6/M8", "x": "x gradient", "y": "y gradient"}
    for name, placement_name, kind in plan:
        result, placement = results[name], placements[placement_name]
        follower = pair_difference(placement, shifts[name], UPPER, LOWER)
        triode = pair_difference(placement, shifts[name], UPPER_TRIODES, LOWER_TRIODES)
        change = (result["iout_zero_na"] - nominal["iout_zero_na"]) / (10 * nominal["full_scale_ua"])
        lines.append(f"| {name} | {placement_name} | {described[kind]} | {follower * 1e3:+.3f} | {triode * 1e3:+.3f} "
                     f"| {result['iout_zero_na']:.3f} | {change:+.3f} | {result['full_scale_ua']:.3f} |")

    lines += [
        "",
        "| follower unit | drawn x (um) | drawn row | unmatched x (um) | unmatched row |",
        "|---|---|---|---|---|",
    ]
    for unit in sorted(name for name, spec in drawn.items() if spec["cell"] == "follower_unit"):
        first, second = drawn[unit], placements["unmatched"][unit]
        lines.append(f"| {unit} | {first['x']:.2f} | {first['row']} | {second['x']:.2f} | {second['row']} |")

    text = "\n".join(lines) + "\n"
    (HERE / "results.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
