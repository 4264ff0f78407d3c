#!/usr/bin/env python3
"""Transfer and region figures of the first-cut sizes at four corners."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import bench  # noqa: E402

CONDITIONS = [("tt", 5.0, 27), ("ff", 5.0, -40), ("ss", 3.0, -40), ("tt", 3.3, 27)]
SUPPLY_LIMIT_UA = 300.0
SUPPLY_GUARD = 0.05


def cases(triode_length):
    sizes = bench.Sizes(triode_length=triode_length)
    return [bench.Case(name=f"l{triode_length:g}_{corner}_{vdd:g}v_{temp:g}c", corner=corner,
                       vdd=vdd, temp=temp, sizes=sizes, region=True)
            for corner, vdd, temp in CONDITIONS]


def row(result):
    case = result["case"]
    triode_at = "{} ({:+.0f}, {:+.0f})".format(result["triode_worst"][0], *(1e3 * v for v in result["triode_worst"][1:]))
    follower_at = "{} ({:+.0f}, {:+.0f})".format(result["follower_worst"][0], *(1e3 * v for v in result["follower_worst"][1:]))
    return (f"| {case.sizes.triode_length:g} | {case.corner} | {case.vdd:.1f} | {case.temp:g} "
            f"| {result['supply_ua']:.1f} | {result['km_ua_per_v2']:.1f} | {result['full_scale_ua']:.3f} "
            f"| {result['linearity_pct']:.2f} | {result['triode_margin_mv']:.0f} {triode_at} "
            f"| {result['follower_margin_mv']:.0f} {follower_at} | {case.name} |")


def main():
    runs = HERE / "runs"
    results = bench.run_all(cases(10), runs)

    fast = next(r for r in results if r["case"].corner == "ff")
    if fast["supply_ua"] >= SUPPLY_LIMIT_UA * (1 - SUPPLY_GUARD):
        results += bench.run_all(cases(11) + cases(12), runs)

    # Triode fingering cross-check against the earlier 189 uA figure
    single = bench.Case(name="l10_tt_5v_27c_triode_nf1", sizes=bench.Sizes(triode_fingers=1))
    single_result = bench.run(single, runs / single.name)

    typical = results[0]
    divider_ua = 1e6 * typical["case"].vdd / bench.DIVIDER_OHMS
    lines = [
        "Written by run.py. Margins give the worst device and its (x, y) in mV.",
        "",
        "| triode L (um) | corner | VDD (V) | T (C) | supply (uA) | Km (uA/V2) | full scale (uA) "
        "| linearity (%) | triode margin (mV) | follower margin (mV) | run |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
        *(row(r) for r in results),
        "",
        f"At 5.0 V tt 27 C the divider load carries {divider_ua:.2f} uA, so the cell alone draws "
        f"{typical['supply_ua'] - divider_ua:.1f} uA.",
        f"With the triode devices as single 10 um fingers ({single.name}) the supply is "
        f"{single_result['supply_ua']:.1f} uA ({single_result['supply_ua'] - divider_ua:.1f} uA without the divider) "
        f"and Km is {single_result['km_ua_per_v2']:.1f} uA/V2.",
    ]
    text = "\n".join(lines) + "\n"
    (HERE / "results.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
