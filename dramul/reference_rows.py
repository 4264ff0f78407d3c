"""Writes the parallel reference's rows of the specification as copies of the stacked cell's rows."""

import argparse
import json
import re
import sys
from pathlib import Path

from dramul.cell import REFERENCE, STACKED
from dramul.output import read_toml, write_atomic

LOCKED = Path("signoff/stacked_multiplier.limits.toml")
STACKED_CONFIG = Path("signoff/stacked_multiplier.toml")
REFERENCE_CONFIG = Path("signoff/parallel_reference.toml")
DEFAULT_OUT = Path("signoff/parallel_reference.rows.toml")
PREFIX = "reference_"
BARE_KEY = re.compile(r"^[A-Za-z0-9_-]+$")


class RowsError(Exception):
    pass


def spec_rows(path, data, required):
    rows = data.get("spec", [])
    if required and not rows:
        raise RowsError(f"{path}: spec list is missing")
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise RowsError(f"{path}: spec must be a list of tables")
    for index, row in enumerate(rows):
        for field in ("name", "figure"):
            if not isinstance(row.get(field), str) or not row[field]:
                raise RowsError(f"{path}: spec[{index}].{field} must be a name, not {row.get(field)!r}")
    return rows


def named(path, data, table):
    items = data.get(table, [])
    if not isinstance(items, list) or not all(isinstance(item, dict) and isinstance(item.get("name"), str)
                                               for item in items):
        raise RowsError(f"{path}: every {table} must be a table with a name")
    return [item["name"] for item in items]


def select(rows, benches, stacked_cells, reference_config, cell=REFERENCE.name):
    """The rows whose bench the cell's configuration has, and the others with the reason each is left out."""
    kept, left_out = [], []
    for row in rows:
        bench = row["figure"].split(".", 1)[0]
        if bench in benches:
            kept.append(row)
        elif bench in stacked_cells:
            left_out.append((row["name"], f"{row['figure']} is measured on the layout of {bench}, "
                                          f"and {cell} is not drawn"))
        else:
            left_out.append((row["name"], f"{reference_config} has no {bench} bench"))
    return kept, left_out


def reference_row(row, cell=REFERENCE.name, prefix=PREFIX, units=None):
    """The row renamed and held to the cell, with every other field as it stands. units gives a figure's unit
    where the cell prints it in another one."""
    copied = {}
    for key, value in row.items():
        if key == "cell":
            continue
        copied[key] = prefix + value if key == "name" else value
        if key == "figure":
            copied["cell"] = cell
    if units and row["figure"] in units:
        copied["unit"] = units[row["figure"]]
    return copied


def toml_key(key):
    return key if BARE_KEY.match(key) else json.dumps(key, ensure_ascii=False)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise RowsError(f"a row holds {value!r}, which this generator does not write")


GENERATOR = "`python -m dramul.reference_rows`"


def render(locked=LOCKED, stacked_config=STACKED_CONFIG, reference_config=REFERENCE_CONFIG, cell=REFERENCE.name,
           prefix=PREFIX, units=None, generator=GENERATOR):
    """The rows file of the cell of reference_config: the stacked cell's rows renamed with prefix and held to
    the cell. units maps a figure to the unit that the cell prints it in, where that differs."""
    locked_data = read_toml(locked, RowsError)
    stacked_data = read_toml(stacked_config, RowsError)
    reference_data = read_toml(reference_config, RowsError)
    rows = spec_rows(locked, locked_data, True) + spec_rows(stacked_config, stacked_data, False)
    benches = named(reference_config, reference_data, "bench")
    stacked_cells = named(stacked_config, stacked_data, "cell")
    if STACKED.name not in stacked_cells:
        raise RowsError(f"{stacked_config}: no cell {STACKED.name}")

    kept, left_out = select(rows, benches, stacked_cells, reference_config, cell)
    if not kept:
        raise RowsError(f"{reference_config}: no row of {locked} or {stacked_config} names a bench of {cell}")
    names = [prefix + row["name"] for row in kept]
    clash = sorted({name for name in names if names.count(name) > 1})
    if clash:
        raise RowsError(f"{locked} and {stacked_config} both hold spec.{clash[0].removeprefix(prefix)}")
    unknown = sorted(set(units or {}) - {row["figure"] for row in kept})
    if unknown:
        raise RowsError(f"no row of {locked} or {stacked_config} that {cell} keeps has the figure {unknown[0]}")

    lines = [f"# Generated by {generator} from {locked} and the spec rows of "
             f"{stacked_config}. Edit those, not this file.",
             f"# Each row is a row of {STACKED.name} held to {cell} under the name {prefix}NAME."]
    lines += [f"# {cell} prints {figure} in {unit}." for figure, unit in (units or {}).items()]
    lines.append("# Left out:")
    lines += [f"#   {name}: {reason}" for name, reason in left_out] or ["#   none"]
    for row in kept:
        lines += ["", "[[spec]]"]
        lines += [f"{toml_key(key)} = {toml_value(value)}" for key, value in reference_row(row, cell, prefix,
                                                                                             units).items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dramul.reference_rows",
                                     description=f"write the rows of {REFERENCE.name} from those of {STACKED.name}")
    parser.add_argument("--out", default=str(DEFAULT_OUT), help="rows file (default %(default)s)")
    args = parser.parse_args(argv)
    try:
        write_atomic(Path(args.out), render())
    except RowsError as error:
        print(f"reference_rows: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
