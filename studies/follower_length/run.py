#!/usr/bin/env python3
"""Follower length sweep with the triode devices held at W = 10 um, L = 10 um."""

from pathlib import Path

from dramul import study
from dramul.study import (FOLLOWER_MARGIN_MV, HIGH_CURRENT, LINEARITY_LIMIT_PCT, LOW_SUPPLY, SUPPLY_LIMIT_UA,
                          TRANSFER)

HERE = Path(__file__).resolve().parent

WIDTH = 10.0
FOLLOWER_LENGTHS = (5, 6, 7, 7.5, 8, 9)
TRIODE_LENGTH = 10
FALLBACK_TRIODE_LENGTHS = (8, 12)

NOTES = (
    "Rerun on dramul/study.py and the kit's continuous model files, with every figure as in the run before, which "
    "loaded the library's sections. A tie between mirror devices to within 1 uV is now given at the first device by "
    "name, so the unchanged least triode margin at follower L = 8 um, fs -40 C is placed at M1 (-150, +150) where "
    "the run before gave M2 (+150, +150).",
)


def prefix(triode_length, follower_length):
    return f"t{triode_length:g}_f{follower_length:g}"


def ratio(triode_length, follower_length):
    return triode_length / follower_length


def sweep(base, pairs):
    plan = {}
    for triode_length, follower_length in pairs:
        sizes = study.resized(base, triode=(WIDTH, triode_length), follower=(WIDTH, follower_length))
        plan.update(study.bounding_plan(prefix(triode_length, follower_length), sizes))
    results = study.measure(HERE, plan)

    entries = []
    for triode_length, follower_length in pairs:
        entry = study.bounds(results, prefix(triode_length, follower_length))
        entry.update(triode_length=triode_length, follower_length=follower_length,
                     ratio=ratio(triode_length, follower_length))
        entry["passes"] = all(entry["meets"][row] for row in ("triode", "follower", "supply"))
        entries.append(entry)
    return entries


def sizes_cells(entry):
    return f"{entry['triode_length']:g} | {entry['follower_length']:g} | {entry['ratio']:.2f}"


def describe(entry):
    return f"triode L = {entry['triode_length']:g} um with follower L = {entry['follower_length']:g} um"


def main():
    base = study.design_sizes()
    entries = sweep(base, [(TRIODE_LENGTH, length) for length in FOLLOWER_LENGTHS])

    # Without a passing follower length, we take the one with the most triode margin that still
    # holds the follower and supply limits and retry it at other triode lengths.
    fallback = []
    if not any(entry["passes"] for entry in entries):
        usable = [e for e in entries if e["follower_least_mv"] >= FOLLOWER_MARGIN_MV
                  and e["supply_ua"] < SUPPLY_LIMIT_UA] or entries
        best = max(usable, key=lambda e: e["triode_least_mv"])
        fallback = sweep(base, [(length, best["follower_length"]) for length in FALLBACK_TRIODE_LENGTHS])
    everything = entries + fallback

    lines = [
        "## Region margins at 3.0 V",
        "",
        "| triode L (um) | follower L (um) | W/L ratio | corner | T (C) | triode margin (mV) | at "
        "| follower margin (mV) | at | run |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *(f"| {sizes_cells(entry)} | {condition.process} | {condition.temp:g} | {study.region_cells(entry['at'][condition])} "
          f"| {prefix(entry['triode_length'], entry['follower_length'])}_{condition.tag} |"
          for entry in everything for condition in LOW_SUPPLY),
        "",
        *study.transfer_section(("triode L (um)", "follower L (um)", "W/L ratio"), everything, sizes_cells),
        "",
        "## Summary",
        "",
        f"A size meets the rows if {study.bounds_rule(f'the supply is under {SUPPLY_LIMIT_UA:.0f} uA')}. "
        "The linearity column is the worse of the two transfer conditions.",
        "",
        "| triode L (um) | follower L (um) | W/L ratio | least triode margin (mV) | at | least follower margin (mV) "
        "| supply (uA) | linearity (%) | meets |",
        "|---|---|---|---|---|---|---|---|---|",
        *(f"| {sizes_cells(entry)} | {entry['triode_least_mv']:.0f} | {entry['triode_least_at']} "
          f"| {entry['follower_least_mv']:.0f} | {entry['supply_ua']:.1f} | {entry['linearity_pct']:.2f} "
          f"| {'yes' if entry['passes'] else 'no'} |" for entry in everything),
        "",
    ]

    winners = [e for e in everything if e["passes"]]
    if winners:
        shortest = min(winners, key=lambda e: (e["follower_length"], e["triode_length"]))
        linear = shortest["linearity_pct"] < LINEARITY_LIMIT_PCT
        lines.append(
            f"The shortest follower that meets the rows is {describe(shortest)} (W/L ratio {shortest['ratio']:.2f}), "
            f"with a least triode margin of {shortest['triode_least_mv']:.0f} mV, a least follower margin of "
            f"{shortest['follower_least_mv']:.0f} mV and {shortest['supply_ua']:.1f} uA at {HIGH_CURRENT.label}. "
            f"Its worst linearity is {shortest['linearity_pct']:.2f} %, which is "
            f"{'under' if linear else 'over'} the {LINEARITY_LIMIT_PCT:g} % limit.")
    else:
        lines.append("No size meets the rows.")
    if fallback:
        lines.append(
            f"No follower length meets the rows at triode L = {TRIODE_LENGTH:g} um, so the follower length with the "
            f"most triode margin ({best['follower_length']:g} um) was also run at triode L = "
            + " and ".join(f"{length:g}" for length in FALLBACK_TRIODE_LENGTHS) + " um.")

    decks = len(everything) * len(study.BOUNDING)
    study.publish(HERE, f"{decks} decks, every device W = {WIDTH:g} um with nf = 2. "
                        "Margins give the worst device and its (x, y) in mV.", lines, NOTES)


if __name__ == "__main__":
    main()
