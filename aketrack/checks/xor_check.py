import argparse
import sys
from collections import namedtuple

import klayout.db as db

from aketrack import gds

GDS = "build/gds/core16.gds"
CELL = "trackcell"
REFERENCE = "bitcell"

# rule-style name, GDS layer and datatype of each compared layer
LAYERS = (("poly", 66, 20), ("diff", 65, 20))

# area in um2, box and outline in um, box None when the layer matches
Xor = namedtuple("Xor", "name layer datatype area polygons box outline")


class CheckError(RuntimeError):
    pass


def load(path):
    try:
        return gds.read(path)
    except gds.GdsError as error:
        raise CheckError(str(error)) from None


def find_cell(layout, name, place):
    cell = layout.cell(name)
    if cell is None:
        names = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
        raise CheckError(f"{place} holds no cell {name}, only {names}")
    return cell


def box_text(box):
    return f"({box.left:g},{box.bottom:g};{box.right:g},{box.top:g}) um"


def clipped(layout, cell, index, outline, what, place):
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)) & outline
    if region.is_empty():
        raise CheckError(f"{cell.name} in {place} has no {what} within the outline "
                         f"{box_text(outline.bbox().to_dtype(layout.dbu))}, and the check needs at least one shape "
                         f"of each compared layer in both cells")
    return region


def xor(source, cell=CELL, reference=REFERENCE):
    if isinstance(source, db.Layout):
        layout, place = source, "the layout"
    else:
        layout, place = load(source), str(source)
    if cell == reference:
        raise CheckError(f"the cell and the reference are both {cell}, and a cell always matches itself")
    checked = find_cell(layout, cell, place)
    master = find_cell(layout, reference, place)

    # The reference has no boundary layer, so its bounding box over all layers
    # is the outline. Both cells are compared in their own coordinates.
    if master.bbox().empty():
        raise CheckError(f"{reference} in {place} is empty and has no outline")
    outline = db.Region(master.bbox())
    outline_um = master.bbox().to_dtype(layout.dbu)

    results = {}
    for name, number, datatype in LAYERS:
        what = f"{name} {number}/{datatype}"
        index = layout.find_layer(number, datatype)
        shapes = clipped(layout, checked, index, outline, what, place)
        expected = clipped(layout, master, index, outline, what, place)
        difference = (shapes ^ expected).merged()
        box = None if difference.is_empty() else difference.bbox().to_dtype(layout.dbu)
        results[name] = Xor(name, number, datatype, difference.area() * layout.dbu ** 2, difference.count(),
                            box, outline_um)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="XOR poly and diffusion of a cell against a reference cell "
                                                 "over the reference's outline, with zero tolerance")
    parser.add_argument("gds", nargs="?", default=GDS, help="GDS file holding both cells")
    parser.add_argument("--cell", default=CELL, help="cell to check")
    parser.add_argument("--reference", default=REFERENCE, help="cell whose outline and shapes it must match")
    args = parser.parse_args(argv)
    try:
        results = xor(args.gds, args.cell, args.reference)
    except CheckError as error:
        print(f"xor_check: {error}", file=sys.stderr)
        return 2

    for result in results.values():
        print(f"{result.name} {result.layer}/{result.datatype}: xor area {result.area:.6f} um2 "
              f"in {result.polygons} polygons")

    differing = [r for r in results.values() if r.polygons]
    for result in differing:
        print(f"xor_check: {result.name} differs from {args.reference} in {args.cell} of {args.gds}, "
              f"xor area {result.area:.6f} um2 against a limit of 0, over {box_text(result.box)} "
              f"within the outline {box_text(result.outline)}", file=sys.stderr)
    if differing:
        return 1
    outline = next(iter(results.values())).outline
    names = " and ".join(results)
    print(f"xor_check: {args.cell} matches {args.reference} in {names} of {args.gds}, xor area 0 um2 "
          f"against a limit of 0 over the outline {box_text(outline)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
