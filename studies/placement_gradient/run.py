#!/usr/bin/env python3
"""Iout(0, 0) of the design sizes under a linear threshold gradient over the placed units."""

import csv
from pathlib import Path

from dramul import study
from dramul.study import HIGH_VDD, ROOM, Condition

HERE = Path(__file__).resolve().parent

PLACEMENT = study.TOP / "build/gds/stacked_multiplier.placement.csv"
CONDITION = Condition("tt", HIGH_VDD, ROOM)
ACROSS_FOLLOWERS = 1e-3
HALF_STEP = 0.5e-3
UPPER, LOWER = ("M5", "M7"), ("M6", "M8")
UPPER_TRIODES, LOWER_TRIODES = ("M1", "M3"), ("M2", "M4")
AXES = ("x", "y")

NOTES = (
    "Rerun at commit 21f2c2b, after the rows became M1 M2 M4 M3 over M3 M4 M2 M1 and M5 M6 M8 M7 over M7 M8 M6 M5 "
    "for the balanced channel. Every device keeps its centroid, so both pair differences stay at zero. The x gradient "
    "now leaves 0.017 nA at Iout(0, 0), under 0.001 % of full scale, where the earlier rows left under 1 fA. The units "
    "of the upper followers M5 and M7 now both sit 24.6 um either side of the centre and those of the lower followers "
    "M6 and M8 8.2 um, where each half used to hold one far and one near device, so the second-order change of each "
    "unit pair no longer cancels between the halves.",
)

# follower columns left to right, as (upper row, lower row)
UNMATCHED_COLUMNS = (("M5", "M7"), ("M7", "M5"), ("M6", "M8"), ("M8", "M6"))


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
        units.setdefault(unit["device"], []).append(name)
    for device, names in units.items():
        fingers = sizes.devices[device].fingers
        if len(names) != fingers:
            raise SystemExit(f"{PLACEMENT}: {device} has {len(names)} placed units but {fingers} fingers in sizes.toml")
    return {device: tuple(names) for device, names in units.items()}


def step(device):
    if device in UPPER:
        return HALF_STEP
    if device in LOWER:
        return -HALF_STEP
    return 0.0


def pair_difference(placement, shifts, upper, lower):
    def mean(devices):
        values = [shifts[name] for name, unit in placement.items() if unit["device"] in devices]
        return sum(values) / len(values)
    return mean(upper) - mean(lower)


def main():
    sizes = study.design_sizes()
    drawn = read_placement()
    placements = {"drawn": drawn, "unmatched": unmatched(drawn)}
    gradients = {axis: gradient(drawn, axis) for axis in AXES}

    # name, placement, gradient
    plan = [("nominal", "drawn", None), ("follower_step", "drawn", "step"),
            ("x_drawn", "drawn", "x"), ("y_drawn", "drawn", "y"), ("x_unmatched", "unmatched", "x")]

    grids, shifts = {}, {}
    for name, placement_name, kind in plan:
        placement = placements[placement_name]
        if kind in AXES:
            slope, centre = gradients[kind]
            shift = {unit: slope * (spec[kind] - centre) for unit, spec in placement.items()}
        elif kind == "step":
            shift = {unit: step(spec["device"]) for unit, spec in placement.items()}
        else:
            shift = {unit: 0.0 for unit in placement}
        shifts[name] = shift
        grids[name] = study.Grid(CONDITION, sizes, units=device_units(placement, sizes), delvto=shift)
    results = study.measure(HERE, grids)
    nominal = results["nominal"]

    x_slope, x_centre = gradients["x"]
    y_slope, y_centre = gradients["y"]
    triode, follower = (study.role_size(sizes, role) for role in ("triode", "follower"))
    lines = [
        f"All decks are at {CONDITION.label} without mismatch, triode units W = {triode[0] / triode[2]:g} um "
        f"L = {triode[1]:g} um and follower units W = {follower[0] / follower[2]:g} um L = {follower[1]:g} um, "
        "one instance per placed unit.",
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

    study.publish(HERE, f"From the placement in build/gds. Decks run: {', '.join(name for name, *_ in plan)}.",
                  lines, NOTES)


if __name__ == "__main__":
    main()
