#!/usr/bin/env python3
"""Offset spread of the early sizes under mismatch at tt and at ff."""

from pathlib import Path

import numpy as np

from dramul import study
from dramul.study import HIGH_VDD, ROOM, Condition

HERE = Path(__file__).resolve().parent

SIZES = {"triode": (10.0, 10.0), "follower": (10.0, 5.0)}
SEEDS = range(1, 41)
CONDITIONS = {process: Condition(process, HIGH_VDD, ROOM) for process in ("tt", "ff")}


def main():
    sizes = study.resized(study.design_sizes(), **SIZES)
    results = study.measure(HERE, {f"{process}_seed{seed:02d}": study.Grid(condition, sizes, seed=seed)
                                   for process, condition in CONDITIONS.items() for seed in SEEDS})

    def chosen(process, figure):
        return np.array([results[f"{process}_seed{seed:02d}"][figure] for seed in SEEDS])

    lines = [
        f"| corner | {study.SPREAD_HEADER} | mean FS (uA) |",
        "|---|---|---|---|---|---|---|",
        *(f"| {process} | {study.spread_cells(chosen(process, 'offset_pct'))} "
          f"| {chosen(process, 'full_scale_ua').mean():.3f} |" for process in CONDITIONS),
    ]

    # a seed draws the same mismatch at both corners, so the samples pair up
    tt, ff = chosen("tt", "offset_pct"), chosen("ff", "offset_pct")
    ratio = ff / tt
    lines += [
        "",
        f"Sigma at ff over sigma at tt is {ff.std(ddof=1) / tt.std(ddof=1):.3f}. Per seed, the ff offset over the "
        f"tt offset has a median of {np.median(ratio):.3f} (range {ratio.min():.3f} to {ratio.max():.3f}).",
    ]
    study.publish(HERE, f"{HIGH_VDD:.1f} V {ROOM:g} C, seeds {SEEDS[0]} to {SEEDS[-1]} at each corner "
                        "(runs tt_seedNN and ff_seedNN).", lines)


if __name__ == "__main__":
    main()
