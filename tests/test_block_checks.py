# Tests of the block's GDS merge and net check

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block_checks"
CELL_LEF = CASES / "TINY.lef"
BLOCK_DEF = CASES / "tiny_block.def.txt"
SITE_LEF = ROOT / "lef" / "quelm_site.lef"
CHECK_NETS = ROOT / "block" / "check_nets.py"
MERGE_GDS = ROOT / "block" / "merge_gds.py"

# Kit layers, GDS layer and datatype
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL2_LABEL = (10, 25)
BOUNDARY = (189, 4)

# TINY as its LEF gives it, in nm
CELL_SIZE = (1920, 7560)
CELL_PINS = {"A": (620, 600, 820, 3000), "B": (1100, 4000, 1300, 6900)}

# Placements of the DEF case, u3 flipped south
PLACEMENTS = {
    "u1": kdb.Trans(0, 0),
    "u2": kdb.Trans(4800, 0),
    "u3": kdb.Trans(kdb.Trans.M0, 9600, 7560),
}

# Routing of the DEF case in nm
# Each wire runs half its 200 nm width past its end points, as the DEF reader draws it.
WIRES = {
    "a": [(METAL3, (0, 1580, 720, 1780)),            # pin a
          (METAL3, (260, 1580, 10420, 1780)),
          (METAL2, (10220, 1580, 10420, 4720))],     # stub up to the flipped u3/A
    "b": [(METAL3, (1100, 4940, 10900, 5140)),
          (METAL2, (10700, 3400, 10900, 5140))],     # stub down to the flipped u3/B
}
VIAS = {
    "a": {"u1/A": (720, 1680), "u2/A": (5520, 1680), "u3/A": (10320, 1680)},
    "b": {"u1/B": (1200, 5040), "u2/B": (6000, 5040), "u3/B": (10800, 5040)},
}

# Metal3 across both nets at u2
BRIDGE = (METAL3, (5420, 1580, 5620, 5140))


def draw_cell(layout, pins=CELL_PINS, boundary=True):
    """Draw TINY as plain Metal2 pin boxes with labels"""
    cell = layout.create_cell("TINY")
    if boundary:
        cell.shapes(layout.layer(*BOUNDARY)).insert(kdb.Box(0, 0, *CELL_SIZE))
    for name, corners in pins.items():
        box = kdb.Box(*corners)
        cell.shapes(layout.layer(*METAL2)).insert(box)
        cell.shapes(layout.layer(*METAL2_LABEL)).insert(kdb.Text(name, kdb.Trans(box.center().x, box.center().y)))
    return cell


def draw_via(top, layout, point):
    """Draw one Via2_YX of the kit's tech LEF"""
    x, y = point
    top.shapes(layout.layer(*METAL2)).insert(kdb.Box(x - 105, y - 145, x + 105, y + 145))
    top.shapes(layout.layer(*VIA2)).insert(kdb.Box(x - 95, y - 95, x + 95, y + 95))
    top.shapes(layout.layer(*METAL3)).insert(kdb.Box(x - 145, y - 100, x + 145, y + 100))


def draw_block(path, drop=(), bridge=False, routed=("a", "b"), pins=CELL_PINS, flip=True, dbu=0.001, top_name="quelm_block"):
    """Draw the routed block of the DEF case as the merge writes it, cells as instances"""
    layout = kdb.Layout()
    layout.dbu = dbu
    cell = draw_cell(layout, pins)
    top = layout.create_cell(top_name)

    # Place the cells
    for name, move in PLACEMENTS.items():
        if name == "u3" and not flip:
            move = kdb.Trans(9600, 0)
        top.insert(kdb.CellInstArray(cell.cell_index(), move))

    # Draw the wires and vias of each routed net
    for net in routed:
        for layer, corners in WIRES[net]:
            top.shapes(layout.layer(*layer)).insert(kdb.Box(*corners))
        for terminal, point in VIAS[net].items():
            if terminal not in drop:
                draw_via(top, layout, point)
    if bridge:
        layer, corners = BRIDGE
        top.shapes(layout.layer(*layer)).insert(kdb.Box(*corners))
    layout.write(str(path))
    return path


def write_def(tmp_path, edits=(), text=None):
    """Write the DEF case with each edit, which must apply, as the router's quelm_block.def"""
    text = BLOCK_DEF.read_text() if text is None else text
    for old, new in edits:
        assert old in text, f"edit {old!r} does not apply"
        text = text.replace(old, new, 1)
    path = tmp_path / "quelm_block.def"
    path.write_text(text)
    return path


def nets_swapped(text):
    """DEF text with net b listed before net a"""
    first = text.index("    - a (")
    second = text.index("    - b (")
    end = text.index("END NETS")
    return text[:first] + text[second:end] + text[first:second] + text[end:]


def check_nets(gds, def_path, lef=CASES):
    """Run the net check with the arguments of place_route.tcl"""
    command = [sys.executable, str(CHECK_NETS), str(gds), str(def_path), "--cells", "TINY", "--lef", str(lef)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr, end="")
    return done


def merge(def_path, gds_folder, lef=CASES, site=SITE_LEF, output=None):
    """Run the GDS merge with the arguments of place_route.tcl"""
    output = output or def_path.parent / "block" / "quelm_block.gds"
    command = [sys.executable, str(MERGE_GDS), str(def_path), "--cells", "TINY", "--lef", str(lef),
               "--site", str(site), "--gds", str(gds_folder), "-o", str(output)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr, end="")
    return done, output


def cell_gds(tmp_path, pins=CELL_PINS, boundary=True, name="TINY"):
    """Write TINY.gds into a build/gds folder of the run"""
    folder = tmp_path / "build" / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    layout = kdb.Layout()
    layout.dbu = 0.001
    draw_cell(layout, pins, boundary).name = name
    layout.write(str(folder / "TINY.gds"))
    return folder


def cell_lef(tmp_path, edits=()):
    """Write TINY.lef with each edit, which must apply, into a LEF folder of the run"""
    text = CELL_LEF.read_text()
    for old, new in edits:
        assert old in text, f"edit {old!r} does not apply"
        text = text.replace(old, new, 1)
    folder = tmp_path / "lef"
    folder.mkdir(exist_ok=True)
    (folder / "TINY.lef").write_text(text)
    return folder


def summary(done):
    """The count line of a net check, or None"""
    return next((line for line in done.stdout.splitlines() if ", open nets " in line), None)


# Net check

def test_clean_block_passes(tmp_path):
    done = check_nets(draw_block(tmp_path / "block.gds"), write_def(tmp_path))
    assert done.returncode == 0
    assert "nets: 2 nets with 7 terminals from" in done.stdout
    assert summary(done) == "nets: 2 nets, open nets 0, unreached pins 0, shorts 0"
    print("block checks: clean block of 2 nets and 7 terminals passes")


@pytest.mark.parametrize("terminals, terminal, where", [
    ("( u1 A ) ( PIN a ) ( u2 A ) ( u3 A )", "u1/A", "first"),
    ("( PIN a ) ( u1 A ) ( u2 A ) ( u3 A )", "u3/A", "last"),
])
def test_removed_via_opens_net(tmp_path, terminals, terminal, where):
    # Cut one terminal off, listed before the largest piece and then after it
    def_path = write_def(tmp_path, [("( PIN a ) ( u1 A ) ( u2 A ) ( u3 A )", terminals)])
    done = check_nets(draw_block(tmp_path / "block.gds", drop=[terminal]), def_path)
    assert done.returncode == 1
    assert f"nets: a is open, 1 of 4 terminals off its largest piece: {terminal}" in done.stdout
    assert summary(done) == "nets: 2 nets, open nets 1, unreached pins 1, shorts 0"
    print(f"block checks: via at {terminal} removed, listed {where}, open net a, unreached {terminal}")


@pytest.mark.parametrize("order", ["a first", "b first"])
def test_bridge_shorts_nets(tmp_path, order):
    # Name the shorted nets alike in either DEF order
    text = BLOCK_DEF.read_text()
    def_path = write_def(tmp_path, text=text if order == "a first" else nets_swapped(text))
    done = check_nets(draw_block(tmp_path / "block.gds", bridge=True), def_path)
    assert done.returncode == 1
    assert "nets: shorted a, b" in done.stdout
    assert summary(done) == "nets: 2 nets, open nets 0, unreached pins 0, shorts 1"
    print(f"block checks: Metal3 bridge with {order} in the DEF, short a and b")


def test_pin_missing_from_gds_fails(tmp_path):
    # Draw TINY without its B pin, which the LEF still gives
    gds = draw_block(tmp_path / "block.gds", pins={"A": CELL_PINS["A"]})
    done = check_nets(gds, write_def(tmp_path))
    assert done.returncode == 1
    assert "nets: b is open, 3 of 3 terminals off its largest piece: u1/B, u2/B, u3/B" in done.stdout
    assert summary(done) == "nets: 2 nets, open nets 1, unreached pins 3, shorts 0"
    print("block checks: B not drawn, open net b with 3 unreached pins")


def test_second_pin_shape_missing_from_gds_fails(tmp_path):
    # Give A a second LEF shape above the first, which the GDS does not draw. The
    # stub of net a covers that shape of the flipped u3, so two shapes stay unreached.
    lef = cell_lef(tmp_path, [("        RECT 0.620 0.600 0.820 3.000 ;\n",
                               "        RECT 0.620 0.600 0.820 3.000 ;\n        RECT 0.620 3.200 0.820 3.600 ;\n")])
    done = check_nets(draw_block(tmp_path / "block.gds"), write_def(tmp_path), lef=lef)
    assert done.returncode == 1
    assert "nets: a is open, 2 of 7 terminals off its largest piece: u1/A shape 2, u2/A shape 2" in done.stdout
    assert summary(done) == "nets: 2 nets, open nets 1, unreached pins 2, shorts 0"
    print("block checks: second shape of A not drawn, open net a with 2 unreached shapes")


def test_pin_shape_with_trailing_comment_is_read(tmp_path):
    # End the RECT line of A with a comment, as a LEF writer may
    lef = cell_lef(tmp_path, [("RECT 0.620 0.600 0.820 3.000 ;", "RECT 0.620 0.600 0.820 3.000 ; # foot of A")])

    # Read the LEF with the net check's own reader
    spec = importlib.util.spec_from_file_location("check_nets", CHECK_NETS)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    size, pins = module.read_lef(lef / "TINY.lef")["TINY"]
    print(f"block checks: TINY read with a commented RECT, pin A {pins['A']}")
    assert size == CELL_SIZE
    assert pins["A"] == [("Metal2", kdb.Box(*CELL_PINS["A"]))]
    assert pins["B"] == [("Metal2", kdb.Box(*CELL_PINS["B"]))]


def test_commented_pin_shape_is_checked(tmp_path):
    # Give A a second LEF shape with a trailing comment, which the GDS does not
    # draw. A reader that dropped the commented line would pass the block.
    lef = cell_lef(tmp_path, [("        RECT 0.620 0.600 0.820 3.000 ;\n",
                               "        RECT 0.620 0.600 0.820 3.000 ; # foot\n"
                               "        RECT 0.620 3.200 0.820 3.600 ; # head, not drawn\n")])
    done = check_nets(draw_block(tmp_path / "block.gds"), write_def(tmp_path), lef=lef)
    assert done.returncode == 1
    assert "nets: a is open, 2 of 7 terminals off its largest piece: u1/A shape 2, u2/A shape 2" in done.stdout
    assert summary(done) == "nets: 2 nets, open nets 1, unreached pins 2, shorts 0"
    print("block checks: commented second shape of A not drawn, open net a with 2 unreached shapes")


def test_commented_pin_shapes_pass(tmp_path):
    # End every RECT line of TINY with a comment
    lef = cell_lef(tmp_path, [("3.000 ;\n", "3.000 ; # A\n"), ("6.900 ;\n", "6.900 ; # B\n")])
    done = check_nets(draw_block(tmp_path / "block.gds"), write_def(tmp_path), lef=lef)
    assert done.returncode == 0
    assert "nets: 2 nets with 7 terminals from" in done.stdout
    assert summary(done) == "nets: 2 nets, open nets 0, unreached pins 0, shorts 0"
    print("block checks: clean block with commented LEF shapes passes")


def test_pin_shorter_in_gds_fails(tmp_path):
    # Draw A 0.9 um shorter at its foot than the LEF gives it, still under the
    # vias and the centre of the LEF shape
    gds = draw_block(tmp_path / "block.gds", pins={"A": (620, 1500, 820, 3000), "B": CELL_PINS["B"]})
    done = check_nets(gds, write_def(tmp_path))
    assert done.returncode == 1
    assert "nets: a is open, 3 of 4 terminals off its largest piece: u1/A, u2/A, u3/A" in done.stdout
    assert summary(done) == "nets: 2 nets, open nets 1, unreached pins 3, shorts 0"
    print("block checks: A drawn shorter than its LEF shape, open net a with 3 unreached pins")


def test_unflipped_cell_fails(tmp_path):
    # Draw u3 unflipped, so that both its pins lie off the DEF's FS placement
    done = check_nets(draw_block(tmp_path / "block.gds", flip=False), write_def(tmp_path))
    assert done.returncode == 1
    assert "nets: a is open, 1 of 4 terminals off its largest piece: u3/A" in done.stdout
    assert "nets: b is open, 1 of 3 terminals off its largest piece: u3/B" in done.stdout
    assert summary(done) == "nets: 2 nets, open nets 2, unreached pins 2, shorts 0"
    print("block checks: u3 drawn N against FS in the DEF, 2 open nets")


@pytest.mark.parametrize("old, new, message", [
    ("( u2 B )", "( u2 C )", "TINY has no pin C"),
    ("( u2 B )", "( u9 B )", "names the instance u9, which is no component"),
    ("( PIN a )", "( PIN z )", "names the pin z, which the PINS section lacks"),
])
def test_def_names_unknown_terminal(tmp_path, old, new, message):
    done = check_nets(draw_block(tmp_path / "block.gds"), write_def(tmp_path, [(old, new)]))
    assert done.returncode == 2
    assert "nets: cannot check, " in done.stderr and message in done.stderr
    assert summary(done) is None
    print(f"block checks: {new} in the DEF refused, {message}")


def test_missing_inputs_fail(tmp_path):
    def_path = write_def(tmp_path)
    gds = draw_block(tmp_path / "block.gds")

    # Check against a GDS that is not there
    done = check_nets(tmp_path / "absent.gds", def_path)
    assert done.returncode == 2
    assert "absent.gds is missing" in done.stderr
    assert summary(done) is None
    print("block checks: missing GDS fails")

    # Check without the cell's LEF
    (tmp_path / "lef").mkdir()
    done = check_nets(gds, def_path, lef=tmp_path / "lef")
    assert done.returncode == 2
    assert "TINY.lef is missing" in done.stderr
    print("block checks: missing LEF fails")


def test_cut_off_def_fails(tmp_path):
    # Cut the DEF inside its NETS section
    text = BLOCK_DEF.read_text()
    def_path = write_def(tmp_path, text=text[:text.index("      NEW Metal2 ( 6000 5040 )")])
    done = check_nets(draw_block(tmp_path / "block.gds"), def_path)
    assert done.returncode == 2
    assert "is cut off or is not DEF" in done.stderr
    assert summary(done) is None
    print("block checks: cut off DEF fails")


@pytest.mark.parametrize("dbu, top_name, message", [
    (0.0005, "quelm_block", "has a database unit of 0.0005 um, not 1 nm"),
    (0.001, "other_block", "has no cell quelm_block"),
])
def test_unreadable_gds_fails(tmp_path, dbu, top_name, message):
    done = check_nets(draw_block(tmp_path / "block.gds", dbu=dbu, top_name=top_name), write_def(tmp_path))
    assert done.returncode == 2
    assert message in done.stderr
    assert summary(done) is None
    print(f"block checks: GDS refused, {message}")


def test_unrouted_net_of_one_cell_type_fails(tmp_path):
    # Draw net a alone and leave b without wires or vias
    done = check_nets(draw_block(tmp_path / "block.gds", routed=("a",)), write_def(tmp_path))
    print("block checks: b drawn without routing")
    assert done.returncode == 1
    assert "nets: b is open" in done.stdout
    assert "shorts 0" in done.stdout


def test_nets_section_without_end_fails(tmp_path):
    done = check_nets(draw_block(tmp_path / "block.gds"), write_def(tmp_path, [("END NETS\n", "")]))
    print("block checks: DEF without END NETS")
    assert done.returncode != 0
    assert summary(done) is None


# GDS merge

def test_merge_then_nets_pass(tmp_path):
    def_path = write_def(tmp_path)
    done, output = merge(def_path, cell_gds(tmp_path))
    assert done.returncode == 0
    assert "merge: TINY as in" in done.stdout and "1.92 by 7.56 um" in done.stdout
    assert "merge: 1 pin shapes labelled" in done.stdout
    assert output.is_file()

    # Check the nets of the merged block
    done = check_nets(output, def_path)
    assert done.returncode == 0
    assert summary(done) == "nets: 2 nets, open nets 0, unreached pins 0, shorts 0"
    print("block checks: merge of 3 TINY cells passes, and so do its nets")


@pytest.mark.parametrize("size", ["1.925 BY 7.560", "1.920 BY 7.555"])
def test_merge_lef_size_differs(tmp_path, size):
    # Give the LEF a SIZE one grid step off the drawn boundary
    lef = cell_lef(tmp_path, [("SIZE 1.920 BY 7.560", f"SIZE {size}")])
    done, output = merge(write_def(tmp_path), cell_gds(tmp_path), lef=lef)
    width, height = (round(float(value) * 1000) for value in size.split(" BY "))
    assert done.returncode == 1
    assert f"merge failed: TINY.gds has the boundary (0,0;1920,7560), and TINY.lef the size {width} by {height} nm" in done.stderr
    assert "are of different layouts" in done.stderr
    assert not output.exists()
    print(f"block checks: LEF SIZE {size} against the 1.92 by 7.56 um boundary fails")


@pytest.mark.parametrize("old, new", [
    ("  FOREIGN TINY 0 0 ;", "  FOREIGN TINY 0.48 0 ;"),
    ("  ORIGIN 0 0 ;", "  ORIGIN 0 -0.24 ;"),
])
def test_merge_offset_abstract_fails(tmp_path, old, new):
    # Shift the abstract's origin against the GDS
    lef = cell_lef(tmp_path, [(old, new)])
    done, output = merge(write_def(tmp_path), cell_gds(tmp_path), lef=lef)
    assert done.returncode == 1
    assert "while the merge places each cell's GDS at the abstract's origin" in done.stderr
    assert not output.exists()
    print(f"block checks: {new.strip()} fails")


def test_merge_cell_differs(tmp_path):
    # Drop FOREIGN, so that the reader builds TINY from the LEF abstract
    lef = cell_lef(tmp_path, [("  FOREIGN TINY 0 0 ;\n", "")])
    done, output = merge(write_def(tmp_path), cell_gds(tmp_path), lef=lef)
    assert done.returncode == 1
    assert "merge failed: TINY in the block differs from" in done.stderr and "TINY.gds on 10/0" in done.stderr
    assert not output.exists()
    print("block checks: TINY taken from its abstract differs from its GDS and fails")


def test_merge_cell_gds_faults(tmp_path):
    def_path = write_def(tmp_path)

    # Name the GDS cell otherwise
    done, output = merge(def_path, cell_gds(tmp_path, name="OTHER"))
    assert done.returncode == 1
    assert "TINY.gds has no cell TINY" in done.stderr
    assert not output.exists()
    print("block checks: TINY.gds without a cell TINY fails")

    # Draw the cell without its boundary
    done, output = merge(def_path, cell_gds(tmp_path, boundary=False))
    assert done.returncode == 1
    assert "TINY.gds has no boundary on 189/4" in done.stderr
    assert not output.exists()
    print("block checks: TINY.gds without a boundary fails")


@pytest.mark.parametrize("missing", ["cell GDS", "cell LEF", "site LEF"])
def test_merge_missing_input_fails(tmp_path, missing):
    gds_folder = cell_gds(tmp_path)
    lef = cell_lef(tmp_path)
    site = tmp_path / "quelm_site.lef"
    shutil.copy(SITE_LEF, site)

    # Remove one input
    absent = {"cell GDS": gds_folder / "TINY.gds", "cell LEF": lef / "TINY.lef", "site LEF": site}[missing]
    absent.unlink()
    done, output = merge(write_def(tmp_path), gds_folder, lef=lef, site=site)
    assert done.returncode == 1
    assert f"merge failed: {absent} is missing" in done.stderr
    assert not output.exists()
    print(f"block checks: missing {missing} fails")


def test_merge_pin_off_label_layers_fails(tmp_path):
    # Put the block pin on TopMetal1, above the metals that the label check reads
    def_path = write_def(tmp_path, [("+ LAYER Metal3 ( -360 -100 )", "+ LAYER TopMetal1 ( -360 -100 )")])
    done, output = merge(def_path, cell_gds(tmp_path))
    assert done.returncode == 1
    assert "merge failed: no label for the pins a on TopMetal1" in done.stderr
    assert not output.exists()
    print("block checks: pin a on TopMetal1 fails the label check")


def test_merge_cut_off_def_fails(tmp_path):
    text = BLOCK_DEF.read_text()
    done, output = merge(write_def(tmp_path, text=text[:text.index("END NETS")]), cell_gds(tmp_path))
    assert done.returncode != 0
    assert not output.exists()
    print("block checks: merge of a cut off DEF fails")


def test_merge_unrouted_net_fails_nets(tmp_path):
    # Drop the routing of net b from the DEF
    text = BLOCK_DEF.read_text()
    routed = text[text.index("    - b ("):text.index("END NETS")]
    def_path = write_def(tmp_path, [(routed, "    - b ( u1 B ) ( u2 B ) ( u3 B ) + USE SIGNAL ;\n")])
    done, output = merge(def_path, cell_gds(tmp_path))
    assert done.returncode == 0
    done = check_nets(output, def_path)
    print("block checks: merged block with net b unrouted")
    assert done.returncode == 1
    assert "nets: b is open" in done.stdout
