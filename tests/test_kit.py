# Tests of the kit's buffers beside CML_BUF_X1

import os
from pathlib import Path

import numpy as np
import pytest

from quelm import bench
from quelm import kit
from quelm import measure
from quelm.kit import KitError
from quelm.liberty_reader import LibertyReadError

ROOT = Path(__file__).resolve().parent.parent
HEADER = ROOT / "tests" / "cases" / "bench" / "header_tt.spice"

# Design-point load of CML_BUF_X1
LOAD_F = 10e-15


@pytest.fixture(scope="module")
def typical():
    path = kit.library_path("tt")
    print(f"\nreading {path}")
    return kit.read_library(path)


@pytest.fixture(scope="module")
def slow():
    path = kit.library_path("ss")
    print(f"\nreading {path}")
    return kit.read_library(path)


# Kit libraries

def test_kit_libraries_are_the_quelm_corners(typical, slow):
    # Check the name and VDD of each corner's library
    for library, name, vdd in ((typical, "sg13g2_stdcell_typ_1p20V_25C", 1.2), (slow, "sg13g2_stdcell_slow_1p08V_125C", 1.08)):
        print(f"kit: {library.name} at {library.voltage_of_library():g} V")
        assert library.name == name
        assert library.voltage_of_library() == pytest.approx(vdd)

    # Check the units, which differ from the Quelm Liberty in leakage
    assert typical.time == 1e-9
    assert typical.capacitance == 1e-12
    assert typical.leakage == 1e-12
    assert typical.energy == pytest.approx(1e-12)


def test_wrong_kit_name_fails():
    with pytest.raises(KitError, match="nokit"):
        kit.library_path("tt", kit="nokit")
    print("kit: the kit nokit is refused")


def test_kit_outside_pdk_root_fails(tmp_path):
    # Point PDK_ROOT at a folder with no kit in it
    with pytest.raises(KitError, match="not there"):
        kit.library_path("tt", pdk_root=str(tmp_path))
    with pytest.raises(KitError, match="corner"):
        kit.library_path("ff")
    print("kit: a PDK_ROOT without the kit and an unknown corner are refused")


def test_kit_interpolation_by_hand(typical):
    # cell_rise of sg13g2_buf_1 at 0.05 ns and 0.01 pF, between index_1 0.0186
    # and 0.0966 ns (share 0.0314 / 0.078 = 0.402564) and index_2 0.001 and
    # 0.0234 pF (share 0.009 / 0.0224 = 0.401786). The corners 0.0497009,
    # 0.0829743 (next slew), 0.115315 (next load) and 0.149228 weigh 0.357395,
    # 0.240820, 0.240041 and 0.161745, which gives 0.089562 ns.
    arc = typical.arc("sg13g2_buf_1", "X", "A")
    value = typical.table(arc, "cell_rise", typical.time).at(slew=0.05e-9, load=LOAD_F)
    print(f"kit: sg13g2_buf_1 cell_rise at 50 ps and 10 fF is {value * 1e12:.4f} ps, by hand 89.562 ps")
    assert value == pytest.approx(89.562e-12, abs=0.005e-12)

    # Check a table corner exactly
    corner = typical.table(arc, "cell_fall", typical.time).at(slew=0.0186e-9, load=0.001e-12)
    assert corner == pytest.approx(0.0526983e-9, rel=1e-12)


def test_kit_point_outside_the_table_fails(typical):
    table = typical.table(typical.arc("sg13g2_buf_1", "X", "A"), "cell_rise", typical.time)

    # Step just past each edge of the table
    for slew, load in ((0.0186e-9 * (1 - 1e-6), LOAD_F), (2.5074e-9 * (1 + 1e-6), LOAD_F),
                       (0.05e-9, 0.001e-12 * (1 - 1e-6)), (0.05e-9, 0.3e-12 * (1 + 1e-6))):
        with pytest.raises(LibertyReadError, match="outside the table"):
            table.at(slew=slew, load=load)
        print(f"kit: slew {slew * 1e12:.6g} ps and load {load * 1e15:.6g} fF refused")


def test_kit_buffer_figures(typical, slow):
    for name, area in (("sg13g2_buf_1", 7.2576), ("sg13g2_buf_4", 14.5152)):
        for library in (typical, slow):
            figures = kit.buffer_figures(library, name, LOAD_F)
            print(f"kit: {name} at {library.name}: area {figures['area_um2']} um2, "
                  f"slew {figures['slew_s'] * 1e12:.2f} ps, rise {figures['delay_rise_s'] * 1e12:.2f} ps, "
                  f"fall {figures['delay_fall_s'] * 1e12:.2f} ps, internal {figures['energy_rise_j'] * 1e15:.3f} and "
                  f"{figures['energy_fall_j'] * 1e15:.3f} fJ, leakage {figures['leakage_w'] * 1e12:.2f} pW, "
                  f"{figures['energy_cycle_j'] * 1e15:.3f} fJ a cycle")
            assert figures["area_um2"] == area

            # Check that the slew is the buffer's own transition into the load
            arc = library.arc(name, "X", "A")
            transitions = [library.table(arc, kind, library.time).at(slew=figures["slew_s"], load=LOAD_F)
                           for kind in ("rise_transition", "fall_transition")]
            assert max(transitions) == pytest.approx(figures["slew_s"], abs=1e-15)

            # Check the cycle energy, both edges and C VDD squared
            load_j = LOAD_F * figures["vdd_v"] ** 2
            assert figures["energy_cycle_j"] == pytest.approx(figures["energy_rise_j"] + figures["energy_fall_j"] + load_j)


# Power against toggle rate

def test_crossover_in_both_orders():
    cheap = {"leakage_w": 1e-9, "energy_cycle_j": 20e-15}
    dear = {"leakage_w": 1e-9, "energy_cycle_j": 40e-15}

    # A static power above the leakage crosses where the two are equal
    hertz = kit.crossover(100e-6, cheap)
    print(f"kit: 100 uW crosses 1 nW + f 20 fJ at {hertz / 1e9:.4f} GHz")
    assert hertz == pytest.approx((100e-6 - 1e-9) / 20e-15)
    assert kit.cmos_power(cheap, hertz * (1 - 1e-6)) < 100e-6 < kit.cmos_power(cheap, hertz * (1 + 1e-6))

    # A static power below the leakage is the lower one at every rate
    assert kit.crossover(0.5e-9, cheap) is None

    # Pick the greatest crossover, whichever buffer comes first
    first = {"buf_1": kit.crossover(100e-6, cheap), "buf_4": kit.crossover(100e-6, dear)}
    second = {"buf_1": kit.crossover(100e-6, dear), "buf_4": kit.crossover(100e-6, cheap)}
    assert kit.greatest_crossover(first) == ("buf_1", first["buf_1"])
    assert kit.greatest_crossover(second) == ("buf_4", second["buf_4"])
    assert kit.greatest_crossover(dict(reversed(first.items()))) == ("buf_1", first["buf_1"])
    print("kit: the greatest crossover is found in both orders")

    # A buffer that never crosses leaves the other one
    assert kit.greatest_crossover({"buf_1": None, "buf_4": 2e9}) == ("buf_4", 2e9)
    assert kit.greatest_crossover({"buf_1": None, "buf_4": None}) == (None, None)
    with pytest.raises(KitError):
        kit.greatest_crossover({})
    with pytest.raises(KitError):
        kit.crossover(0.0, cheap)
    with pytest.raises(KitError):
        kit.cmos_power(cheap, -1.0)


# ngspice against the kit's Liberty

def power_deck(header, netlist, slew_s, period_s, cycles, step_s):
    """sg13g2_buf_1 driven by a full-swing ramp into 10 fF"""
    # Stretch the 20 to 80% slew to the whole ramp
    ramp = slew_s / 0.6
    return f"""* sg13g2_buf_1 supply power and delay
.include "{header}"
.include "{netlist}"
vdd vdd 0 1.2
vss vss 0 0
vin a 0 pulse(0 1.2 {period_s / 5:.6e} {ramp:.6e} {ramp:.6e} {period_s / 2 - ramp:.6e} {period_s:.6e})
xbuffer x a vdd vss sg13g2_buf_1
cload x 0 {LOAD_F:.6e}
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
tran {step_s:.6e} {period_s / 5 + cycles * period_s:.6e} 0 {step_s:.6e}
wrdata power.txt v(a) v(x) i(vdd)
.endc
.end
"""


@pytest.mark.ngspice
def test_kit_power_at_1ghz_matches_ngspice(typical, tmp_path):
    figures = kit.buffer_figures(typical, "sg13g2_buf_1", LOAD_F)
    period, cycles, settle = 1e-9, 7, 1

    # Write the tt header and run the kit's own transistor netlist
    header = tmp_path / "header.spice"
    header.write_text(HEADER.read_text(encoding="utf-8").replace("${PDK_ROOT}", os.environ["PDK_ROOT"]), encoding="utf-8")
    netlist = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    deck = power_deck(header, netlist, figures["slew_s"], period, cycles, 0.5e-12)
    print(f"\nrunning sg13g2_buf_1 at 1 GHz, {figures['slew_s'] * 1e12:.2f} ps slew, 10 fF, in {tmp_path}")
    bench.run_ngspice(tmp_path, "buf_1", deck, ["power.txt"])
    table = measure.read_table(tmp_path / "power.txt")
    time = measure.column(table, "time")

    # Average the supply current over whole cycles after the first
    start = period / 5 + settle * period
    stop = period / 5 + cycles * period
    inside = (time >= start - 1e-15) & (time <= stop + 1e-15)
    current = -measure.column(table, "i(vdd)")[inside]
    assert time[inside][0] == pytest.approx(start, abs=1e-14) and time[inside][-1] == pytest.approx(stop, abs=1e-14)
    simulated = 1.2 * float(np.trapezoid(current, time[inside])) / (stop - start)
    liberty = kit.cmos_power(figures, 1 / period)
    print(f"sg13g2_buf_1 at 1 GHz: Liberty {liberty * 1e6:.3f} uW "
          f"({figures['energy_rise_j'] * 1e15:.3f} + {figures['energy_fall_j'] * 1e15:.3f} fJ internal, "
          f"{LOAD_F * 1.44 * 1e15:.3f} fJ load), ngspice {simulated * 1e6:.3f} uW")
    assert simulated == pytest.approx(liberty, rel=0.10)

    # Compare the delays at 50% of VDD, each edge on its own
    rise, fall = measure.delays(time, measure.column(table, "v(a)") - 0.6, measure.column(table, "v(x)") - 0.6)
    print(f"sg13g2_buf_1 delay: Liberty rise {figures['delay_rise_s'] * 1e12:.2f} ps and fall {figures['delay_fall_s'] * 1e12:.2f} ps, "
          f"ngspice rise {rise * 1e12:.2f} ps and fall {fall * 1e12:.2f} ps")
    assert rise == pytest.approx(figures["delay_rise_s"], rel=0.15)
    assert fall == pytest.approx(figures["delay_fall_s"], rel=0.15)
