"""Cut the differential block's signoff run folder down to this case: python trim.py RUN TREE (TREE made RUN)."""

import csv
import io
import json
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).parent
KEPT_CORNERS = ("typical", "fast_nmos_slow_pmos")
KEPT_INPUT = "design/differential_sizes.toml"
TYPICAL = "typical_temp_27_vdd_3.3"
MISMATCH_ROWS = ("offset", "output_common_mode")


def worst_places(report):
    """The place of every row's worst value by row, as the item texts and stretch notes of report.json give it."""
    spec = report["checks"]["spec"]
    texts = {item["name"]: item["text"] for item in spec["items"]}
    for note in spec["notes"]:
        if note.startswith("stretch row "):
            texts[note.split()[2].rstrip(",")] = note.split(": ", 1)[1]
    return {name: text.split(") at ", 1)[1].split(";")[0] for name, text in texts.items() if ") at " in text}


def folder(place, sample=None):
    """The bench run folder of a place such as 'fast temp=27 vdd=3.0, 3sigma of 40 samples'."""
    corner, temp, vdd = place.split(",")[0].split()
    name = f"{corner}_temp_{temp.split('=')[1]}_vdd_{vdd.split('=')[1]}"
    return name + (f"_sample_{sample}" if sample else "")


def main(run, tree):
    run, tree = Path(run), Path(tree)
    out = HERE / "run"
    shutil.rmtree(out, ignore_errors=True)

    # report: the spec check, the figures and one input
    report = json.loads((run / "report.json").read_text())
    trimmed = {key: report[key] for key in ("version", "name", "verdict", "release", "figures")}
    trimmed["checks"] = {"spec": report["checks"]["spec"]}
    trimmed["inputs"] = {KEPT_INPUT: report["inputs"][KEPT_INPUT]}
    (out / "spec").mkdir(parents=True)
    (out / "report.json").write_text(json.dumps(trimmed, indent=1) + "\n")

    # values: every worst point, and two corners whole
    places = worst_places(report)
    lines = list(csv.DictReader((run / "spec/values.csv").read_text().splitlines()))
    kept = [line for line in lines if line["where"].split()[0] in KEPT_CORNERS or line["where"] in places.values()]
    text = io.StringIO()
    writer = csv.DictWriter(text, fieldnames=list(lines[0]), lineterminator="\n")
    writer.writeheader()
    writer.writerows(kept)
    (out / "spec/values.csv").write_text(text.getvalue())

    # the data files at the typical and the worst point, and the 40 post.logs at each mismatch row's worst
    names = [f"spec/{bench}/{point}/{bench}.txt" for bench, row in (("transfer", "linearity"),
                                                                      ("bandwidth", "bandwidth"))
             for point in (TYPICAL, folder(places[row]))]
    for row in MISMATCH_ROWS:
        names += [f"spec/offset/{folder(places[row], sample)}/post.log" for sample in range(1, 41)]
    for name in names:
        (out / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(run / name, out / name)

    (HERE / "tree" / KEPT_INPUT).parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(tree / KEPT_INPUT, HERE / "tree" / KEPT_INPUT)


if __name__ == "__main__":
    main(*sys.argv[1:])
