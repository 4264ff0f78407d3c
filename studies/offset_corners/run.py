#!/usr/bin/env python3
"""Offset spread under mismatch at tt and at ff, 5.0 V 27 C."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import bench  # noqa: E402

SEEDS = range(1, 41)

# The kit's *_mm sections set MC_MM_SWITCH=1 on top of the corner's own
# parameter file, so ff_mm is ff with mismatch.
CORNERS = {"tt": "tt_mm", "ff": "ff_mm"}


def main():
    cases = [bench.Case(name=f"{corner}_seed{seed:02d}", corner=section, seed=seed)
             for corner, section in CORNERS.items() for seed in SEEDS]
    results = bench.run_all(cases, HERE / "runs")

    offsets = {corner: np.array([r["offset_pct"] for r in results if r["case"].corner == section])
               for corner, section in CORNERS.items()}
    scales = {corner: np.array([r["full_scale_ua"] for r in results if r["case"].corner == section])
              for corner, section in CORNERS.items()}

    lines = [
        f"Written by run.py. 5.0 V 27 C, seeds {SEEDS[0]} to {SEEDS[-1]} at each corner "
        "(runs tt_seedNN and ff_seedNN).",
        "",
        "| corner | samples | mean (%) | sigma (%) | mean - 3 sigma (%) | mean + 3 sigma (%) | mean FS (uA) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, values in offsets.items():
        mean, sigma = values.mean(), values.std(ddof=1)
        lines.append(f"| {corner} | {values.size} | {mean:+.3f} | {sigma:.3f} | {mean - 3 * sigma:+.2f} "
                     f"| {mean + 3 * sigma:+.2f} | {scales[corner].mean():.3f} |")

    # Same seed draws the same mismatch at both corners, so the samples pair up.
    ratio = offsets["ff"] / offsets["tt"]
    sigma_ratio = offsets["ff"].std(ddof=1) / offsets["tt"].std(ddof=1)
    lines += [
        "",
        f"Sigma at ff over sigma at tt is {sigma_ratio:.3f}. Per seed, the ff offset over the tt offset "
        f"has a median of {np.median(ratio):.3f} (range {ratio.min():.3f} to {ratio.max():.3f}).",
    ]
    text = "\n".join(lines) + "\n"
    (HERE / "results.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
