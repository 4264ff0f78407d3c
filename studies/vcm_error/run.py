#!/usr/bin/env python3
"""Iout(0, 0) with vcm off its nominal VDD/2, with both halves' copies built from vcm."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import bench  # noqa: E402

SIZES = bench.Sizes(triode_width=17.5, triode_length=17.5, follower_width=17.5, follower_length=15.75)
ERRORS_MV = (0.0, 5.0, -5.0)
LIMIT_PCT = 0.5


def main():
    cases = [bench.Case(name=f"tt_5v_27c_vcm{error:+g}mv", sizes=SIZES,
                        setup=[f"alter vcm dc={2.5 + error / 1000:.4f}"])
             for error in ERRORS_MV]
    results = bench.run_all(cases, HERE / "runs")
    nominal = results[0]

    lines = [
        f"Written by run.py. {len(cases)} decks at 5.0 V tt 27 C, triode W/L 17.5/17.5 and follower W/L 17.5/15.75, "
        "z held at VDD/2 and every input copy built from V(vcm).",
        "",
        "| vcm error (mV) | Iout(0, 0) (nA) | Iout(0, 0) (% of FS) | full scale (uA) | FS change (%) | run |",
        "|---|---|---|---|---|---|",
    ]
    for error, result in zip(ERRORS_MV, results):
        change = 100 * (result["full_scale_ua"] / nominal["full_scale_ua"] - 1)
        lines.append(f"| {error:+g} | {result['iout_zero_na']:+.4f} | {result['offset_pct']:+.4f} "
                     f"| {result['full_scale_ua']:.4f} | {change:+.2f} | {result['case'].name} |")
    worst = max(abs(r["offset_pct"]) for r in results)
    lines += ["", f"The largest |Iout(0, 0)| is {worst:.4f} % of full scale, against {LIMIT_PCT} % allowed for this case."]
    text = "\n".join(lines) + "\n"
    (HERE / "results.md").write_text(text)
    print(text, end="")
    return 0 if worst < LIMIT_PCT else 1


if __name__ == "__main__":
    sys.exit(main())
