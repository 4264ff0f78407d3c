#!/usr/bin/env python3
"""The 10/10 and 10/9 um sizes of follower_length with every W and L scaled by 1.5, 1.75 and 2."""

from pathlib import Path

import numpy as np

from dramul import spice, study
from dramul.study import COLD, HIGH_CURRENT, HIGH_VDD, HOT, LOW_SUPPLY, LOW_VDD, ROOM, TRANSFER, Condition

HERE = Path(__file__).resolve().parent

BASE = {"triode": (10.0, 10.0), "follower": (10.0, 9.0)}
SCALES = (1.5, 1.75, 2.0)
SEEDS = range(1, 41)
OFFSET_CONDITIONS = [Condition("tt", HIGH_VDD, temp) for temp in study.LIMITS.temperatures]

# name, condition
BANDWIDTH_CONDITIONS = [
    ("ss", Condition("ss", LOW_VDD, HOT)),
    ("ss", Condition("ss", LOW_VDD, COLD)),
    ("tt", Condition("tt", HIGH_VDD, ROOM)),
    ("slow_passives_high", Condition.at(study.LIMITS.corner("slow_passives_high"), LOW_VDD, HOT)),
]
BANDWIDTH_X = 0.1
SWEEP_START, SWEEP_STOP, POINTS_PER_DECADE = 1e3, 1e9, 50
BAND_DB = 3.0

OFFSET_LIMITS_PCT = (study.LIMITS.minimum("offset"), study.LIMITS.maximum("offset"))
BANDWIDTH_LIMIT_MHZ = study.LIMITS.minimum("bandwidth")

NOTES = (
    "Rerun on dramul/study.py and the kit's continuous model files, with every figure as in the run before, which "
    "loaded the library's sections. The slow_passives_high rows now load ss devices with the high resistor and "
    "capacitor parameters of that corner, where the run before had to use the plain ss section. They still repeat "
    "3.0 V ss 125 C, because the decks hold no kit resistor or capacitor and the FET models never read those "
    "parameters. The AC runs now hold the AC sweep alone and Km x comes from the DC grid at the same condition, "
    "which adds one grid a scale for slow_passives_high (393 decks against 390). A tie between mirror devices to "
    "within 1 uV is now given at the first device by name, so the unchanged least margins at s = 1.75 (ss and "
    "fs -40 C) and s = 2 (ss -40 C) are placed at M1 or M5 (-150, +150) where the run before gave M2 or M6 "
    "(+150, +150).",
)

# sigma of the kit's threshold mismatch for nfet_g5v0d10v5, W and L in um
MISMATCH_MV_UM = 8.2


def bandwidth_run(name, condition, sizes):
    # y carries the AC signal, + on the yp copies and - on the yn copies through the behavioural sources
    body = study.circuit(sizes, condition.vdd, x=BANDWIDTH_X, y_ac=True)
    sweep = f"ac dec {POINTS_PER_DECADE} {SWEEP_START:g} {SWEEP_STOP:g}"
    return spice.Run(name, study.deck(name, condition.header(), body, ("i(vz)",), [sweep]), ("frequency", "i(vz)"))


def dc_name(scale, name, condition):
    """The DC grid that gives Km x for a bandwidth condition, shared with the bounding grids where it can be."""
    if condition in study.BOUNDING:
        return f"s{scale:g}_{condition.tag}"
    return f"s{scale:g}_{name}_{condition.tag}"


def bandwidth(vectors):
    frequency = np.real(vectors["frequency"])
    magnitude = np.abs(vectors["i(vz)"])
    gain_db = 20 * np.log10(magnitude / magnitude[0])
    outside = np.flatnonzero(np.abs(gain_db) > BAND_DB)
    figures = {"low_frequency_ua_per_v": magnitude[0] * 1e6}
    if not outside.size:
        figures.update(bandwidth_mhz=frequency[-1] / 1e6, bound=True, exit="none",
                       dip_db=gain_db.min(), peak_db=gain_db.max())
        return figures

    # band edge crossing, interpolated on a log frequency axis
    index = outside[0]
    edge = np.copysign(BAND_DB, gain_db[index])
    fraction = (edge - gain_db[index - 1]) / (gain_db[index] - gain_db[index - 1])
    log_f = np.log10(frequency[index - 1]) + fraction * np.log10(frequency[index] / frequency[index - 1])
    figures.update(bandwidth_mhz=10 ** log_f / 1e6, bound=False, exit="above" if edge > 0 else "below",
                   dip_db=gain_db[:index].min(), peak_db=gain_db[:index].max())
    return figures


def bandwidth_text(b):
    return f"> {b['bandwidth_mhz']:.0f}" if b["bound"] else f"{b['bandwidth_mhz']:.0f}"


def sigma_mv(length, width):
    return MISMATCH_MV_UM / np.sqrt(length * width)


def corner_text(condition):
    passives = [f"{kind} {value}" for kind, value in (("res", condition.res), ("cap", condition.cap)) if value]
    return ", ".join([condition.process, *passives])


def main():
    base = study.resized(study.design_sizes(), **BASE)
    grids, ac_runs = {}, []
    for scale in SCALES:
        sizes = study.scaled(base, scale)
        grids.update(study.bounding_plan(f"s{scale:g}", sizes))
        for condition in OFFSET_CONDITIONS:
            for seed in SEEDS:
                grids[f"s{scale:g}_{condition.tag}_seed{seed:02d}"] = study.Grid(condition, sizes, seed=seed)
        for name, condition in BANDWIDTH_CONDITIONS:
            ac_runs.append(bandwidth_run(f"s{scale:g}_bw_{name}_{condition.vdd:g}v_{condition.temp:g}c",
                                         condition, sizes))
            grids.setdefault(dc_name(scale, name, condition), study.Grid(condition, sizes))

    vectors = study.run(HERE, [study.grid_run(name, grid) for name, grid in grids.items()] + ac_runs)
    results = {name: {"grid": grid, **study.figures(vectors[name], grid, name)} for name, grid in grids.items()}

    entries = []
    for scale in SCALES:
        prefix = f"s{scale:g}"
        entry = {"scale": scale, "sizes": study.scaled(base, scale), **study.bounds(results, prefix)}

        entry["offset"] = {}
        for condition in OFFSET_CONDITIONS:
            chosen = [results[f"{prefix}_{condition.tag}_seed{seed:02d}"] for seed in SEEDS]
            entry["offset"][condition.temp] = {
                **study.spread([r["offset_pct"] for r in chosen]),
                "cells": study.spread_cells([r["offset_pct"] for r in chosen]),
                "full_scale_ua": np.mean([r["full_scale_ua"] for r in chosen]),
            }

        entry["bandwidth"] = []
        for name, condition in BANDWIDTH_CONDITIONS:
            run_name = f"{prefix}_bw_{name}_{condition.vdd:g}v_{condition.temp:g}c"
            dc = results[dc_name(scale, name, condition)]
            entry["bandwidth"].append({"name": name, "condition": condition, "run": run_name,
                                       "km_x_ua_per_v": dc["km_ua_per_v2"] * BANDWIDTH_X,
                                       **bandwidth(vectors[run_name])})

        worst_temp = max(entry["offset"], key=lambda t: max(-entry["offset"][t]["low"], entry["offset"][t]["high"]))
        worst = entry["offset"][worst_temp]
        entry["offset_worst_pct"] = worst["low"] if -worst["low"] > worst["high"] else worst["high"]
        entry["offset_worst_at"] = worst_temp
        entry["bandwidth_least"] = min(entry["bandwidth"], key=lambda b: b["bandwidth_mhz"])
        entry["meets"].update({
            "offset": all(OFFSET_LIMITS_PCT[0] <= o["low"] and o["high"] <= OFFSET_LIMITS_PCT[1]
                          for o in entry["offset"].values()),
            "bandwidth": entry["bandwidth_least"]["bandwidth_mhz"] >= BANDWIDTH_LIMIT_MHZ,
        })
        entries.append(entry)

    lines = [
        "## Sizes",
        "",
        f"The mismatch sigma is the kit's {MISMATCH_MV_UM:g} mV/sqrt(L W) on each device's delvto.",
        "",
        "| scale | triode W/L (um) | follower W/L (um) | W/L ratio | triode sigma (mV) | follower sigma (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for entry in entries:
        (tw, tl, _), (fw, fl, _) = (study.role_size(entry["sizes"], role) for role in ("triode", "follower"))
        lines.append(f"| {entry['scale']:g} | {tw:g}/{tl:g} | {fw:g}/{fl:g} | {(fw / fl) / (tw / tl):.2f} "
                     f"| {sigma_mv(tl, tw):.3f} | {sigma_mv(fl, fw):.3f} |")

    lines += [
        "",
        f"## Region margins at {LOW_VDD:.1f} V",
        "",
        "| scale | corner | T (C) | triode margin (mV) | at | follower margin (mV) | at | run |",
        "|---|---|---|---|---|---|---|---|",
        *(f"| {entry['scale']:g} | {condition.process} | {condition.temp:g} "
          f"| {study.region_cells(entry['at'][condition])} | s{entry['scale']:g}_{condition.tag} |"
          for entry in entries for condition in LOW_SUPPLY),
        "",
        *study.transfer_section(("scale",), entries, lambda entry: f"{entry['scale']:g}"),
        "",
        "## Offset under mismatch",
        "",
        f"tt with mismatch at {HIGH_VDD:.1f} V, seeds {SEEDS[0]} to {SEEDS[-1]} at each temperature "
        "(runs sSCALE_tt_5v_TEMPc_seedNN). Each offset is Iout(0, 0) in percent of the sample's own full scale.",
        "",
        f"| scale | T (C) | {study.SPREAD_HEADER} | mean FS (uA) |",
        "|---|---|---|---|---|---|---|---|",
        *(f"| {entry['scale']:g} | {temp:g} | {o['cells']} | {o['full_scale_ua']:.3f} |"
          for entry in entries for temp, o in entry["offset"].items()),
        "",
        "## Bandwidth",
        "",
        f"x is held at {1e3 * BANDWIDTH_X:.0f} mV and y carries the AC signal, + on the yp copies and - on the yn "
        f"copies, with Iout taken into the ideal virtual ground at z. The bandwidth is the lowest frequency at which "
        f"|Iout / y| leaves +/-{BAND_DB:g} dB of its value at {SWEEP_START / 1e3:g} kHz, from a sweep of "
        f"{SWEEP_START / 1e3:g} kHz to {SWEEP_STOP / 1e9:g} GHz at {POINTS_PER_DECADE} points a decade. "
        "A \">\" marks a curve that stays in the band up to the top of the sweep. The dip and peak columns give the "
        "gain extremes below the bandwidth, and Km x is the DC figure for comparison with the 1 kHz gain, from the "
        "DC grid at the same condition.",
        "",
        "| scale | condition | models | VDD (V) | T (C) | 1 kHz gain (uA/V) | Km x (uA/V) | bandwidth (MHz) "
        "| leaves band | dip (dB) | peak (dB) | run |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
        *(f"| {entry['scale']:g} | {b['name']} | {corner_text(b['condition'])} | {b['condition'].vdd:.1f} "
          f"| {b['condition'].temp:g} | {b['low_frequency_ua_per_v']:.2f} | {b['km_x_ua_per_v']:.2f} "
          f"| {bandwidth_text(b)} | {b['exit']} | {b['dip_db']:+.2f} | {b['peak_db']:+.2f} | {b['run']} |"
          for entry in entries for b in entry["bandwidth"]),
        "",
        "These bandwidths come from device capacitance alone, because the cell has no capacitors of its own. The "
        "layout wiring is not in the decks, and AD, AS, PD and PS stay at the kit's default of zero.",
        "",
        "## Summary",
        "",
        "A scale meets the rows if " + study.bounds_rule(
            f"the supply is under {study.SUPPLY_LIMIT_UA:.0f} uA",
            f"the worse linearity is under {study.LINEARITY_LIMIT_PCT:g} %",
            f"mean +/- 3 sigma of the offset stays within {OFFSET_LIMITS_PCT[0]:+g} to {OFFSET_LIMITS_PCT[1]:+g} % "
            "at every temperature",
            f"the least bandwidth is at least {BANDWIDTH_LIMIT_MHZ:g} MHz") + ".",
        "",
        f"| scale | least triode margin (mV) | at | least follower margin (mV) | supply (uA) | Km {TRANSFER[0].label} "
        "(uA/V2) | linearity (%) | worst offset (%) | at (C) | least bandwidth (MHz) | at | meets |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in entries:
        slowest = entry["bandwidth_least"]
        failed = [row for row, ok in entry["meets"].items() if not ok]
        lines.append(
            f"| {entry['scale']:g} | {entry['triode_least_mv']:.0f} | {entry['triode_least_at']} "
            f"| {entry['follower_least_mv']:.0f} | {entry['supply_ua']:.1f} "
            f"| {entry['at'][TRANSFER[0]]['km_ua_per_v2']:.1f} | {entry['linearity_pct']:.2f} "
            f"| {entry['offset_worst_pct']:+.2f} | {entry['offset_worst_at']:g} | {bandwidth_text(slowest)} "
            f"| {slowest['name']} {slowest['condition'].vdd:.1f} V {slowest['condition'].temp:g} C "
            f"| {'yes' if not failed else 'no (' + ', '.join(failed) + ')'} |")

    study.publish(HERE, f"{len(grids) + len(ac_runs)} decks, every device with nf = 2. "
                        "Margins give the worst device and its (x, y) in mV.", lines, NOTES)


if __name__ == "__main__":
    main()
