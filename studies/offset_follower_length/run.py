#!/usr/bin/env python3
"""Offset spread under mismatch of the sizes that follower_length chose (triode 10/10 um, follower 10/9 um)."""

from pathlib import Path

from dramul import study
from dramul.study import HIGH_VDD, Condition

HERE = Path(__file__).resolve().parent

SIZES = {"triode": (10.0, 10.0), "follower": (10.0, 9.0)}
SEEDS = range(1, 41)
CONDITIONS = [Condition("tt", HIGH_VDD, temp) for temp in study.LIMITS.temperatures]


def main():
    sizes = study.resized(study.design_sizes(), **SIZES)
    plan = {f"{condition.tag}_seed{seed:02d}": study.Grid(condition, sizes, seed=seed)
            for condition in CONDITIONS for seed in SEEDS}
    results = study.measure(HERE, plan)

    lines = [f"| T (C) | {study.SPREAD_HEADER} | mean FS (uA) |", "|---|---|---|---|---|---|---|"]
    for condition in CONDITIONS:
        chosen = [results[f"{condition.tag}_seed{seed:02d}"] for seed in SEEDS]
        lines.append(f"| {condition.temp:g} | {study.spread_cells([r['offset_pct'] for r in chosen])} "
                     f"| {sum(r['full_scale_ua'] for r in chosen) / len(chosen):.3f} |")
    study.publish(HERE, f"{len(plan)} decks: tt with mismatch, {HIGH_VDD:.1f} V, seeds {SEEDS[0]} to {SEEDS[-1]} "
                        "at each temperature, triode W/L 10/10 and follower W/L 10/9 (runs tt_5v_TEMPc_seedNN).", lines)


if __name__ == "__main__":
    main()
