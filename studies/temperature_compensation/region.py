#!/usr/bin/env python3
"""Region bench of the ratio-metric cell: the stacked cell's margins inside it, as dramul.measure region reads them."""

import argparse
import sys
from pathlib import Path

from dramul import measure, spice
from dramul.cell import STACKED

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from schemes import RATIOMETRIC  # noqa: E402

CORE = "xcore"


def region(bench, header, netlist, folder):
    """The margins of every transistor of the stacked cell inside the ratio-metric cell. Its instances come from
    the stacked cell's .subckt of the netlist, and they are probed through the core's instance."""
    folder = Path(folder)
    instances, _ = measure.cell_instances(netlist, STACKED)
    body, dut = measure.bench_body(bench, RATIOMETRIC)
    inside = f"{dut}.{CORE}"
    deck = measure.region_deck(body, header, netlist, inside, instances)
    wanted = ["v(x)", "v(y)"] + [f"v({measure.probe(inside, i.name, q)})" for i in instances
                                 for q in measure.QUANTITIES]
    try:
        vectors = spice.run(deck, wanted, folder)
    except spice.SpiceError as error:
        raise measure.MeasureError(str(error)) from None
    rows = measure.region_margins(folder, inside, instances, vectors)
    measure.write_region_table(folder / measure.REGION_TABLE, rows)
    return measure.region_figures(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="region.py", description="margins of the ratio-metric cell's transistors")
    parser.add_argument("--bench", required=True, help="netlisted region bench of the cell")
    args = parser.parse_args(argv)
    try:
        figures = region(args.bench, measure.environment_path("SIGNOFF_HEADER"),
                         measure.environment_path("SIGNOFF_NETLIST"), measure.run_folder() / "region")
    except measure.MeasureError as error:
        print(f"region.py: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(measure.figure_lines(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
