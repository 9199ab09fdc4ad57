# Tests of the wiring figures of extracted cells

import subprocess
import sys

import pytest

from quelm import extracted
from quelm.extracted import ROOT, ExtractedError

CASES = ROOT / "tests" / "cases" / "extracted"

# Hand-written latch, in fF. Q and Q_N are each split in two by a wiring resistor.
#   Q    VSS 1.0 (Q) + 0.5 (Q__Qn1), track 0.4, D 0.3 (Q__Qn1), VDD 0.1 = 2.3
#   Q_N  VSS 0.9, track 1.1 (Q_N__Q_Nn1), D_N 0.2, ground node 0 0.05 = 2.25
#   Q to Q_N 0.6 (Q, Q_N) + 0.2 (Q__Qn1, Q_N__Q_Nn1) = 0.8
# Q to Q__Qn1 0.07 lies inside Q and is left out. D to D_N and track to VSS touch
# neither output, and CML_OTHER's Q is another cell.
LATCH = CASES / "latch.spice"

# Cases judged under --check, with the exit status and the rows they must print.
# The parts of at_limits.spice add up to 3 fF and 1 fF in decimal and land just
# above in binary (3.0000000000000004 and 1.0000000000000002).
CHECKED = {
    "q_over.spice": (3, ["Q to nets other than Q_N 3.001 <= 3 fF over", "Q_N to nets other than Q 2.000 <= 3 fF pass",
                         "Q to Q_N 0.500 <= 1 fF pass"]),
    "q_n_over.spice": (3, ["Q to nets other than Q_N 2.000 <= 3 fF pass", "Q_N to nets other than Q 3.001 <= 3 fF over",
                           "Q to Q_N 0.500 <= 1 fF pass"]),
    "between_over.spice": (3, ["Q to nets other than Q_N 2.000 <= 3 fF pass", "Q_N to nets other than Q 2.000 <= 3 fF pass",
                               "Q to Q_N 1.001 <= 1 fF over"]),
    "under.spice": (0, ["Q to nets other than Q_N 2.999 <= 3 fF pass", "Q_N to nets other than Q 2.999 <= 3 fF pass",
                        "Q to Q_N 0.999 <= 1 fF pass"]),
    "at_limits.spice": (0, ["Q to nets other than Q_N 3.000 <= 3 fF pass", "Q_N to nets other than Q 3.000 <= 3 fF pass",
                            "Q to Q_N 1.000 <= 1 fF pass"]),
}

# Cases that must fail, with the words the message must hold
FAILING = {
    "garbled_line.spice": ["garbled_line.spice:4", "garbled capacitor line 'Cw1 Q_N VSS'", "3 words"],
    "garbled_value.spice": ["garbled_value.spice:4", "garbled capacitor line", "'1.2x-15' is not a SPICE number"],
    "negative_value.spice": ["negative_value.spice:4", "the value is negative"],
    "no_ends.spice": [".subckt CML_DLAT has no .ends"],
    "no_capacitor.spice": ["no extracted capacitor touches Q_N"],
}


def rows(stdout):
    # Printed lines with their spacing made single
    return [" ".join(line.split()) for line in stdout.splitlines()]


def run(*args):
    print("running extracted", *args)
    return subprocess.run([sys.executable, "-m", "quelm.extracted", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


# Figures

def test_latch_sums_each_output_over_its_pieces():
    result = extracted.wiring("CML_DLAT", netlist=LATCH)
    print(f"Q {result['nets']['Q']['other_ff']} fF, Q_N {result['nets']['Q_N']['other_ff']} fF, "
          f"between {result['between']['ff']} fF")
    assert result["nets"]["Q"]["other_ff"] == pytest.approx(2.3)
    assert result["nets"]["Q_N"]["other_ff"] == pytest.approx(2.25)
    assert result["between"]["ff"] == pytest.approx(0.8)
    assert result["nets"]["Q"]["nodes"] == ["Q", "Q__Qn1"]
    assert result["nets"]["Q_N"]["nodes"] == ["Q_N", "Q_N__Q_Nn1"]
    assert result["capacitors"] == 14
    assert result["inside"] == 1
    assert result["passes"]


def test_latch_names_the_largest_contributor_in_both_orders():
    # VSS leads on Q and track leads on Q_N
    result = extracted.wiring("CML_DLAT", netlist=LATCH)
    on_q = result["nets"]["Q"]["contributors"]
    on_q_n = result["nets"]["Q_N"]["contributors"]
    print("on Q", on_q)
    print("on Q_N", on_q_n)
    assert [net for net, _ in on_q] == ["VSS", "track", "D", "VDD"]
    assert on_q[0][1] == pytest.approx(1.5)
    assert [net for net, _ in on_q_n] == ["track", "VSS", "D_N", "0"]
    assert on_q_n[0][1] == pytest.approx(1.1)


def test_nets_in_the_other_order_give_the_same_figures():
    result = extracted.wiring("CML_DLAT", "Q_N", "Q", netlist=LATCH)
    assert result["between"]["nets"] == ("Q_N", "Q")
    assert result["nets"]["Q"]["other_ff"] == pytest.approx(2.3)
    assert result["nets"]["Q_N"]["other_ff"] == pytest.approx(2.25)
    assert result["between"]["ff"] == pytest.approx(0.8)


def test_only_the_named_subcircuit_counts():
    # CML_OTHER holds 5 fF on Q and 5 fF between, both over
    result = extracted.wiring("CML_OTHER", netlist=LATCH)
    print(f"CML_OTHER Q {result['nets']['Q']['other_ff']} fF, between {result['between']['ff']} fF")
    assert result["nets"]["Q"]["other_ff"] == pytest.approx(5.0)
    assert result["between"]["ff"] == pytest.approx(5.0)
    assert not result["nets"]["Q"]["passes"] and not result["between"]["passes"]
    assert not result["passes"]


def test_any_two_nets():
    # D to D_N 0.5 fF, D to Q 0.3 fF (a piece of Q), D_N to Q_N 0.2 fF
    result = extracted.wiring("CML_DLAT", "D", "D_N", netlist=LATCH)
    assert result["between"]["ff"] == pytest.approx(0.5)
    assert result["nets"]["D"]["contributors"] == [("Q", pytest.approx(0.3))]
    assert result["nets"]["D_N"]["contributors"] == [("Q_N", pytest.approx(0.2))]


# Values

@pytest.mark.parametrize("text, farads", [("2e-16", 2e-16), ("0.2f", 2e-16), ("0.2fF", 2e-16), ("0.2F", 2e-16),
                                          ("2E-16", 2e-16), (".5p", 5e-13), ("1meg", 1e6), ("1m", 1e-3),
                                          ("3a", 3e-18)])
def test_spice_values_read(text, farads):
    assert extracted.spice_value(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["", "f", "1.2x-15", "1e-15 ", "1e-15ff2", "nan", "inf", "1e999"])
def test_garbled_spice_values_fail(text):
    with pytest.raises(ValueError):
        extracted.spice_value(text)


# Command

def test_command_prints_the_latch():
    result = run("wiring", "CML_DLAT", "--netlist", LATCH)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "Q to nets other than Q_N 2.300 <= 3 fF pass" in rows(result.stdout)
    assert "Q_N to nets other than Q 2.250 <= 3 fF pass" in rows(result.stdout)
    assert "Q to Q_N 0.800 <= 1 fF pass" in rows(result.stdout)
    assert "largest on Q (fF): VSS 1.500, track 0.400, D 0.300, VDD 0.100" in result.stdout
    assert "largest on Q_N (fF): track 1.100, VSS 0.900, D_N 0.200, 0 0.050" in result.stdout
    assert "Q is split into 2 nodes by wiring resistors, summed over Q, Q__Qn1" in result.stdout
    assert "1 capacitor is left out, with both ends on Q or both on Q_N" in result.stdout
    assert "wiring: all targets met" in result.stdout


@pytest.mark.parametrize("name", sorted(CHECKED))
def test_check_fails_just_over_and_passes_at_or_under(name):
    status, expected = CHECKED[name]
    result = run("wiring", "CML_DLAT", "--netlist", CASES / name, "--check")
    print(result.stdout, result.stderr)
    assert result.returncode == status, result.stderr
    for row in expected:
        assert row in rows(result.stdout)
    assert ("--check fails" in result.stderr) == (status != 0)


def test_over_without_check_prints_over_and_exits_zero():
    result = run("wiring", "CML_DLAT", "--netlist", CASES / "q_over.spice")
    print(result.stdout)
    assert result.returncode == 0
    assert "Q to nets other than Q_N 3.001 <= 3 fF over" in rows(result.stdout)
    assert "wiring: a figure is over its target" in result.stdout


# Inputs that must fail

@pytest.mark.parametrize("name", sorted(FAILING))
def test_broken_netlist_fails(name):
    result = run("wiring", "CML_DLAT", "--netlist", CASES / name)
    print(result.stderr)
    assert result.returncode == 1
    assert result.stdout == ""
    for words in FAILING[name]:
        assert words in result.stderr


def test_missing_file_fails(tmp_path):
    result = run("wiring", "CML_DLAT", "--netlist", tmp_path / "CML_DLAT.spice")
    print(result.stderr)
    assert result.returncode == 1
    assert "no netlist" in result.stderr and "signoff extract signoff/quelm.toml CML_DLAT" in result.stderr


def test_missing_subcircuit_fails():
    result = run("wiring", "CML_DFF", "--netlist", LATCH)
    print(result.stderr)
    assert result.returncode == 1
    assert "has no .subckt CML_DFF (subcircuits: CML_DLAT, CML_OTHER)" in result.stderr


def test_missing_net_fails():
    result = run("wiring", "CML_DLAT", "Q", "QB", "--netlist", LATCH)
    print(result.stderr)
    assert result.returncode == 1
    assert "net QB is not in .subckt CML_DLAT" in result.stderr


def test_piece_of_a_net_fails():
    with pytest.raises(ExtractedError, match="Q__Qn1 is a piece of net Q"):
        extracted.wiring("CML_DLAT", "Q__Qn1", "Q_N", netlist=LATCH)


def test_one_net_twice_fails():
    with pytest.raises(ExtractedError, match="both Q"):
        extracted.wiring("CML_DLAT", "Q", "q", netlist=LATCH)


def test_one_net_alone_fails():
    result = run("wiring", "CML_DLAT", "Q", "--netlist", LATCH)
    print(result.stderr)
    assert result.returncode == 2
    assert "give two nets or none, not 1" in result.stderr
