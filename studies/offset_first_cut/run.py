#!/usr/bin/env python3
"""Offset spread of the first-cut sizes (follower L = 9 um) under mismatch at tt, 5.0 V."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import bench  # noqa: E402

SEEDS = range(1, 41)
TEMPERATURES = (-40, 27, 125)
SIZES = bench.Sizes(follower_length=9.0)


def main():
    cases = [bench.Case(name=f"tt_5v_{temp:g}c_seed{seed:02d}", corner="tt_mm", temp=temp, seed=seed, sizes=SIZES)
             for temp in TEMPERATURES for seed in SEEDS]
    results = bench.run_all(cases, HERE / "runs")

    lines = [
        f"Written by run.py. {len(cases)} decks: tt with mismatch, 5.0 V, seeds {SEEDS[0]} to {SEEDS[-1]} "
        "at each temperature, triode W/L 10/10 and follower W/L 10/9 (runs tt_5v_TEMPc_seedNN).",
        "",
        "| T (C) | samples | mean (%) | sigma (%) | mean - 3 sigma (%) | mean + 3 sigma (%) | mean FS (uA) |",
        "|---|---|---|---|---|---|---|",
    ]
    for temp in TEMPERATURES:
        chosen = [r for r in results if r["case"].temp == temp]
        values = np.array([r["offset_pct"] for r in chosen])
        scale = np.array([r["full_scale_ua"] for r in chosen])
        mean, sigma = values.mean(), values.std(ddof=1)
        lines.append(f"| {temp:g} | {values.size} | {mean:+.3f} | {sigma:.3f} | {mean - 3 * sigma:+.2f} "
                     f"| {mean + 3 * sigma:+.2f} | {scale.mean():.3f} |")
    text = "\n".join(lines) + "\n"
    (HERE / "results.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
