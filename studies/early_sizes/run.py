#!/usr/bin/env python3
"""Transfer and region figures of the early sizes (triode 10/10 um, follower 10/5 um) at four conditions."""

from pathlib import Path

from dramul import study
from dramul.study import COLD, HIGH_VDD, LOW_VDD, ROOM, Condition

HERE = Path(__file__).resolve().parent

TRIODE_WIDTH = 10.0
FOLLOWER = (10.0, 5.0)
TYPICAL = study.LIMITS.corner("typical")
CONDITIONS = [Condition("tt", HIGH_VDD, ROOM), Condition("ff", HIGH_VDD, COLD), Condition("ss", LOW_VDD, COLD),
              Condition.at(TYPICAL, TYPICAL.vdd, TYPICAL.temp)]
SUPPLY_LIMIT_UA = study.LIMITS.maximum("supply_current")

# longer triode devices are tried only if the fast corner comes this close to the supply limit
SUPPLY_GUARD = 0.05


def plan(base, triode_length):
    sizes = study.resized(base, triode=(TRIODE_WIDTH, triode_length), follower=FOLLOWER)
    return {f"l{triode_length:g}_{condition.tag}": study.Grid(condition, sizes) for condition in CONDITIONS}


def row(name, result):
    condition = result["grid"].condition
    return (f"| {result['grid'].sizes.devices['M1'].l:g} | {condition.process} | {condition.vdd:.1f} | {condition.temp:g} "
            f"| {result['supply_ua']:.1f} | {result['km_ua_per_v2']:.1f} | {result['full_scale_ua']:.3f} "
            f"| {result['linearity_pct']:.2f} | {result['triode_margin_mv']:.0f} {study.worst_at(result['triode_worst'])} "
            f"| {result['follower_margin_mv']:.0f} {study.worst_at(result['follower_worst'])} | {name} |")


def main():
    base = study.design_sizes()
    results = study.measure(HERE, plan(base, 10))

    fast = next(r for r in results.values() if r["grid"].condition.process == "ff")
    if fast["supply_ua"] >= SUPPLY_LIMIT_UA * (1 - SUPPLY_GUARD):
        results.update(study.measure(HERE, {**plan(base, 11), **plan(base, 12)}))

    # single triode fingers, against the earlier 189 uA figure
    single_name = f"l10_{CONDITIONS[0].tag}_triode_nf1"
    single_sizes = study.resized(base, triode=(TRIODE_WIDTH, 10.0, 1), follower=FOLLOWER)
    single = study.measure(HERE, {single_name: study.Grid(CONDITIONS[0], single_sizes)})[single_name]

    typical = results["l10_" + CONDITIONS[0].tag]
    divider_ua = 1e6 * CONDITIONS[0].vdd / study.divider_ohms(base)
    study.publish(HERE, "Margins give the worst device and its (x, y) in mV.", [
        "| triode L (um) | corner | VDD (V) | T (C) | supply (uA) | Km (uA/V2) | full scale (uA) "
        "| linearity (%) | triode margin (mV) | follower margin (mV) | run |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
        *(row(name, result) for name, result in results.items()),
        "",
        f"At {CONDITIONS[0].label} the divider load carries {divider_ua:.2f} uA, so the cell alone draws "
        f"{typical['supply_ua'] - divider_ua:.1f} uA.",
        f"With the triode devices as single 10 um fingers ({single_name}) the supply is "
        f"{single['supply_ua']:.1f} uA ({single['supply_ua'] - divider_ua:.1f} uA without the divider) "
        f"and Km is {single['km_ua_per_v2']:.1f} uA/V2.",
    ])


if __name__ == "__main__":
    main()
