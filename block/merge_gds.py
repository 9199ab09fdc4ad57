"""Quelm block GDS merge"""

import argparse
import os
import shlex
import sys
from pathlib import Path

import klayout.db as kdb

# Kit views, read where they lie
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
TECH_LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_MAP = KIT / "libs.tech/klayout/tech/sg13g2.map"

# Kit layers, GDS layer and datatype
BOUNDARY_LAYER = (189, 4)
METAL_LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}
METAL_DRAWINGS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
PIN_PURPOSE = 2


class MergeError(Exception):
    """A block that cannot be merged as its views say"""


def reader_options(cells, lef_folder, gds_folder, site_lef):
    """Read routing, vias, pins and labels on the kit's layers, and each cell from its own GDS."""
    config = kdb.LEFDEFReaderConfiguration()
    config.paths_relative_to_cwd = True
    config.map_file = str(LAYER_MAP)
    config.read_lef_with_def = False
    config.lef_files = [str(TECH_LEF), str(site_lef)] + [str(lef_folder / f"{cell}.lef") for cell in cells]

    # Take every cell from its GDS, never from the LEF abstract
    config.macro_resolution_mode = 0
    config.macro_layout_files = [str(gds_folder / f"{cell}.gds") for cell in cells]

    # Keep what the mask needs and the pin labels
    config.produce_routing = True
    config.produce_special_routing = True
    config.produce_via_geometry = True
    config.produce_pins = True
    config.produce_labels = True
    config.produce_lef_pins = False
    config.produce_lef_labels = False
    config.produce_obstructions = False
    config.produce_blockages = False
    config.produce_placement_blockages = False
    config.produce_regions = False
    config.produce_fills = False
    config.produce_cell_outlines = False

    options = kdb.LoadLayoutOptions()
    options.lefdef_config = config
    return options


def draw_pins(layout, top):
    """Copy the top-level pin shapes onto their metal's drawing layer.

    The reader puts a DEF pin on the pin purpose alone. The router's wire
    covers it in practice, but nothing holds it to that, and a label off the
    drawn metal would leave LVS without the port.
    """
    count = 0
    for number, datatype in METAL_DRAWINGS.values():
        pin_layer = layout.find_layer(number, PIN_PURPOSE)
        if pin_layer is None:
            continue
        shapes = kdb.Region(top.shapes(pin_layer))
        top.shapes(layout.layer(number, datatype)).insert(shapes)
        count += shapes.count()
    return count


def flat_regions(layout, cell):
    """{(layer, datatype): Region} of a cell with its subcells, in nm."""
    scale = kdb.ICplxTrans(layout.dbu / 0.001)
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = kdb.Region()
        region.insert(cell.begin_shapes_rec(index), scale)
        if not region.is_empty():
            regions[(info.layer, info.datatype)] = region
    return regions


def check_cells(layout, top, cells, gds_folder, lef_folder):
    """Fail unless the block holds each cell by name with the very layout of its GDS, at the LEF's size."""
    held = {layout.cell(index).name for index in top.called_cells()}
    for cell in cells:
        if cell not in held:
            raise MergeError(f"the merged block holds no cell named {cell}")
        source = kdb.Layout()
        source.read(str(gds_folder / f"{cell}.gds"))
        if not source.has_cell(cell):
            raise MergeError(f"{gds_folder / cell}.gds has no cell {cell}")
        mine = flat_regions(layout, layout.cell(cell))
        theirs = flat_regions(source, source.cell(cell))
        changed = [f"{layer}/{datatype}" for layer, datatype in sorted(set(mine) | set(theirs))
                   if not (mine.get((layer, datatype), kdb.Region()) ^ theirs.get((layer, datatype), kdb.Region())).is_empty()]
        if changed:
            raise MergeError(f"{cell} in the block differs from {gds_folder / cell}.gds on {', '.join(changed)}")

        # Compare the drawn boundary with the abstract's size
        size = lef_size(lef_folder / f"{cell}.lef", cell)
        boundary = theirs.get(BOUNDARY_LAYER)
        if boundary is None:
            raise MergeError(f"{cell}.gds has no boundary on {BOUNDARY_LAYER[0]}/{BOUNDARY_LAYER[1]}")
        if boundary.bbox() != kdb.Box(0, 0, *size):
            raise MergeError(f"{cell}.gds has the boundary {boundary.bbox()}, and {cell}.lef the size {size[0]} by {size[1]} nm: "
                             f"the LEF in {lef_folder} and the GDS in {gds_folder} are of different layouts")
        print(f"merge: {cell} as in {gds_folder / cell}.gds, {size[0] / 1000:g} by {size[1] / 1000:g} um")


def lef_size(path, cell):
    """SIZE of one macro in nm, with its ORIGIN and FOREIGN at 0 0."""
    inside, size = False, None
    for line in path.read_text().splitlines():
        words = line.replace(";", " ").split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:2] == ["END", cell]:
            break
        elif inside and words[:1] == ["SIZE"]:
            size = round(float(words[1]) * 1000), round(float(words[3]) * 1000)

        # Refuse an offset origin, because the check compares each boundary at 0 0
        elif inside and words[:1] in (["ORIGIN"], ["FOREIGN"]):
            offset = words[2:4] if words[0] == "FOREIGN" else words[1:3]
            if len(offset) == 2 and any(float(value) != 0 for value in offset):
                raise MergeError(f"{path} gives {cell} the {words[0]} offset {offset[0]} {offset[1]}, "
                                 f"while the merge places each cell's GDS at the abstract's origin")
    if size is None:
        raise MergeError(f"{path} gives no SIZE for {cell}")
    return size


def check_labels(layout, top, def_path):
    """Fail unless every top-level pin of the DEF has a label on its metal's text purpose."""
    pins = def_pins(def_path)
    texts = {}
    for metal, (number, datatype) in METAL_LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.setdefault(shape.text.string, set()).add(metal)
    missing = [f"{name} on {metal}" for name, metal in pins if metal not in texts.get(name, set())]
    if missing:
        raise MergeError(f"no label for the pins {', '.join(missing)}")
    print(f"merge: {len(pins)} pin shapes labelled")


def def_pins(def_path):
    """(pin, LEF layer) of every pin shape in the DEF's PINS section."""
    pins, inside, name = [], False, None
    for line in def_path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["PINS"]:
            inside = True
        elif words[:2] == ["END", "PINS"]:
            break
        elif inside and words[:1] == ["-"]:
            name = words[1]
        elif inside and words[:2] == ["+", "LAYER"]:
            pins.append((name, words[2]))
    if not pins:
        raise MergeError(f"{def_path} has no pin in its PINS section")
    return pins


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("def_path", type=Path, help="routed DEF")
    parser.add_argument("--cells", nargs="+", required=True, help="row cells of the block")
    parser.add_argument("--lef", type=Path, default=Path("lef"), help="folder of the cell LEFs")
    parser.add_argument("--site", type=Path, default=Path("lef/quelm_site.lef"), help="site LEF")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of the cell GDS")
    parser.add_argument("--top", default="quelm_block", help="top cell")
    parser.add_argument("-o", "--output", type=Path, required=True, help="merged GDS")
    args = parser.parse_args()

    # Check the inputs
    for path in [TECH_LEF, LAYER_MAP, args.def_path, args.site] + \
            [args.lef / f"{cell}.lef" for cell in args.cells] + [args.gds / f"{cell}.gds" for cell in args.cells]:
        if not path.is_file():
            raise MergeError(f"{path} is missing")

    # Read the DEF with the cells' GDS
    print(f"merge: reading {args.def_path}")
    layout = kdb.Layout()
    layout.read(str(args.def_path), reader_options(args.cells, args.lef, args.gds, args.site))
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [args.top]:
        raise MergeError(f"the DEF gives the top cells {tops}, not {args.top}")
    top = layout.cell(args.top)

    # Draw the pins on their metal
    print(f"merge: {draw_pins(layout, top)} pin shapes drawn on their metal")

    # Check the cells and the labels
    check_cells(layout, top, args.cells, args.gds, args.lef)
    check_labels(layout, top, args.def_path)

    # Write the merged GDS, stamped with its command
    args.output.parent.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_libname = f"python3 {shlex.join(sys.argv)}"
    layout.write(str(args.output), options)
    print(f"merge: wrote {args.output}, {len(list(top.each_inst()))} instances in {args.top}")


if __name__ == "__main__":
    try:
        main()
    except MergeError as error:
        print(f"merge failed: {error}", file=sys.stderr)
        sys.exit(1)
