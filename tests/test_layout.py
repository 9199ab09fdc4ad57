"""Tests of the layout batch driver"""

import json

import klayout.db as db
import pytest

from quelm import layout
from quelm.design_points import ROOT

HEIGHT_DBU = 7560
SITE_DBU = 480


def read_top(gds):
    drawn = db.Layout()
    drawn.read(str(gds))
    tops = list(drawn.top_cells())
    assert len(tops) == 1
    return drawn, tops[0]


@pytest.mark.parametrize("cell", ["CML_BUF_X1", "CML_BIAS"])
def test_build_writes_the_cell_on_the_site_grid(cell, tmp_path):
    print(f"building {cell} in {tmp_path}")
    gds = layout.build(cell, tmp_path)
    drawn, top = read_top(gds)
    assert top.name == cell

    # Check the boundary against the site grid
    boundary = db.Region(top.begin_shapes_rec(drawn.layer(189, 4)))
    box = boundary.bbox()
    assert (box.left, box.bottom, box.height()) == (0, 0, HEIGHT_DBU)
    assert box.width() % SITE_DBU == 0

    # Check that the sizes file is the design point's
    sizes = json.loads((tmp_path / "sizes" / f"{cell}.json").read_text())
    assert sizes["cell"] == cell


def test_build_flattens_the_pcells(tmp_path):
    gds = layout.build("CML_BUF_X1", tmp_path)
    drawn, top = read_top(gds)
    assert drawn.cells() == 1


def test_missing_macro_fails(tmp_path):
    with pytest.raises(layout.LayoutError, match="CML_BUF_X4: no macro cells/CML_BUF_X4/CML_BUF_X4.rb"):
        layout.build("CML_BUF_X4", tmp_path)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(layout.LayoutError, match="no kit KLayout folder"):
        layout.build("CML_BIAS", tmp_path)


def test_unset_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(layout.LayoutError, match="PDK_ROOT is not set"):
        layout.build("CML_BIAS", tmp_path)


def test_macro_error_fails(tmp_path, monkeypatch):
    # Give the macro a diode it has no floorplan for, an even finger count
    real = layout.sizes

    def four_fingers(cell):
        sizes = real(cell)
        sizes["diode"]["ng"] = 4
        return sizes

    monkeypatch.setattr(layout, "sizes", four_fingers)
    with pytest.raises(layout.LayoutError, match="CML_BIAS: klayout failed"):
        layout.build("CML_BIAS", tmp_path)
    assert not (tmp_path / "gds" / "CML_BIAS.gds").exists()


def test_command_line_reports_an_error(tmp_path, capsys):
    assert layout.main(["CML_BUF_X4", "--out", str(tmp_path)]) == 1
    assert "layout: ERROR: CML_BUF_X4: no macro" in capsys.readouterr().err
