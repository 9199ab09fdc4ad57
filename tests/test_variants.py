# Study variants of CML_DLAT

import subprocess
import sys
from pathlib import Path

import pytest

from quelm import design_points, layout, variants
from quelm.variants import VariantError

ROOT = Path(__file__).resolve().parent.parent
BIAS = ROOT / "build" / "extracted" / "CML_BIAS.spice"

# Headroom of the released sizing at ss from the dlat bench on the schematic,
# signoff sim signoff/quelm.toml dlat --corner ss --schematic, over every DC
# state including the hold with D turned over (69.543 mV)
BENCH_HEADROOM_SS_MV = 69.5


# Names and grid

def test_names_round_trip():
    for tail, swing in variants.VARIANTS:
        name = variants.name(tail, swing)
        print(f"variants: {name}")
        assert variants.parse_name(name) == (tail, swing)


@pytest.mark.parametrize("text", ["CML_DLAT_I30_V300", "CML_DLAT_I030_V3000", "CML_DFF_I030_V300", "CML_DLAT_I030"])
def test_garbled_name_fails(text):
    with pytest.raises(VariantError, match="is no variant name"):
        variants.parse_name(text)


@pytest.mark.parametrize("tail, swing", [(20, 300), (600, 400), (100, 350), (100, 550)])
def test_point_outside_the_grid_fails_naming_it(tail, swing):
    with pytest.raises(VariantError, match=f"tail {tail} uA, swing {swing} mV is outside the study grid"):
        variants.point_sizes(tail, swing)


def test_grid_corners_are_the_variants():
    assert sorted(variants.VARIANTS) == sorted((tail, swing) for tail in (30, 500) for swing in (300, 500))


# Schematic

def test_template_filled_at_the_released_point_is_the_schematic():
    text = variants.fill(design_points.sizes("CML_DLAT"))
    assert text == (ROOT / "cells" / "CML_DLAT" / "CML_DLAT.cdl").read_text(encoding="utf-8")


def test_variant_schematic_carries_its_point():
    size = variants.point_sizes(500, 300)
    text = variants.fill(size)
    assert text.splitlines()[0] == "* CML_DLAT_I500_V300 schematic"
    assert ".SUBCKT CML_DLAT_I500_V300 D D_N GATE GATE_N Q Q_N VBN VDD VSS" in text
    assert f"MT TAIL VBN VSS VSS sg13_lv_nmos m=1 w={size['tail']['w']:g}u l=260n ng={size['tail']['ng']}" in text
    assert "Design point: tail 500 uA, swing 300 mV" in text


def test_missing_template_fails(tmp_path):
    with pytest.raises(VariantError, match="cannot read the template"):
        variants.fill(design_points.sizes("CML_DLAT"), tmp_path / "absent.cdl.in")


def test_template_with_an_unknown_field_fails(tmp_path):
    template = tmp_path / "bad.cdl.in"
    template.write_text("* @{name} schematic\nMT TAIL VBN VSS VSS sg13_lv_nmos w=@{tail_width}u\n", encoding="utf-8")
    with pytest.raises(VariantError, match="does not take the sizes"):
        variants.fill(design_points.sizes("CML_DLAT"), template)


def test_simulation_netlist_calls_the_kit_subcircuit():
    text = variants.simulation_netlist("MT TAIL VBN VSS VSS sg13_lv_nmos m=1 w=4u l=260n ng=2\nXR1 VDD Q VSS rppd w=0.5u\n")
    assert text.splitlines() == ["XMT TAIL VBN VSS VSS sg13_lv_nmos w=4u l=260n ng=2", "XR1 VDD Q VSS rppd w=0.5u"]


# Headroom

@pytest.fixture(scope="module")
def released_headroom(tmp_path_factory):
    if not BIAS.is_file():
        pytest.fail(f"{BIAS} is missing, run make extract")
    size = variants.point_sizes(100, 400)
    return variants.headroom(size["name"], size, tmp_path_factory.mktemp("headroom"))


def test_headroom_agrees_with_the_dlat_bench(released_headroom):
    # Second simulation: the dlat bench's ss figure on the same schematic
    margin, drain, knee = released_headroom
    print(f"variants: released point headroom {margin:.1f} mV (drain {drain:.1f}, knee {knee:.1f})")
    assert margin == pytest.approx(BENCH_HEADROOM_SS_MV, abs=2.0)
    assert margin == pytest.approx(drain - knee)


def test_narrow_clock_pair_stops_the_build(tmp_path, monkeypatch):
    # A clock pair a quarter as wide drops the tail drain under the knee's 50 mV
    def narrow(tail_ua, swing_mv, table=None):
        size = original(tail_ua, swing_mv, table)
        size["clock"]["w"] = round(size["clock"]["w"] / 4, 3)
        return size
    original = variants.point_sizes
    monkeypatch.setattr(variants, "point_sizes", narrow)
    with pytest.raises(VariantError, match=r"CML_DLAT_I030_V500 \(tail 30 uA, swing 500 mV\) leaves .* mV of headroom at ss"):
        variants.build(30, 500, tmp_path)
    assert not (tmp_path / "CML_DLAT_I030_V500" / "CML_DLAT_I030_V500.gds").exists()


@pytest.mark.parametrize("hold_w, loses", [(0.6, True), (2.5, False)])
def test_hold_pair_that_loses_the_bit_with_d_turned_over_fails(tmp_path, hold_w, loses):
    # A hold pair of 0.6 um keeps the bit with D equal at ss and loses it once
    # D is turned over, which only the turned state shows
    size = variants.point_sizes(100, 400)
    size["hold"] = {"w": hold_w, "l": 0.13, "ng": 2}
    print(f"variants: hold pair {hold_w} um at ss")
    if loses:
        with pytest.raises(VariantError, match=r"does not take and hold D .* shut with D turned over"):
            variants.headroom(size["name"], size, tmp_path)
    else:
        margin, _, _ = variants.headroom(size["name"], size, tmp_path)
        assert margin > 0


@pytest.mark.parametrize("tail_ua", variants.GRID_TAIL_UA)
@pytest.mark.parametrize("swing_mv", variants.GRID_SWING_MV)
def test_every_grid_point_draws(tmp_path, tail_ua, swing_mv):
    # Draw the latch core at each point of the study grid, loads under the top edge
    size = variants.point_sizes(tail_ua, swing_mv)
    gds = layout.build("CML_DLAT", tmp_path, size)
    load = size["load"]
    print(f"variants: {size['name']} drawn, load w {load['w']} l {load['l']} b {load['b']}, "
          f"{design_points.rppd_height(load['w'], load['l'], load['b']):.3f} um tall")
    assert gds.is_file()


def test_missing_bias_netlist_fails(tmp_path):
    size = variants.point_sizes(100, 400)
    with pytest.raises(VariantError, match="run make extract"):
        variants.headroom(size["name"], size, tmp_path, bias_netlist=tmp_path / "CML_BIAS.spice")


def test_command_refuses_a_point_off_the_grid():
    done = subprocess.run([sys.executable, "-m", "quelm.variants", "CML_DLAT_I040_V300", "--out", "/nonexistent"],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 1
    assert "tail 40 uA, swing 300 mV is outside the study grid" in done.stderr
