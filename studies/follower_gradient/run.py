#!/usr/bin/env python3
"""Iout(0, 0) of the early sizes under a 1 mV threshold step between the two halves."""

from pathlib import Path

from dramul import study
from dramul.study import HIGH_VDD, ROOM, Condition

HERE = Path(__file__).resolve().parent

SIZES = {"triode": (10.0, 10.0), "follower": (10.0, 5.0)}
CONDITION = Condition("tt", HIGH_VDD, ROOM)
HALF_STEP = 0.5e-3

# upper pair, lower pair
PAIRS = {
    "follower": (("M5", "M7"), ("M6", "M8")),
    "triode": (("M1", "M3"), ("M2", "M4")),
}


def step(pair):
    upper, lower = PAIRS[pair]
    return {**{name: HALF_STEP for name in upper}, **{name: -HALF_STEP for name in lower}}


def main():
    sizes = study.resized(study.design_sizes(), **SIZES)
    plan = {"nominal": study.Grid(CONDITION, sizes)}
    for pair in PAIRS:
        plan[f"{pair}_gate_source"] = study.Grid(CONDITION, sizes, gate_shifts=step(pair))
        # At tt without mismatch the kit leaves delvto at zero, so altering it is an
        # independent check of the series gate sources.
        plan[f"{pair}_delvto"] = study.Grid(CONDITION, sizes, delvto=step(pair))
    results = study.measure(HERE, plan)
    nominal = results["nominal"]

    lines = [
        "| gradient | method | Iout(0, 0) (nA) | change (% of nominal FS) | own FS (uA) | run |",
        "|---|---|---|---|---|---|",
        f"| none | | {nominal['iout_zero_na']:.3f} | | {nominal['full_scale_ua']:.3f} | nominal |",
    ]
    for pair in PAIRS:
        for method in ("gate_source", "delvto"):
            result = results[f"{pair}_{method}"]
            change = (result["iout_zero_na"] - nominal["iout_zero_na"]) / (10 * nominal["full_scale_ua"])
            lines.append(f"| {pair} | {method.replace('_', ' ')} | {result['iout_zero_na']:.3f} "
                         f"| {change:+.2f} | {result['full_scale_ua']:.3f} | {pair}_{method} |")
    study.publish(HERE, f"{CONDITION.label}, upper pair +{1e3 * HALF_STEP:g} mV and lower pair "
                        f"-{1e3 * HALF_STEP:g} mV.", lines)


if __name__ == "__main__":
    main()
