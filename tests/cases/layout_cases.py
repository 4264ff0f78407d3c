"""Broken copies of the stacked multiplier's layout, one a failure of the layout check. Runs on the kit's Python."""

import argparse
import csv
import importlib.util
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
CELL = "stacked_multiplier"
LAYERS = {"dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44),
          "psdm": (94, 20), "poly": (66, 20), "li": (67, 20), "uhvi": (74, 21)}
INNER_WALL = 1.0


class Cell:
    """The flattened cell with the planned unit positions, edited a layer at a time."""

    def __init__(self, gds, placement):
        self.layout = db.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.cell(CELL)
        self.top.flatten(-1, True)
        with open(placement, newline="") as file:
            self.units = {row["unit"]: (float(row["x_um"]), float(row["y_um"]))
                          for row in csv.DictReader(file) if row["unit"] != "dummy"}

    def region(self, name):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*LAYERS[name])))

    def replace(self, name, region):
        shapes = self.top.shapes(self.layout.layer(*LAYERS[name]))
        shapes.clear()
        shapes.insert(region)

    def box(self, x1, y1, x2, y2):
        return db.Region(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).to_itype(self.layout.dbu))

    def around(self, region, unit):
        """The polygon of a layer that holds a unit's origin, and its first hole."""
        x, y = self.units[unit]
        spot = db.DPoint(x, y).to_itype(self.layout.dbu)
        for polygon in region.merged().each():
            holes = [db.Polygon(list(polygon.each_point_hole(i))) for i in range(polygon.holes())]
            if polygon.inside(spot):
                return polygon.bbox().to_dtype(self.layout.dbu), None
            for hole in holes:
                if hole.inside(spot):
                    return polygon.bbox().to_dtype(self.layout.dbu), hole.bbox().to_dtype(self.layout.dbu)
        raise SystemExit(f"layout_cases.py: nothing on the layer around {unit}")

    def well(self, unit):
        return self.around(self.region("dnwell") - self.region("nwell"), unit)[0]

    def ring(self, unit):
        return self.around(self.region("tap") & self.region("psdm"), unit)

    def diffusions(self, unit):
        """Source and drain strips of a unit, left to right as the assembly draws them."""
        x, y = self.units[unit]
        gate = (self.region("diff") & self.region("poly")).interacting(self.box(x - 0.01, y - 0.01, x + 0.01, y + 0.01))
        beside = (self.region("diff") - self.region("poly")).interacting(gate)
        strips = sorted((p.bbox().to_dtype(self.layout.dbu) for p in beside.each()), key=lambda b: b.left)
        return strips[0], strips[-1]

    def write(self, out, name=CELL):
        self.top.name = name
        self.layout.write(str(out))


def touching_wells(cell, args):
    """A slot through the n-well wall between M1a and M2a."""
    left, right = cell.well("M1a"), cell.well("M2a")
    y = cell.units["M1a"][1]
    cell.replace("nwell", cell.region("nwell") - cell.box(left.right, y - 0.25, right.left, y + 0.25))


def ring_gap(cell, args):
    """A 0.4 um gap in the left side of M1a's p+ ring."""
    outer, hole = cell.ring("M1a")
    y = cell.units["M1a"][1]
    cell.replace("tap", cell.region("tap") - cell.box(outer.left - 0.05, y + 2.8, hole.left + 0.05, y + 3.2))


def missing_enclosure(cell, args):
    """No n-well and no deep n-well in the walls round M1a's p-well."""
    well = cell.well("M1a")
    band = cell.box(well.left - INNER_WALL, well.bottom - INNER_WALL, well.right + INNER_WALL, well.top + INNER_WALL) \
        - cell.box(well.left, well.bottom, well.right, well.top)
    cell.replace("nwell", cell.region("nwell") - band)
    cell.replace("dnwell", cell.region("dnwell") - band)


def untapped_nwell(cell, args):
    """The n+ taps of the n-well mesh removed."""
    cell.replace("tap", cell.region("tap") - cell.region("nsdm"))


def tie_to_drain(cell, args):
    """M1a's p+ ring cut from its source and tied to its drain, as tie_dummy in the assembly does."""
    _, hole = cell.ring("M1a")
    source, drain = cell.diffusions("M1a")
    y = cell.units["M1a"][1]
    li = cell.region("li") - cell.box(hole.left + 0.05, y - 1.2, source.left - 0.03, y + 1.2)
    li += cell.box(drain.center().x, y - 1.0, hole.right + 0.1, y + 1.0)
    cell.replace("li", li)


def no_substrate_ring(cell, args):
    """Every tap outside the deep n-well removed."""
    tap = cell.region("tap")
    cell.replace("tap", tap.interacting(cell.region("dnwell")))


def tap_spacing(cell, args):
    """n-well drawn at a given spacing left of the p+ rings of M1a and M2a."""
    nwell = cell.region("nwell")
    for unit, spacing in zip(("M1a", "M2a"), args.spacing):
        outer, _ = cell.ring(unit)
        well = cell.well(unit)
        nwell += cell.box(well.left, outer.bottom, outer.left - spacing, outer.top)
    cell.replace("nwell", nwell)


def uhvi_over_cell(cell, args):
    """uhvi drawn over the whole cell, which takes every p+ tap out of diff/tap.11."""
    cell.replace("uhvi", db.Region(cell.top.bbox()))


def other_cell_name(cell, args):
    cell.write(args.out, name="not_the_cell")


CASES = {case.__name__: case for case in (touching_wells, ring_gap, missing_enclosure, untapped_nwell, tie_to_drain,
                                          no_substrate_ring, tap_spacing, uhvi_over_cell, other_cell_name)}


def moved_unit(args):
    """The assembly with M1a swapped with the dummy one column to its left, or shifted by --shift um.
    The placement file written beside the GDS follows the move."""
    spec = importlib.util.spec_from_file_location("assemble", ROOT / "layout" / "assemble.py")
    assemble = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(assemble)
    place_stacks = assemble.place_stacks

    def moved(sizes, outlines, stacks):
        placements = place_stacks(sizes, outlines, stacks)
        placement = placements[0]
        unit = next(tile for tile in placement.tiles if tile.name == "M1a")
        if args.shift is None:
            neighbour = max((tile for tile in placement.tiles
                             if tile.row == unit.row and not tile.device and tile.x < unit.x), key=lambda t: t.x)
            unit.x, neighbour.x = neighbour.x, unit.x
        else:
            half = next(h for x, h in placement.columns if abs(x - unit.x) < 1e-6)
            unit.x = round(unit.x + args.shift, 3)
            placement.columns.append((unit.x, half))
        return placements

    assemble.place_stacks = moved
    sizes = assemble.sizes_module.load(args.sizes)
    assemble.build(sizes, args.devices, args.out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("case", choices=sorted(CASES) + ["moved_unit"])
    parser.add_argument("--gds")
    parser.add_argument("--placement")
    parser.add_argument("--out", required=True)
    parser.add_argument("--spacing", type=float, nargs=2, help="um from n-well to the rings of M1a and M2a")
    parser.add_argument("--shift", type=float, help="um that M1a moves right, instead of a column left")
    parser.add_argument("--sizes", default=str(ROOT / "design" / "sizes.toml"))
    parser.add_argument("--devices", help="device views, for moved_unit")
    args = parser.parse_args()

    if args.case == "moved_unit":
        moved_unit(args)
        return 0
    cell = Cell(args.gds, args.placement)
    CASES[args.case](cell, args)
    if args.case != "other_cell_name":
        cell.write(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
