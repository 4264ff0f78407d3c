#!/usr/bin/env python3
"""Iout(0, 0) under a 1 mV threshold gradient between the two halves."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import bench  # noqa: E402

HALF_STEP = 0.5e-3

# upper pair, lower pair
PAIRS = {
    "follower": (("m5", "m7"), ("m6", "m8")),
    "triode": (("m1", "m3"), ("m2", "m4")),
}


def gradient(pair):
    upper, lower = PAIRS[pair]
    return {**{name: HALF_STEP for name in upper}, **{name: -HALF_STEP for name in lower}}


def alter_delvto(shifts):
    return [f"alter {bench.probe(name, 'delvto')}={shift:g}" for name, shift in shifts.items()]


def main():
    cases = [bench.Case(name="nominal")]
    for pair in PAIRS:
        cases.append(bench.Case(name=f"{pair}_gate_source", threshold_shift=gradient(pair)))
        # The kit leaves delvto at zero at tt without mismatch, so altering
        # it gives an independent check of the series gate sources.
        cases.append(bench.Case(name=f"{pair}_delvto", setup=alter_delvto(gradient(pair))))

    results = {r["case"].name: r for r in bench.run_all(cases, HERE / "runs")}
    nominal = results["nominal"]

    lines = [
        "Written by run.py. 5.0 V tt 27 C, upper pair +0.5 mV and lower pair -0.5 mV.",
        "",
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
    text = "\n".join(lines) + "\n"
    (HERE / "results.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
