#!/usr/bin/env python3
"""Upper-half body ties moved to vss, and the follower and triode margins of the extracted cell."""

import csv
import os
import re
import shlex
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from dramul import limits, spec_values
from dramul.output import write_atomic

HERE = Path(__file__).resolve().parent
TOP = HERE.parents[1]
RUNS = HERE / "runs"
CONFIG = "signoff/stacked_multiplier.toml"
JOBS = int(os.environ.get("DRAMUL_WORKERS", "2"))
LIMITS = limits.load(TOP / limits.DEFAULT_PATH)


class StudyError(Exception):
    pass


# run name, patch and what it moves
ATTEMPTS = (
    ("baseline", None, "none, the tracked tree as it is"),
    ("m1_tie_on_vss", TOP / "tests/faults/upper_body_tie_to_ground.patch", "M1's p+ ring on vss instead of z"),
    ("m3_tie_on_vss", HERE / "m3_body_tie_to_ground.patch", "M3's p+ ring on vss instead of z"),
    ("m5_tie_on_vss", HERE / "m5_body_tie_to_ground.patch", "M5's p+ ring on vss instead of n1"),
)

# The copies share the project's venv. make -o keeps them from reinstalling it, which would point
# the editable dramul package at the copy. The extraction matches against the schematic netlist,
# so the copy builds schematics too.
BUILD = "make -o .venv/.installed schematics benches gds"
DRAWN = f"signoff run {CONFIG} --only drc,lvs --out build/drawn -j {JOBS}"
SIMULATE = f"signoff sim {CONFIG} region --out build/region -j {JOBS}"


@dataclass
class Attempt:
    name: str
    patch: Path | None
    change: str
    commit: tuple = ()                             # HEAD and the tracked files that differ from it
    steps: list = field(default_factory=list)      # (command, exit code, seconds)
    drawn: dict = field(default_factory=dict)      # check: verdict line
    least: dict = field(default_factory=dict)      # row: (value, where, points)
    failure: str = ""

    @property
    def folder(self):
        return RUNS / self.name


def shell(attempt, command, folder):
    start = time.monotonic()
    result = subprocess.run(command, shell=True, cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    with open(RUNS / f"{attempt.name}.log", "a") as log:
        log.write(f"$ cd {folder} && {command}\n{result.stdout}exit {result.returncode}, {seconds:.1f} s\n\n")
    attempt.steps.append((command, result.returncode, seconds))
    return result


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=TOP, text=True,
                          capture_output=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=TOP, text=True,
                             capture_output=True, check=True).stdout.split("\n")
    return head, tuple(sorted(line[3:] for line in changed if line.strip()))


# one copy a run

def copy_tree(attempt):
    shutil.rmtree(attempt.folder, ignore_errors=True)
    (RUNS / f"{attempt.name}.log").unlink(missing_ok=True)
    attempt.folder.mkdir(parents=True)
    attempt.commit = commit()
    target = shlex.quote(str(attempt.folder.relative_to(TOP)))
    copy = shell(attempt, f"git ls-files | tar -cf - -T - | tar -xf - -C {target}", TOP)
    (attempt.folder / ".venv").symlink_to(TOP / ".venv")
    return copy.returncode == 0


def apply_patch(attempt):
    if attempt.patch is None:
        return True
    patch = shlex.quote(os.path.relpath(attempt.patch, attempt.folder))
    return shell(attempt, f"patch -p1 -i {patch}", attempt.folder).returncode == 0


def build(attempt):
    return shell(attempt, BUILD, attempt.folder).returncode == 0


def drawn_checks(attempt):
    """The drc and lvs lines of signoff run, each with the first reason it printed for a failure."""
    output = shell(attempt, DRAWN, attempt.folder).stdout.splitlines()
    for number, line in enumerate(output):
        verdict = re.match(r"^(PASS|FAIL)\s+(drc|lvs)\b", line)
        if verdict:
            reason = output[number + 1].strip() if number + 1 < len(output) else ""
            attempt.drawn[verdict[2]] = verdict[1] + (f" ({reason.removeprefix('fail ')})"
                                                      if verdict[1] == "FAIL" and reason.startswith("fail ") else "")


def simulate(attempt):
    # signoff sim also exits 1 when a row is missed, so its exit code is not taken as a failure
    shell(attempt, SIMULATE, attempt.folder)
    values = attempt.folder / "build/region/spec/values.csv"
    if not values.exists():
        attempt.failure = f"signoff sim left no {values.relative_to(RUNS)}"
        return False
    names = ("follower_margin", "triode_margin")
    entries = spec_values.read_entries(values, StudyError, rows=set(names))
    for name in names:
        found = [entry for entry in entries if entry.row == name]
        if not found:
            attempt.failure = f"{values.relative_to(RUNS)} holds no value of {name}"
            return False
        worst = min(found, key=lambda entry: entry.value)
        attempt.least[name] = (worst.value, worst.point, len(found))
    return True


def device(attempt, name, where):
    """The instance that set the least margin at that point, from the region bench's own table."""
    corner, vdd, temp = where
    run = f"{corner}_temp_{temp:g}_vdd_{vdd:.1f}"
    table = attempt.folder / "build/region/spec/region" / run / "region/region.csv"
    with open(table, newline="") as stream:
        rows = [row for row in csv.DictReader(stream) if row[name]]
    row = min(rows, key=lambda row: float(row[name]))
    return (f"{row['role']} ({row['instance']}, body on {row['body']}), "
            f"x = {1e3 * float(row['x']):+.0f} mV, y = {1e3 * float(row['y']):+.0f} mV")


def least_by_role(attempt, name):
    """Each device's least margin over every point and input corner."""
    least = {}
    for table in sorted((attempt.folder / "build/region/spec/region").glob("*/region/region.csv")):
        with open(table, newline="") as stream:
            for row in csv.DictReader(stream):
                if row[name]:
                    least[row["role"]] = min(least.get(row["role"], float("inf")), 1e3 * float(row[name]))
    return least


def run_attempt(attempt):
    for step in (apply_patch, build):
        if not step(attempt):
            attempt.failure = f"{attempt.steps[-1][0]} exited with {attempt.steps[-1][1]}"
            return
    drawn_checks(attempt)
    simulate(attempt)


# report

def place(where):
    corner, vdd, temp = where
    return f"{corner}, {vdd:.1f} V, {temp:g} C"


def margin_table(attempts, name):
    lines = ["| run | least (mV) | where | device and input point |", "|---|---|---|---|"]
    for attempt in attempts:
        if attempt.failure:
            lines.append(f"| {attempt.name} | none | {attempt.failure} | |")
            continue
        value, where, _ = attempt.least[name]
        lines.append(f"| {attempt.name} | {value:.1f} | {place(where)} | {device(attempt, name, where)} |")
    return lines


def role_table(attempts, name, roles):
    lines = ["| run | " + " | ".join(roles) + " |", "|---" * (len(roles) + 1) + "|"]
    for attempt in attempts:
        if not attempt.failure:
            least = least_by_role(attempt, name)
            lines.append(f"| {attempt.name} | " + " | ".join(f"{least[role]:.1f}" for role in roles) + " |")
    return lines


def verdict(attempts):
    bound = LIMITS.minimum("follower_margin")
    tripped = [attempt.name for attempt in attempts[1:]
               if not attempt.failure and attempt.least["follower_margin"][0] < bound]
    measured = [attempt for attempt in attempts[1:] if not attempt.failure]
    if tripped:
        return f"The follower margin falls under its {bound:g} mV row in {', '.join(tripped)}."
    if not measured:
        return "No patched copy was measured."
    best = min(measured, key=lambda attempt: attempt.least["follower_margin"][0])
    value, where, _ = best.least["follower_margin"]
    return (f"No attempt brings the follower margin under its {bound:g} mV row. The lowest is {value:.1f} mV "
            f"in {best.name}, at {place(where)}.")


def extraction_note(attempts):
    extracted = [attempt.name for attempt in attempts
                 if attempt.drawn.get("lvs", "").startswith("FAIL") and not attempt.failure]
    if not extracted:
        return "No measured copy failed LVS."
    return (f"signoff sim extracted and simulated {', '.join(extracted)} although LVS fails there, and it prints "
            "nothing about the match, so the drc and lvs columns come from the separate `signoff run --only drc,lvs` "
            "in the same copy.")


def source(attempts):
    commits = {attempt.commit for attempt in attempts}
    if len(commits) > 1:
        return "The copies were taken at different commits: " + ", ".join(
            f"{attempt.name} at {attempt.commit[0]}" for attempt in attempts) + "."
    head, changed = commits.pop()
    local = (f" Tracked files that differed from it when the copies were taken: {', '.join(changed)}. "
             "The copies hold those working versions." if changed else " No tracked file differed from it.")
    return f"Every copy was taken at commit {head}.{local}"


def report(attempts):
    points = {attempt.least["follower_margin"][2] for attempt in attempts if not attempt.failure}
    lines = [
        "# Body ties and the follower margin",
        "",
        "Written by run.py. Each run is a copy of the tracked tree in runs/NAME, taken with "
        "`git ls-files | tar -cf - -T - | tar -xf - -C runs/NAME`, with the run's patch applied and .venv linked to "
        f"the project's. {source(attempts)}",
        "",
        f"In each copy `{BUILD}` builds the views, `{DRAWN}` checks the drawing, and `{SIMULATE}` extracts the "
        f"layout and runs the region bench at every corner, supply and temperature ({', '.join(map(str, sorted(points)))} "
        "points a row). The figures come from each copy's build/region/spec/values.csv, and the device from the "
        "region.csv of that point's run. Every log is in runs/NAME.log.",
        "",
        "| run | patch | change | drc | lvs |",
        "|---|---|---|---|---|",
    ]
    for attempt in attempts:
        patch = attempt.patch.relative_to(TOP) if attempt.patch else "none"
        lines.append(f"| {attempt.name} | {patch} | {attempt.change} | {attempt.drawn.get('drc', 'not run')} "
                     f"| {attempt.drawn.get('lvs', 'not run')} |")
    lines += [
        "",
        extraction_note(attempts),
        "",
        f"## Follower margin (least Vds - Vdsat of M5 to M8, at least {LIMITS.minimum('follower_margin'):g} mV)",
        "",
        *margin_table(attempts, "follower_margin"),
        "",
        verdict(attempts),
        "",
        "Each follower's least margin (mV) over every point and input corner:",
        "",
        *role_table(attempts, "follower_margin", ("M5", "M6", "M7", "M8")),
        "",
        f"## Triode margin (least (Vgs - Vth) - Vds of M1 to M4, at least {LIMITS.minimum('triode_margin'):g} mV)",
        "",
        *margin_table(attempts, "triode_margin"),
        "",
        "Each triode device's least margin (mV) over every point and input corner:",
        "",
        *role_table(attempts, "triode_margin", ("M1", "M2", "M3", "M4")),
        "",
        "## Commands and times",
        "",
        "| run | command | exit | time (s) |",
        "|---|---|---|---|",
    ]
    for attempt in attempts:
        lines += [f"| {attempt.name} | `{command.replace('|', chr(92) + '|')}` | {code} | {seconds:.1f} |"
                  for command, code, seconds in attempt.steps]
    write_atomic(HERE / "results.md", "\n".join(lines) + "\n")


def main():
    attempts = [Attempt(*entry) for entry in ATTEMPTS]

    # Every copy is taken before any build, so that a commit made to the checkout meanwhile
    # can't land between the baseline and the attempts.
    copied = [attempt for attempt in attempts if copy_tree(attempt)]
    for attempt in attempts:
        if attempt not in copied:
            attempt.failure = f"{attempt.steps[-1][0]} exited with {attempt.steps[-1][1]}"

    for attempt in copied:
        run_attempt(attempt)
        figures = ", ".join(f"{name} {value:.1f} mV" for name, (value, _, _) in attempt.least.items())
        print(f"{attempt.name}: {attempt.failure or figures}", flush=True)
    report(attempts)


if __name__ == "__main__":
    main()
