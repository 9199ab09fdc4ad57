"""Tests of the LEF writer"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from quelm.lef import LefError, abstract, main, read_cdl, write_lef

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lef"
GOOD_CDL = CASES / "cml_buf_x1.cdl"

# Layers, GDS layer and datatype
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA1 = (19, 0)
BOUNDARY = (189, 4)

# Test cell in nm, six sites wide
WIDTH = 2880
HEIGHT = 7560
STRIPES = {"A": 720, "A_N": 1200, "X": 1680, "X_N": 2160, "VBN": 2640}


def stripe(centre):
    """Return a Metal2 pin stripe centred on a track"""
    return kdb.Box(centre - 100, 600, centre + 100, 6960)


def good_spec():
    """Return the drawing of a correct test cell"""
    spec = {
        "name": "CML_BUF_X1",
        "dbu": 0.001,
        "boundary": kdb.Box(0, 0, WIDTH, HEIGHT),
        "shapes": [],
        "labels": [],
        "second_top": False,
    }

    # Rails with pin shapes and labels
    rails = {"VSS": kdb.Box(0, -220, WIDTH, 220), "VDD": kdb.Box(0, HEIGHT - 220, WIDTH, HEIGHT + 220)}
    for name, box in rails.items():
        spec["shapes"] += [(METAL1, box), (METAL1_PIN, box)]
        spec["labels"].append((name, METAL1_TEXT, box.center()))

    # Signal stripes with pin shapes and labels
    for name, centre in STRIPES.items():
        box = stripe(centre)
        spec["shapes"] += [(METAL2, box), (METAL2_PIN, box)]
        spec["labels"].append((name, METAL2_TEXT, kdb.Point(centre, 3780)))

    # Inner wiring, an L on Metal1, a tab on the VSS rail and a Metal2 stub on X
    corner = kdb.Polygon([kdb.Point(300, 2000), kdb.Point(900, 2000), kdb.Point(900, 2200),
                          kdb.Point(500, 2200), kdb.Point(500, 2800), kdb.Point(300, 2800)])
    spec["shapes"] += [
        (METAL1, corner),
        (METAL1, kdb.Box(1300, 0, 1500, 900)),
        (METAL2, kdb.Box(1780, 3000, 1960, 3200)),
        (VIA1, kdb.Box(1800, 3010, 1990, 3190)),
    ]
    return spec


def draw(spec, path):
    """Write a test GDS from a drawing"""
    layout = kdb.Layout()
    layout.dbu = spec["dbu"]
    top = layout.create_cell(spec["name"])

    # Place the drawing in the top cell
    for gds_layer, shape in spec["shapes"]:
        top.shapes(layout.layer(*gds_layer)).insert(shape)
    for name, gds_layer, point in spec["labels"]:
        top.shapes(layout.layer(*gds_layer)).insert(kdb.Text(name, point.x, point.y))
    if spec["boundary"] is not None:
        top.shapes(layout.layer(*BOUNDARY)).insert(spec["boundary"])

    # Add a subcell with Metal1 and Via1, placed at (1000, 1000)
    inner = layout.create_cell("INNER")
    inner.shapes(layout.layer(*METAL1)).insert(kdb.Box(0, 0, 1400, 300))
    inner.shapes(layout.layer(*VIA1)).insert(kdb.Box(100, 50, 290, 240))
    top.insert(kdb.CellInstArray(inner.cell_index(), kdb.Trans(1000, 1000)))

    # Add a second top cell on request
    if spec["second_top"]:
        stray = layout.create_cell("STRAY")
        stray.shapes(layout.layer(*METAL1)).insert(kdb.Box(0, 0, 100, 100))

    layout.write(str(path))
    return path


def um_rect(box):
    """Return a LEF RECT line body of a box in nm"""
    return " ".join(f"{value / 1000:.3f}" for value in (box.left, box.bottom, box.right, box.top))


def pin_block(text, name):
    """Return the lines of one PIN group"""
    lines = text.splitlines()
    start = lines.index(f"  PIN {name}")
    end = lines.index(f"  END {name}")
    return lines[start:end + 1]


def obs_block(text):
    """Return the lines of the OBS group"""
    lines = text.splitlines()
    start = lines.index("  OBS")
    end = lines.index("  END", start)
    return lines[start:end + 1]


def rects(block, layer):
    """Return the RECT bodies under one LAYER of a group"""
    found = []
    current = None
    for line in block:
        words = line.split()
        if words[:1] == ["LAYER"]:
            current = words[1]
        elif words[:1] == ["RECT"] and current == layer:
            found.append(" ".join(words[1:5]))
    return found


def write(tmp_path, spec, cdl=GOOD_CDL):
    """Draw a spec and write its LEF, returning the text"""
    gds = draw(spec, tmp_path / "cell.gds")
    lef = tmp_path / "cell.lef"
    write_lef(gds, cdl, lef)
    return lef.read_text()


# Good cell

def test_good_cell_header(tmp_path):
    print("lef: writing the good test cell")
    text = write(tmp_path, good_spec())
    lines = text.splitlines()

    # Check the first line and the macro header
    assert lines[0].startswith("# Written by python3 -m quelm.lef ")
    assert "VERSION 5.8 ;" in lines
    for expected in ["MACRO CML_BUF_X1", "  CLASS CORE ;", "  ORIGIN 0 0 ;",
                     "  FOREIGN CML_BUF_X1 0 0 ;", "  SIZE 2.880 BY 7.560 ;",
                     "  SYMMETRY X Y ;", "  SITE QuelmSite ;", "END CML_BUF_X1"]:
        assert expected in lines, expected
    print("lef: header and SIZE 2.880 BY 7.560 as drawn")


def test_good_cell_pins(tmp_path):
    text = write(tmp_path, good_spec())
    expected = {
        "A": ("INPUT", "SIGNAL"), "A_N": ("INPUT", "SIGNAL"),
        "X": ("OUTPUT", "SIGNAL"), "X_N": ("OUTPUT", "SIGNAL"),
        "VBN": ("INPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
    }

    # Check the pins in schematic order
    names = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert names == ["A", "A_N", "X", "X_N", "VBN", "VDD", "VSS"]

    # Check direction, use, abutment and shapes of each pin
    for name, (direction, use) in expected.items():
        block = pin_block(text, name)
        print(f"lef: pin {name} {direction} {use}")
        assert f"    DIRECTION {direction} ;" in block
        assert f"    USE {use} ;" in block
        rail = name in ("VDD", "VSS")
        assert ("    SHAPE ABUTMENT ;" in block) == rail
        if rail:
            assert rects(block, "Metal2") == []
        else:
            assert rects(block, "Metal1") == []
            assert rects(block, "Metal2") == [um_rect(stripe(STRIPES[name]))]

    # Check that the rails are the whole rail shapes, overhang included
    assert rects(pin_block(text, "VSS"), "Metal1") == ["0.000 -0.220 2.880 0.220"]
    assert rects(pin_block(text, "VDD"), "Metal1") == ["0.000 7.340 2.880 7.780"]


def test_good_cell_obstructions(tmp_path):
    text = write(tmp_path, good_spec())
    block = obs_block(text)

    # Check inner Metal1, flattened and less the rail pin
    assert rects(block, "Metal1") == [
        "0.300 2.000 0.900 2.200",
        "0.300 2.200 0.500 2.800",
        "1.000 1.000 2.400 1.300",
        "1.300 0.220 1.500 0.900",
    ]

    # Check inner Metal2 less the pin stripes, and no Via1
    assert rects(block, "Metal2") == ["1.780 3.000 1.960 3.200"]
    layers = [line.split()[1] for line in block if line.split()[:1] == ["LAYER"]]
    assert layers == ["Metal1", "Metal2"]
    assert "Via1" not in text
    print("lef: OBS holds 4 Metal1 and 1 Metal2 rectangles, no Via1")


def test_l_shaped_pin_is_split(tmp_path):
    spec = good_spec()

    # Replace the VBN stripe with an L
    box = stripe(STRIPES["VBN"])
    shape = kdb.Polygon([kdb.Point(2300, 600), kdb.Point(box.right, 600), kdb.Point(box.right, box.top),
                         kdb.Point(box.left, box.top), kdb.Point(box.left, 800), kdb.Point(2300, 800)])
    spec["shapes"] = [(layer, item) for layer, item in spec["shapes"] if item != box]
    spec["shapes"] += [(METAL2, shape), (METAL2_PIN, shape)]

    text = write(tmp_path, spec)
    assert rects(pin_block(text, "VBN"), "Metal2") == [
        "2.300 0.600 2.740 0.800",
        "2.540 0.800 2.740 6.960",
    ]
    print("lef: L-shaped VBN pin written as 2 rectangles")


def test_continued_cdl_lines(tmp_path):
    text = write(tmp_path, good_spec(), CASES / "continued.cdl")
    names = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert names == ["A", "A_N", "X", "X_N", "VBN", "VDD", "VSS"]


def test_written_twice_is_identical(tmp_path):
    gds = draw(good_spec(), tmp_path / "cell.gds")
    lef = tmp_path / "cell.lef"
    command = [sys.executable, "-m", "quelm.lef", str(gds), str(GOOD_CDL), "-o", str(lef)]

    # Run the command twice and compare bytes
    outputs = []
    for run in (1, 2):
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(f"lef: run {run}: {result.stdout.strip()}")
        assert result.returncode == 0, result.stderr
        outputs.append(lef.read_bytes())
    assert outputs[0] == outputs[1]
    assert outputs[0].decode().splitlines()[0] == (
        f"# Written by python3 -m quelm.lef {gds} {GOOD_CDL} -o {lef}")


def test_openroad_reads_lef(tmp_path):
    openroad = shutil.which("openroad")
    assert openroad, "openroad not found"
    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    assert tech.is_file(), f"{tech} not found"
    write(tmp_path, good_spec())

    # Read tech, site and cell LEF
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {tech}\nread_lef {ROOT / 'lef' / 'quelm_site.lef'}\n"
                      f"read_lef {tmp_path / 'cell.lef'}\n"
                      "set master [[ord::get_db] findMaster CML_BUF_X1]\n"
                      "puts \"master [$master getName] [$master getWidth] [$master getHeight] "
                      "[llength [$master getMTerms]]\"\n")
    result = subprocess.run([openroad, "-no_init", "-exit", str(script)], cwd=tmp_path,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    print(log)
    assert result.returncode == 0, log
    assert "master CML_BUF_X1 2880 7560 7" in log
    assert "[WARNING" not in log and "[ERROR" not in log


# Layout faults

def drop_label(spec, name):
    spec["labels"] = [label for label in spec["labels"] if label[0] != name]


def move_label(spec, name, point):
    spec["labels"] = [(label, layer, point if label == name else where)
                      for label, layer, where in spec["labels"]]


def shorten_vss(spec, right):
    rail = kdb.Box(0, -220, WIDTH, 220)
    short = kdb.Box(0, -220, right, 220)
    spec["shapes"] = [(layer, short if item == rail else item) for layer, item in spec["shapes"]]


def lengthen_a_pin(spec):
    box = stripe(STRIPES["A"])
    spec["shapes"] = [(layer, item) for layer, item in spec["shapes"]
                      if not (layer == METAL2_PIN and item == box)]
    spec["shapes"].append((METAL2_PIN, kdb.Box(box.left, box.bottom, box.right, box.top + 10)))


def faults():
    """Return (id, change, message) of layout faults"""
    return [
        ("missing label", lambda spec: drop_label(spec, "A"), "port A of .* has no label"),
        ("label on no pin", lambda spec: move_label(spec, "A", kdb.Point(400, 3780)),
         "label A at \\(0.400, 3.780\\) sits on no Metal2 pin shape"),
        ("label just off its pin", lambda spec: move_label(spec, "A", kdb.Point(821, 3780)),
         "label A at \\(0.821, 3.780\\) sits on no Metal2 pin shape"),
        ("extra label", lambda spec: spec["labels"].append(("B", METAL2_TEXT, kdb.Point(720, 5000))),
         "label B on Metal2 names no port"),
        ("two labels on one pin", lambda spec: spec["labels"].append(
            ("A_N", METAL2_TEXT, kdb.Point(720, 5000))), "carries labels A and A_N"),
        ("pin off its metal", lengthen_a_pin, "pin A has Metal2 pin shapes outside the drawn Metal2"),
        ("rail 10 nm short", lambda spec: shorten_vss(spec, WIDTH - 10),
         "rail VSS has no Metal1 pin rectangle across the cell"),
        ("no prBoundary", lambda spec: spec.update(boundary=None), "has no prBoundary"),
        ("prBoundary off the origin", lambda spec: spec.update(boundary=kdb.Box(10, 0, WIDTH, HEIGHT)),
         "starts at \\(0.010, 0.000\\), not at the origin"),
        ("two top cells", lambda spec: spec.update(second_top=True), "expected one top cell, found 2"),
        ("other database unit", lambda spec: spec.update(dbu=0.0005), "database unit 0.0005"),
        ("cell not in schematic", lambda spec: spec.update(name="CML_OTHER"), "no subcircuit CML_OTHER"),
    ]


@pytest.mark.parametrize("change, message", [fault[1:] for fault in faults()],
                         ids=[fault[0] for fault in faults()])
def test_layout_fault_fails(tmp_path, change, message):
    spec = good_spec()
    change(spec)
    gds = draw(spec, tmp_path / "cell.gds")
    with pytest.raises(LefError, match=message):
        abstract(gds, GOOD_CDL)
    print(f"lef: refused with '{message}'")


def test_rail_at_the_edge_passes(tmp_path):
    spec = good_spec()
    shorten_vss(spec, WIDTH)
    text = write(tmp_path, spec)
    assert rects(pin_block(text, "VSS"), "Metal1") == ["0.000 -0.220 2.880 0.220"]


def test_label_on_pin_edge_passes(tmp_path):
    spec = good_spec()
    move_label(spec, "A", kdb.Point(820, 3780))
    text = write(tmp_path, spec)
    assert rects(pin_block(text, "A"), "Metal2") == [um_rect(stripe(STRIPES["A"]))]


# Missing and garbled inputs

def test_missing_gds_fails(tmp_path):
    with pytest.raises(LefError, match="layout not found"):
        abstract(tmp_path / "none.gds", GOOD_CDL)


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    with pytest.raises(LefError, match="layout cannot be read"):
        abstract(gds, GOOD_CDL)


@pytest.mark.parametrize("name, message", [
    ("missing.cdl", "schematic not found"),
    ("garbled_pininfo.cdl", "garbled PININFO entry 'X_N'"),
    ("no_ends.cdl", "CML_BUF_X1 has no .ENDS"),
    ("no_pininfo.cdl", "has no \\*.PININFO line"),
    ("port_without_direction.cdl", "port VBN of CML_BUF_X1 has no PININFO direction"),
    ("other_cell.cdl", "no subcircuit CML_BUF_X1"),
])
def test_bad_cdl_fails(tmp_path, name, message):
    gds = draw(good_spec(), tmp_path / "cell.gds")
    with pytest.raises(LefError, match=message):
        abstract(gds, CASES / name)
    print(f"lef: {name} refused")


def test_cli_fails_and_writes_nothing(tmp_path, capsys):
    spec = good_spec()
    drop_label(spec, "VBN")
    gds = draw(spec, tmp_path / "cell.gds")
    lef = tmp_path / "cell.lef"
    assert main([str(gds), str(GOOD_CDL), "-o", str(lef)]) == 1
    assert "port VBN" in capsys.readouterr().err
    assert not lef.exists()


def test_read_cdl_directions():
    subckts = read_cdl(GOOD_CDL)
    assert subckts["CML_BUF_X1"]["directions"] == {
        "A": "I", "A_N": "I", "X": "O", "X_N": "O", "VBN": "I", "VDD": "B", "VSS": "B"}
