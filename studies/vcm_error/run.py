#!/usr/bin/env python3
"""Iout(0, 0) of the design sizes with vcm off its nominal VDD/2, both halves' copies built from vcm."""

import sys
from pathlib import Path

from dramul import study
from dramul.study import HIGH_VDD, ROOM, Condition

HERE = Path(__file__).resolve().parent

CONDITION = Condition("tt", HIGH_VDD, ROOM)
ERRORS_MV = (0.0, 5.0, -5.0)
LIMIT_PCT = 0.5


def main():
    sizes = study.design_sizes()
    plan = {f"{CONDITION.tag}_vcm{error:+g}mv": study.Grid(CONDITION, sizes, vcm=CONDITION.vdd / 2 + error / 1000)
            for error in ERRORS_MV}
    results = list(study.measure(HERE, plan).items())
    nominal = results[0][1]

    lines = [
        "| vcm error (mV) | Iout(0, 0) (nA) | Iout(0, 0) (% of FS) | full scale (uA) | FS change (%) | run |",
        "|---|---|---|---|---|---|",
    ]
    for error, (name, result) in zip(ERRORS_MV, results):
        change = 100 * (result["full_scale_ua"] / nominal["full_scale_ua"] - 1)
        lines.append(f"| {error:+g} | {result['iout_zero_na']:+.4f} | {result['offset_pct']:+.4f} "
                     f"| {result['full_scale_ua']:.4f} | {change:+.2f} | {name} |")
    worst = max(abs(result["offset_pct"]) for _, result in results)
    lines += ["", f"The largest |Iout(0, 0)| is {worst:.4f} % of full scale, against {LIMIT_PCT} % allowed for this case."]

    triode, follower = (study.role_size(sizes, role) for role in ("triode", "follower"))
    study.publish(HERE, f"{len(plan)} decks at {CONDITION.label}, triode W/L {triode[0]:g}/{triode[1]:g} and "
                        f"follower W/L {follower[0]:g}/{follower[1]:g} from design/sizes.toml, z held at VDD/2 and "
                        "every input copy built from V(vcm).", lines)
    return 0 if worst < LIMIT_PCT else 1


if __name__ == "__main__":
    sys.exit(main())
