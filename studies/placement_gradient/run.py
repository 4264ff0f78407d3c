#!/usr/bin/env python3
"""Iout(0, 0) of the design sizes, and Id(0, 0) of the differential block, under a linear threshold gradient
over the placed units."""

import csv
from pathlib import Path

from dramul import study
from dramul.cell import DIFFERENTIAL
from dramul.sizes import load as load_sizes
from dramul.study import HIGH_VDD, ROOM, Condition

HERE = Path(__file__).resolve().parent

PLACEMENT = study.TOP / "build/gds/stacked_multiplier.placement.csv"
BLOCK_PLACEMENT = study.TOP / "build/gds/differential_multiplier.placement.csv"
BLOCK_SIZES = study.TOP / "design/differential_sizes.toml"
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
    "The differential block was added and the whole study rerun at commit 0521ece with "
    "`make -C studies/placement_gradient`, which also needs the block's placement from `make differential-gds`. "
    "The stacked cell's figures came out as before. The block takes the stacked cell's gradients in uV/um, so its "
    "longer arrays see 8.72 mV across the outermost follower units in x. Under the x gradient each stack's output "
    "moves by about 12 pA at (0, 0), close to the stacked cell's 16.5 pA, but the two stacks are mirrored about "
    "x = 0 and both outputs move the same way, so Id keeps 0.16 pA, about 1 % of either and 3e-6 % of full scale. "
    "The y gradient leaves both outputs and Id at the femtoampere level, as it leaves the stacked cell, because "
    "every reversed unit has the same y as its forward twin. The x gradient does pull the two stacks' gains 0.6 % "
    "apart (110.17 and 110.86 uA/V2), because each stack sees the gradient's mean over its own units as a common "
    "threshold shift of opposite sign, while Kd and the full scale stay as they are.",
)

# follower columns left to right, as (upper row, lower row)
UNMATCHED_COLUMNS = (("M5", "M7"), ("M7", "M5"), ("M6", "M8"), ("M8", "M6"))


def read_placement(path=PLACEMENT, target="gds"):
    if not path.exists():
        raise SystemExit(f"{path} is missing, run make {target} at the top first")
    units = {}
    with open(path, newline="") as file:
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


def centre_of(placement, axis):
    everything = [unit[axis] for unit in placement.values()]
    return (max(everything) + min(everything)) / 2


def gradient(drawn, axis):
    followers = [unit[axis] for unit in drawn.values() if unit["cell"] == "follower_unit"]
    slope = ACROSS_FOLLOWERS / (max(followers) - min(followers))
    return slope, centre_of(drawn, axis)


def device_units(placement, sizes, path=PLACEMENT):
    units = {}
    for name, unit in sorted(placement.items()):
        units.setdefault(unit["device"], []).append(name)
    for device, names in units.items():
        fingers = sizes.devices[device].fingers
        if len(names) != fingers:
            raise SystemExit(f"{path}: {device} has {len(names)} placed units but {fingers} fingers in {sizes.path}")
    return {device: tuple(names) for device, names in units.items()}


def linear_shift(placement, axis, slope, centre):
    return {unit: slope * (spec[axis] - centre) for unit, spec in placement.items()}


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

    # The block takes the stacked cell's gradients in uV/um, about the centre of its own units.
    block = read_placement(BLOCK_PLACEMENT, "differential-gds")
    block_sizes = load_sizes(BLOCK_SIZES, DIFFERENTIAL)
    block_units = device_units(block, block_sizes, BLOCK_PLACEMENT)
    block_plan = [("block_nominal", None), ("block_x", "x"), ("block_y", "y")]
    block_centres = {axis: centre_of(block, axis) for axis in AXES}

    grids, shifts = {}, {}
    for name, placement_name, kind in plan:
        placement = placements[placement_name]
        if kind in AXES:
            shift = linear_shift(placement, kind, *gradients[kind])
        elif kind == "step":
            shift = {unit: step(spec["device"]) for unit, spec in placement.items()}
        else:
            shift = {unit: 0.0 for unit in placement}
        shifts[name] = shift
        grids[name] = study.Grid(CONDITION, sizes, units=device_units(placement, sizes), delvto=shift)
    for name, kind in block_plan:
        shift = linear_shift(block, kind, gradients[kind][0], block_centres[kind]) if kind else {}
        shifts[name] = shift
        grids[name] = study.Grid(CONDITION, block_sizes, units=block_units, delvto=shift, cell=DIFFERENTIAL)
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

    lines += block_section(results, block, gradients, block_centres, block_plan)
    decks = [name for name, *_ in plan] + [name for name, _ in block_plan]
    study.publish(HERE, f"From the placements in build/gds. Decks run: {', '.join(decks)}.", lines, NOTES)


def block_section(results, block, gradients, centres, plan):
    nominal = results["block_nominal"]
    followers = {axis: [unit[axis] for unit in block.values() if unit["cell"] == "follower_unit"] for axis in AXES}
    spans = {axis: gradients[axis][0] * (max(values) - min(values)) for axis, values in followers.items()}
    lines = [
        "",
        "## Differential block",
        "",
        f"The block {DIFFERENTIAL.name} at its own sizes (design/differential_sizes.toml) and placement, under the "
        f"same {gradients['x'][0] * 1e6:.2f} uV/um in x about x0 = {centres['x']:.2f} um and "
        f"{gradients['y'][0] * 1e6:.2f} uV/um in y about y0 = {centres['y']:.2f} um. Its outermost follower units "
        f"then see {spans['x'] * 1e3:.2f} mV in x and {spans['y'] * 1e3:.2f} mV in y. Id = I(zp) - I(zn), and its "
        "full scale is Kd (150 mV)^2.",
        "",
        "| run | threshold shift | I(zp)(0, 0) (pA) | I(zn)(0, 0) (pA) | Id(0, 0) (pA) | change (% of nominal FS) "
        "| Kzp (uA/V2) | Kzn (uA/V2) | own FS (uA) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    described = {None: "none", "x": "x gradient", "y": "y gradient"}
    for name, kind in plan:
        result = results[name]
        change = (result["iout_zero_na"] - nominal["iout_zero_na"]) / (10 * nominal["full_scale_ua"])
        lines.append(f"| {name} | {described[kind]} | {1e3 * result['zp_zero_na']:.3f} "
                     f"| {1e3 * result['zn_zero_na']:.3f} | {1e3 * result['iout_zero_na']:.3f} | {change:+.1e} "
                     f"| {result['zp_k_ua_per_v2']:.2f} | {result['zn_k_ua_per_v2']:.2f} "
                     f"| {result['full_scale_ua']:.3f} |")
    return lines


if __name__ == "__main__":
    main()
