"""Batch GDS for the Quelm rule deck"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from quelm.design_points import ROOT

BOUNDARY = (189, 4)
SITE = 0.48

# Leave four sites between neighbouring boundaries. The deck judges each cell
# inside its boundary widened by half a site, so the cells must sit more than
# one site apart or a neighbour's ring could close an open one.
GAP_SITES = 4

OUTPUT = ROOT / "build" / "gds" / "quelm_batch.gds"
TOP = "QUELM_BATCH"


class BatchError(Exception):
    pass


def drawn_cells():
    """Names of the cells that have a macro, in name order."""
    return sorted(macro.parent.name for macro in (ROOT / "cells").glob("*/*.rb") if macro.stem == macro.parent.name)


def read_cell(gds):
    # Read one cell's GDS and refuse anything but one top cell
    if not gds.is_file():
        raise BatchError(f"no GDS {gds}, run make gds first")
    source = db.Layout()
    try:
        source.read(str(gds))
    except RuntimeError as error:
        raise BatchError(f"cannot read {gds}: {error}") from error
    tops = list(source.top_cells())
    if len(tops) != 1:
        raise BatchError(f"{gds} holds {len(tops)} top cells, expected one")
    return source, tops[0]


def placement_box(source, top):
    # Place by the boundary, or by the cell's extent when it has none
    index = source.find_layer(*BOUNDARY)
    if index is not None:
        boundary = db.Region(top.begin_shapes_rec(index))
        if not boundary.is_empty():
            return boundary.bbox(), True
    return top.bbox(), False


def batch(gds_files, output):
    """Place every cell side by side in one top cell and write the batch GDS."""
    if not gds_files:
        raise BatchError("no cell GDS given")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    gap = round(GAP_SITES * SITE / layout.dbu)
    cursor = 0

    for gds in map(Path, gds_files):
        source, cell = read_cell(gds)
        if abs(source.dbu - layout.dbu) > 1e-9:
            raise BatchError(f"{gds} has a database unit of {source.dbu} um, expected {layout.dbu} um")
        if layout.cell(cell.name) is not None:
            raise BatchError(f"{gds} holds {cell.name}, which the batch holds already")

        # Copy the cell with everything below it
        target = layout.create_cell(cell.name)
        target.copy_tree(cell)

        # Place it right of the previous one, boundary bottom on y = 0
        box, has_boundary = placement_box(source, cell)
        if not has_boundary:
            print(f"batch: {cell.name} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}, placed by its extent", flush=True)
        offset = db.Trans(cursor - box.left, -box.bottom)
        top.insert(db.CellInstArray(target.cell_index(), offset))
        print(f"batch: {cell.name} at x = {cursor * layout.dbu:.2f} um, {box.width() * layout.dbu:.2f} um wide", flush=True)
        cursor += box.width() + gap

    # Write the batch
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    print(f"batch: wrote {len(gds_files)} cells to {output}", flush=True)
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quelm.batch")
    parser.add_argument("gds", nargs="*", help="cell GDS files, by default build/gds/CELL.gds of every drawn cell")
    parser.add_argument("-o", "--output", default=str(OUTPUT), help="batch GDS")
    args = parser.parse_args(argv)
    gds_files = args.gds or [ROOT / "build" / "gds" / f"{cell}.gds" for cell in drawn_cells()]
    try:
        batch(gds_files, args.output)
    except BatchError as error:
        print(f"batch: ERROR: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
