#!/usr/bin/env python3
"""Follower length sweep with the triode devices held at W = 10 um, L = 10 um."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import bench  # noqa: E402

FOLLOWER_LENGTHS = (5, 6, 7, 7.5, 8, 9)
TRIODE_LENGTH = 10
FALLBACK_TRIODE_LENGTHS = (8, 12)

# corner, VDD, T
LOW_SUPPLY = [("ss", 3.0, -40), ("ss", 3.0, 125), ("sf", 3.0, -40), ("fs", 3.0, -40)]
HIGH_CURRENT = ("ff", 5.0, -40)
TRANSFER = [("tt", 5.0, 27), ("ss", 3.0, -40)]
CONDITIONS = list(dict.fromkeys(LOW_SUPPLY + [HIGH_CURRENT] + TRANSFER))

# limits
TRIODE_MARGIN_MV = 50.0
TRIODE_GUARD_MV = 30.0
FOLLOWER_MARGIN_MV = 50.0
SUPPLY_LIMIT_UA = 300.0
LINEARITY_LIMIT_PCT = 3.0


def label(condition):
    corner, vdd, temp = condition
    return f"{vdd:.1f} V {corner} {temp:g} C"


def size_name(sizes):
    return f"t{sizes.triode_length:g}_f{sizes.follower_length:g}"


def ratio(sizes):
    return (sizes.follower_width / sizes.follower_length) / (sizes.triode_width / sizes.triode_length)


def cases(sizes):
    return [bench.Case(name=f"{size_name(sizes)}_{corner}_{vdd:g}v_{temp:g}c", corner=corner,
                       vdd=vdd, temp=temp, sizes=sizes, region=True)
            for corner, vdd, temp in CONDITIONS]


def sweep(size_list):
    results = bench.run_all([case for sizes in size_list for case in cases(sizes)], HERE / "runs")
    table = {}
    for result in results:
        case = result["case"]
        table.setdefault(size_name(case.sizes), {"sizes": case.sizes})[(case.corner, case.vdd, case.temp)] = result
    return list(table.values())


def judge(entry):
    low = [entry[c] for c in LOW_SUPPLY]
    tightest = min(LOW_SUPPLY, key=lambda c: entry[c]["triode_margin_mv"])
    entry["triode_least_mv"] = entry[tightest]["triode_margin_mv"]
    entry["triode_least_at"] = f"{tightest[0]} {tightest[2]:g} C"
    entry["follower_least_mv"] = min(r["follower_margin_mv"] for r in low)
    entry["supply_ua"] = entry[HIGH_CURRENT]["supply_ua"]
    entry["linearity_pct"] = max(entry[c]["linearity_pct"] for c in TRANSFER)
    entry["meets"] = (entry["triode_least_mv"] >= TRIODE_MARGIN_MV + TRIODE_GUARD_MV
                      and entry["follower_least_mv"] >= FOLLOWER_MARGIN_MV
                      and entry["supply_ua"] < SUPPLY_LIMIT_UA)
    return entry


def worst_at(worst):
    device, x, y = worst
    return f"{device} ({1e3 * x:+.0f}, {1e3 * y:+.0f})"


def margin_rows(entry):
    sizes = entry["sizes"]
    for condition in LOW_SUPPLY:
        result = entry[condition]
        corner, vdd, temp = condition
        yield (f"| {sizes.triode_length:g} | {sizes.follower_length:g} | {ratio(sizes):.2f} | {corner} | {temp:g} "
               f"| {result['triode_margin_mv']:.0f} | {worst_at(result['triode_worst'])} "
               f"| {result['follower_margin_mv']:.0f} | {worst_at(result['follower_worst'])} "
               f"| {result['case'].name} |")


def transfer_row(entry):
    sizes = entry["sizes"]
    cells = [f"{sizes.triode_length:g}", f"{sizes.follower_length:g}", f"{ratio(sizes):.2f}",
             f"{entry['supply_ua']:.1f}"]
    for condition in TRANSFER:
        result = entry[condition]
        cells += [f"{result['km_ua_per_v2']:.1f}", f"{result['full_scale_ua']:.3f}", f"{result['linearity_pct']:.2f}"]
    return "| " + " | ".join(cells) + " |"


def summary_row(entry):
    sizes = entry["sizes"]
    return (f"| {sizes.triode_length:g} | {sizes.follower_length:g} | {ratio(sizes):.2f} "
            f"| {entry['triode_least_mv']:.0f} | {entry['triode_least_at']} | {entry['follower_least_mv']:.0f} | {entry['supply_ua']:.1f} "
            f"| {entry['linearity_pct']:.2f} | {'yes' if entry['meets'] else 'no'} |")


def describe(entry):
    sizes = entry["sizes"]
    return f"triode L = {sizes.triode_length:g} um with follower L = {sizes.follower_length:g} um"


def main():
    entries = [judge(e) for e in sweep([bench.Sizes(triode_length=TRIODE_LENGTH, follower_length=length)
                                        for length in FOLLOWER_LENGTHS])]
    passing = [e for e in entries if e["meets"]]

    # Without a passing follower length, we take the one with the most triode
    # margin that still holds the follower and supply limits and retry it at
    # other triode lengths.
    fallback = []
    if not passing:
        usable = [e for e in entries if e["follower_least_mv"] >= FOLLOWER_MARGIN_MV
                  and e["supply_ua"] < SUPPLY_LIMIT_UA] or entries
        best = max(usable, key=lambda e: e["triode_least_mv"])
        fallback = [judge(e) for e in sweep([bench.Sizes(triode_length=length,
                                                          follower_length=best["sizes"].follower_length)
                                             for length in FALLBACK_TRIODE_LENGTHS])]
    everything = entries + fallback
    deck_count = len(everything) * len(CONDITIONS)

    lines = [
        f"Written by run.py. {deck_count} decks, every device W = 10 um with nf = 2. "
        "Margins give the worst device and its (x, y) in mV.",
        "",
        "## Region margins at 3.0 V",
        "",
        "| triode L (um) | follower L (um) | W/L ratio | corner | T (C) | triode margin (mV) | at "
        "| follower margin (mV) | at | run |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *(row for entry in everything for row in margin_rows(entry)),
        "",
        "## Supply and transfer",
        "",
        f"The supply is at {label(HIGH_CURRENT)} and includes the divider.",
        "",
        "| triode L (um) | follower L (um) | W/L ratio | supply (uA) "
        + "".join(f"| Km (uA/V2) {label(c)} | FS (uA) {label(c)} | linearity (%) {label(c)} " for c in TRANSFER)
        + "|",
        "|---|---|---|---|---|---|---|---|---|---|",
        *(transfer_row(entry) for entry in everything),
        "",
        "## Summary",
        "",
        f"A size meets the rows if its least triode margin over the four 3.0 V conditions is at least "
        f"{TRIODE_MARGIN_MV + TRIODE_GUARD_MV:.0f} mV ({TRIODE_MARGIN_MV:.0f} mV plus {TRIODE_GUARD_MV:.0f} mV guard), "
        f"its least follower margin is at least {FOLLOWER_MARGIN_MV:.0f} mV and the supply is under "
        f"{SUPPLY_LIMIT_UA:.0f} uA. The linearity column is the worse of the two transfer conditions.",
        "",
        "| triode L (um) | follower L (um) | W/L ratio | least triode margin (mV) | at | least follower margin (mV) "
        "| supply (uA) | linearity (%) | meets |",
        "|---|---|---|---|---|---|---|---|---|",
        *(summary_row(entry) for entry in everything),
        "",
    ]

    winners = [e for e in everything if e["meets"]]
    if winners:
        shortest = min(winners, key=lambda e: (e["sizes"].follower_length, e["sizes"].triode_length))
        linear = shortest["linearity_pct"] < LINEARITY_LIMIT_PCT
        lines.append(
            f"The shortest follower that meets the rows is {describe(shortest)} (W/L ratio {ratio(shortest['sizes']):.2f}), "
            f"with a least triode margin of {shortest['triode_least_mv']:.0f} mV, a least follower margin of "
            f"{shortest['follower_least_mv']:.0f} mV and {shortest['supply_ua']:.1f} uA at {label(HIGH_CURRENT)}. "
            f"Its worst linearity is {shortest['linearity_pct']:.2f} %, which is "
            f"{'under' if linear else 'over'} the {LINEARITY_LIMIT_PCT:g} % limit.")
    else:
        lines.append("No size meets the rows.")
    if fallback:
        lines.append(
            f"No follower length meets the rows at triode L = {TRIODE_LENGTH:g} um, so the follower length with the "
            f"most triode margin ({best['sizes'].follower_length:g} um) was also run at triode L = "
            + " and ".join(f"{length:g}" for length in FALLBACK_TRIODE_LENGTHS) + " um.")

    text = "\n".join(lines) + "\n"
    (HERE / "results.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
