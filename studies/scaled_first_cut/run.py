#!/usr/bin/env python3
"""First-cut sizes (triode 10/10, follower 10/9) with every W and L scaled by 1.5, 1.75 and 2."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import bench  # noqa: E402

SCALES = (1.5, 1.75, 2.0)
BASE = bench.Sizes(follower_length=9.0)

# corner, VDD, T
LOW_SUPPLY = [("ss", 3.0, -40), ("ss", 3.0, 125), ("sf", 3.0, -40), ("fs", 3.0, -40)]
HIGH_CURRENT = ("ff", 5.0, -40)
TRANSFER = [("tt", 5.0, 27), ("ss", 3.0, -40)]
CONDITIONS = list(dict.fromkeys(LOW_SUPPLY + [HIGH_CURRENT] + TRANSFER))

SEEDS = range(1, 41)
OFFSET_TEMPERATURES = (-40, 27, 125)

# name, library section, VDD, T
# The continuous library has high capacitors only in hh and lh, both with tt
# devices, so slow_passives_high falls back to the ss section.
BANDWIDTH_CONDITIONS = [
    ("ss", "ss", 3.0, 125),
    ("ss", "ss", 3.0, -40),
    ("tt", "tt", 5.0, 27),
    ("slow_passives_high", "ss", 3.0, 125),
]
BANDWIDTH_X = 0.1
SWEEP_START, SWEEP_STOP, POINTS_PER_DECADE = 1e3, 1e9, 50
BAND_DB = 3.0

# limits
TRIODE_MARGIN_MV = 50.0
TRIODE_GUARD_MV = 30.0
FOLLOWER_MARGIN_MV = 50.0
SUPPLY_LIMIT_UA = 300.0
LINEARITY_LIMIT_PCT = 3.0
OFFSET_LIMIT_PCT = 10.0
BANDWIDTH_LIMIT_MHZ = 10.0

MISMATCH_MV_UM = 8.2


def scaled(scale):
    return bench.Sizes(triode_length=BASE.triode_length * scale, triode_width=BASE.triode_width * scale,
                       triode_fingers=BASE.triode_fingers,
                       follower_length=BASE.follower_length * scale, follower_width=BASE.follower_width * scale,
                       follower_fingers=BASE.follower_fingers)


def ratio(sizes):
    return (sizes.follower_width / sizes.follower_length) / (sizes.triode_width / sizes.triode_length)


def label(condition):
    corner, vdd, temp = condition
    return f"{vdd:.1f} V {corner} {temp:g} C"


def region_cases(scale):
    return [bench.Case(name=f"s{scale:g}_{corner}_{vdd:g}v_{temp:g}c", corner=corner, vdd=vdd, temp=temp,
                       sizes=scaled(scale), region=True)
            for corner, vdd, temp in CONDITIONS]


def offset_cases(scale):
    return [bench.Case(name=f"s{scale:g}_tt_5v_{temp:g}c_seed{seed:02d}", corner="tt_mm", temp=temp, seed=seed,
                       sizes=scaled(scale))
            for temp in OFFSET_TEMPERATURES for seed in SEEDS]


def bandwidth_cases(scale):
    # The AC run goes ahead of the bench's own DC grid, which then sweeps x
    # and y over the grid as usual. The acmag on vy reaches all four y copies
    # through the behavioural sources, + on yp and - on yn.
    setup = [f"alter vx dc={BANDWIDTH_X:g}", "alter @vy[acmag]=1",
             f"ac dec {POINTS_PER_DECADE} {SWEEP_START:g} {SWEEP_STOP:g}",
             "wrdata ac.txt mag(i(vz))"]
    return [bench.Case(name=f"s{scale:g}_bw_{name}_{vdd:g}v_{temp:g}c", corner=section, vdd=vdd, temp=temp,
                       sizes=scaled(scale), setup=setup)
            for name, section, vdd, temp in BANDWIDTH_CONDITIONS]


def bandwidth(result):
    folder = HERE / "runs" / result["case"].name
    frequency, magnitude = np.loadtxt(folder / "ac.txt", skiprows=1, usecols=(0, 1)).T
    gain_db = 20 * np.log10(magnitude / magnitude[0])
    outside = np.flatnonzero(np.abs(gain_db) > BAND_DB)
    figures = {"low_frequency_ua_per_v": magnitude[0] * 1e6}
    if not outside.size:
        figures.update(bandwidth_mhz=frequency[-1] / 1e6, bound=True, exit="none",
                       dip_db=gain_db.min(), peak_db=gain_db.max())
        return figures

    # Interpolate the crossing of the band edge on a log frequency axis
    index = outside[0]
    edge = np.copysign(BAND_DB, gain_db[index])
    fraction = (edge - gain_db[index - 1]) / (gain_db[index] - gain_db[index - 1])
    log_f = np.log10(frequency[index - 1]) + fraction * np.log10(frequency[index] / frequency[index - 1])
    figures.update(bandwidth_mhz=10 ** log_f / 1e6, bound=False, exit="above" if edge > 0 else "below",
                   dip_db=gain_db[:index].min(), peak_db=gain_db[:index].max())
    return figures


def worst_at(worst):
    device, x, y = worst
    return f"{device} ({1e3 * x:+.0f}, {1e3 * y:+.0f})"


def sigma_mv(length, width):
    return MISMATCH_MV_UM / np.sqrt(length * width)


def main():
    cases = [case for scale in SCALES
             for case in region_cases(scale) + offset_cases(scale) + bandwidth_cases(scale)]
    results = bench.run_all(cases, HERE / "runs")
    by_name = {r["case"].name: r for r in results}

    entries = []
    for scale in SCALES:
        sizes = scaled(scale)
        entry = {"scale": scale, "sizes": sizes}
        for condition in CONDITIONS:
            corner, vdd, temp = condition
            entry[condition] = by_name[f"s{scale:g}_{corner}_{vdd:g}v_{temp:g}c"]

        entry["offset"] = {}
        for temp in OFFSET_TEMPERATURES:
            chosen = [by_name[f"s{scale:g}_tt_5v_{temp:g}c_seed{seed:02d}"] for seed in SEEDS]
            values = np.array([r["offset_pct"] for r in chosen])
            mean, sigma = values.mean(), values.std(ddof=1)
            entry["offset"][temp] = {
                "samples": values.size, "mean": mean, "sigma": sigma,
                "low": mean - 3 * sigma, "high": mean + 3 * sigma,
                "full_scale_ua": np.mean([r["full_scale_ua"] for r in chosen]),
            }

        entry["bandwidth"] = []
        for name, section, vdd, temp in BANDWIDTH_CONDITIONS:
            result = by_name[f"s{scale:g}_bw_{name}_{vdd:g}v_{temp:g}c"]
            entry["bandwidth"].append({"name": name, "section": section, "vdd": vdd, "temp": temp,
                                       "result": result, **bandwidth(result)})

        # summary
        tightest = min(LOW_SUPPLY, key=lambda c: entry[c]["triode_margin_mv"])
        entry["triode_least_mv"] = entry[tightest]["triode_margin_mv"]
        entry["triode_least_at"] = f"{tightest[0]} {tightest[2]:g} C"
        entry["follower_least_mv"] = min(entry[c]["follower_margin_mv"] for c in LOW_SUPPLY)
        entry["supply_ua"] = entry[HIGH_CURRENT]["supply_ua"]
        entry["linearity_pct"] = max(entry[c]["linearity_pct"] for c in TRANSFER)
        worst_temp = max(OFFSET_TEMPERATURES,
                         key=lambda t: max(-entry["offset"][t]["low"], entry["offset"][t]["high"]))
        worst = entry["offset"][worst_temp]
        entry["offset_worst_pct"] = worst["low"] if -worst["low"] > worst["high"] else worst["high"]
        entry["offset_worst_at"] = worst_temp
        slowest = min(entry["bandwidth"], key=lambda b: b["bandwidth_mhz"])
        entry["bandwidth_least"] = slowest
        entry["meets"] = {
            "triode": entry["triode_least_mv"] >= TRIODE_MARGIN_MV + TRIODE_GUARD_MV,
            "follower": entry["follower_least_mv"] >= FOLLOWER_MARGIN_MV,
            "supply": entry["supply_ua"] < SUPPLY_LIMIT_UA,
            "linearity": entry["linearity_pct"] < LINEARITY_LIMIT_PCT,
            "offset": abs(entry["offset_worst_pct"]) <= OFFSET_LIMIT_PCT,
            "bandwidth": slowest["bandwidth_mhz"] >= BANDWIDTH_LIMIT_MHZ,
        }
        entries.append(entry)

    def bandwidth_text(b):
        return f"> {b['bandwidth_mhz']:.0f}" if b["bound"] else f"{b['bandwidth_mhz']:.0f}"

    lines = [
        f"Written by run.py. {len(cases)} decks, every device with nf = 2. Margins give the worst device "
        "and its (x, y) in mV.",
        "",
        "## Sizes",
        "",
        f"The mismatch sigma is the kit's {MISMATCH_MV_UM:g} mV/sqrt(L W) on each device's delvto.",
        "",
        "| scale | triode W/L (um) | follower W/L (um) | W/L ratio | triode sigma (mV) | follower sigma (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for entry in entries:
        sizes = entry["sizes"]
        lines.append(f"| {entry['scale']:g} | {sizes.triode_width:g}/{sizes.triode_length:g} "
                     f"| {sizes.follower_width:g}/{sizes.follower_length:g} | {ratio(sizes):.2f} "
                     f"| {sigma_mv(sizes.triode_length, sizes.triode_width):.3f} "
                     f"| {sigma_mv(sizes.follower_length, sizes.follower_width):.3f} |")

    lines += [
        "",
        "## Region margins at 3.0 V",
        "",
        "| scale | corner | T (C) | triode margin (mV) | at | follower margin (mV) | at | run |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for entry in entries:
        for condition in LOW_SUPPLY:
            result = entry[condition]
            corner, vdd, temp = condition
            lines.append(f"| {entry['scale']:g} | {corner} | {temp:g} | {result['triode_margin_mv']:.0f} "
                         f"| {worst_at(result['triode_worst'])} | {result['follower_margin_mv']:.0f} "
                         f"| {worst_at(result['follower_worst'])} | {result['case'].name} |")

    lines += [
        "",
        "## Supply and transfer",
        "",
        f"The supply is at {label(HIGH_CURRENT)} and includes the divider.",
        "",
        "| scale | supply (uA) "
        + "".join(f"| Km (uA/V2) {label(c)} | FS (uA) {label(c)} | linearity (%) {label(c)} " for c in TRANSFER)
        + "|",
        "|---|---|" + "---|---|---|" * len(TRANSFER),
    ]
    for entry in entries:
        cells = [f"{entry['scale']:g}", f"{entry['supply_ua']:.1f}"]
        for condition in TRANSFER:
            result = entry[condition]
            cells += [f"{result['km_ua_per_v2']:.1f}", f"{result['full_scale_ua']:.3f}",
                      f"{result['linearity_pct']:.2f}"]
        lines.append("| " + " | ".join(cells) + " |")

    lines += [
        "",
        "## Offset under mismatch",
        "",
        f"tt with mismatch at 5.0 V, seeds {SEEDS[0]} to {SEEDS[-1]} at each temperature "
        "(runs sSCALE_tt_5v_TEMPc_seedNN). Each offset is Iout(0, 0) in percent of the sample's own full scale.",
        "",
        "| scale | T (C) | samples | mean (%) | sigma (%) | mean - 3 sigma (%) | mean + 3 sigma (%) | mean FS (uA) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for entry in entries:
        for temp in OFFSET_TEMPERATURES:
            o = entry["offset"][temp]
            lines.append(f"| {entry['scale']:g} | {temp:g} | {o['samples']} | {o['mean']:+.3f} | {o['sigma']:.3f} "
                         f"| {o['low']:+.2f} | {o['high']:+.2f} | {o['full_scale_ua']:.3f} |")

    lines += [
        "",
        "## Bandwidth",
        "",
        f"x is held at {1e3 * BANDWIDTH_X:.0f} mV and y carries the AC signal, + on the yp copies and - on the yn "
        f"copies, with Iout taken into the ideal virtual ground at z. The bandwidth is the lowest frequency at which "
        f"|Iout / y| leaves +/-{BAND_DB:g} dB of its value at {SWEEP_START / 1e3:g} kHz, from a sweep of "
        f"{SWEEP_START / 1e3:g} kHz to {SWEEP_STOP / 1e9:g} GHz at {POINTS_PER_DECADE} points a decade. "
        "A \">\" marks a curve that stays in the band up to the top of the sweep. The dip and peak columns give the "
        "gain extremes below the bandwidth, and Km x is the DC figure for comparison with the 1 kHz gain.",
        "",
        "| scale | condition | section | VDD (V) | T (C) | 1 kHz gain (uA/V) | Km x (uA/V) | bandwidth (MHz) "
        "| leaves band | dip (dB) | peak (dB) | run |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in entries:
        for b in entry["bandwidth"]:
            km_x = b["result"]["km_ua_per_v2"] * BANDWIDTH_X
            lines.append(f"| {entry['scale']:g} | {b['name']} | {b['section']} | {b['vdd']:.1f} | {b['temp']:g} "
                         f"| {b['low_frequency_ua_per_v']:.2f} | {km_x:.2f} | {bandwidth_text(b)} | {b['exit']} "
                         f"| {b['dip_db']:+.2f} | {b['peak_db']:+.2f} | {b['result']['case'].name} |")
    lines += [
        "",
        "The slow_passives_high rows use the ss section, because no section of the continuous library pairs ss "
        "devices with high capacitors (parameters_cap_high.spice is loaded only by hh and lh, which use tt devices). "
        "That file scales only the kit's capacitor models, which the FET models never reference, so these rows "
        "repeat 3.0 V ss 125 C.",
        "",
        "Note that these bandwidths come from device capacitance alone, because the cell has no explicit "
        "capacitors. The layout wiring (about 2 pF in all over the cell, split among the nodes in a way not yet "
        "known) is not in the decks. The bench also leaves AD, AS, PD and PS at the kit's default of zero, so the "
        "drain and source junctions add under 1 fF a device.",
        "",
        "## Summary",
        "",
        f"A scale meets the rows if its least triode margin over the four 3.0 V conditions is at least "
        f"{TRIODE_MARGIN_MV + TRIODE_GUARD_MV:.0f} mV ({TRIODE_MARGIN_MV:.0f} mV plus {TRIODE_GUARD_MV:.0f} mV guard), "
        f"its least follower margin is at least {FOLLOWER_MARGIN_MV:.0f} mV, the supply is under "
        f"{SUPPLY_LIMIT_UA:.0f} uA, the worse linearity is under {LINEARITY_LIMIT_PCT:g} %, mean +/- 3 sigma of the "
        f"offset stays within +/-{OFFSET_LIMIT_PCT:g} % at every temperature and the least bandwidth is at least "
        f"{BANDWIDTH_LIMIT_MHZ:g} MHz.",
        "",
        "| scale | least triode margin (mV) | at | least follower margin (mV) | supply (uA) | Km 5.0 V tt 27 C (uA/V2) "
        "| linearity (%) | worst offset (%) | at (C) | least bandwidth (MHz) | at | meets |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in entries:
        slowest = entry["bandwidth_least"]
        failed = [row for row, ok in entry["meets"].items() if not ok]
        lines.append(
            f"| {entry['scale']:g} | {entry['triode_least_mv']:.0f} | {entry['triode_least_at']} "
            f"| {entry['follower_least_mv']:.0f} | {entry['supply_ua']:.1f} "
            f"| {entry[TRANSFER[0]]['km_ua_per_v2']:.1f} | {entry['linearity_pct']:.2f} "
            f"| {entry['offset_worst_pct']:+.2f} | {entry['offset_worst_at']:g} | {bandwidth_text(slowest)} "
            f"| {slowest['name']} {slowest['vdd']:.1f} V {slowest['temp']:g} C "
            f"| {'yes' if not failed else 'no (' + ', '.join(failed) + ')'} |")

    text = "\n".join(lines) + "\n"
    (HERE / "results.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
