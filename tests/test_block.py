# Tests of the block's pair report

import subprocess
import sys
from pathlib import Path

import pytest

from quelm.block import BlockError, measure, write_report

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
HAND = CASES / "hand_pairs.def"
SWAPPED = CASES / "swapped_pairs.def"
COMMAND = "python3 -m quelm.block report --def IN --output OUT"

# Lengths in um and vias by hand from hand_pairs.def
HAND_PAIRS = {
    "A": (("A", 7.3, 3),            # 3.5 + 3.2 on Metal2 and Metal3, then 0.6
          ("A_N", 7.7, 4),          # 3.9 + 3.2 (extension 70 not counted) + 0.6, RECT no length
          -0.4),
    "n1": (("n1", 16.0, 2),         # 5.25 + 5.5 + 5.25
           ("n1_n", 15.2, 3),       # 4.85 + 5.5 + 4.85
           0.8),
}
HAND_BIAS = (12.3, 3, 3)            # 1.0 + 10.0 + 0.7 + 0.6 um, 3 vias, bias b1 b2

# Lengths by hand from swapped_pairs.def, where the worst pair comes first and is negative
SWAPPED_PAIRS = {
    "A": (("A", 6.8, 1),            # 3.6 + 3.2
          ("A_N", 7.4, 1),          # 4.2 + 3.2
          -0.6),
    "n1": (("n1", 15.7, 2),         # 5.1 + 5.5 + 5.1
           ("n1_n", 15.5, 2),       # 5.0 + 5.5 + 5.0
           0.2),
}


def read_table(text):
    """Return {pair: ((net, length, vias), (partner, length, vias), difference)} of a report"""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("pair "))
    table = {}
    for line in lines[start + 1:]:
        if not line.strip():
            break
        pair, net, length, vias, partner, partner_length, partner_vias, difference = line.split()
        table[pair] = ((net, float(length), int(vias)),
                       (partner, float(partner_length), int(partner_vias)), float(difference))
    return table


def report(tmp_path, def_path):
    """Write the report of a DEF and return its text"""
    output = tmp_path / "pairs.txt"
    write_report(def_path, output, COMMAND)
    text = output.read_text()
    print(f"block: report of {Path(def_path).name}\n{text}")
    return text


def check_pairs(text, expected):
    table = read_table(text)
    assert list(table) == sorted(expected)
    for pair, ((net, length, vias), (partner, partner_length, partner_vias), difference) in expected.items():
        found = table[pair]
        assert found[0][0] == net and found[1][0] == partner
        assert found[0][1] == pytest.approx(length, abs=0.001)
        assert found[1][1] == pytest.approx(partner_length, abs=0.001)
        assert (found[0][2], found[1][2]) == (vias, partner_vias)
        assert found[2] == pytest.approx(difference, abs=0.001)


def edited(tmp_path, old, new, source=HAND):
    """Write a copy of a case with one edit, which must apply"""
    text = source.read_text()
    assert old in text, f"edit {old!r} does not apply"
    path = tmp_path / "edited.def"
    path.write_text(text.replace(old, new, 1))
    return path


def refused(path, message):
    with pytest.raises(BlockError, match=message) as caught:
        measure(path)
    print(f"block: refused, {caught.value}")


def test_hand_lengths(tmp_path):
    text = report(tmp_path, HAND)
    assert text.splitlines()[0] == f"# Written by {COMMAND}"
    check_pairs(text, HAND_PAIRS)

    # Check the worst pair and the bias net
    assert "worst difference 0.800 um in pair n1" in text
    length, vias, instances = HAND_BIAS
    assert f"VBN length {length:.3f} um, {vias} vias, reaches {instances} cell instances " \
           f"through 3 component pins (CML_BIAS 1, CML_BUF_X1 2)" in text


def test_worst_pair_in_both_orders(tmp_path):
    # Take the worst pair second and positive, then first and negative
    first = measure(HAND)
    second = measure(SWAPPED)
    print(f"block: worst {first['worst']['pair']} {first['worst']['difference']:.3f}, "
          f"then {second['worst']['pair']} {second['worst']['difference']:.3f}")
    assert first["worst"]["pair"] == "n1"
    assert first["worst"]["difference"] == pytest.approx(0.8, abs=0.001)
    assert second["worst"]["pair"] == "A"
    assert second["worst"]["difference"] == pytest.approx(-0.6, abs=0.001)

    # Read the same from the written report
    text = report(tmp_path, SWAPPED)
    check_pairs(text, SWAPPED_PAIRS)
    assert "worst difference -0.600 um in pair A" in text


@pytest.mark.parametrize("old, new", [
    ("( * 8250 ) Via2_YX ( 15500 * )", "( * 8250 ) MASK 2 Via2_YX N ( 15500 * )"),
    ("+ ROUTED Metal2 ( 10000 3000 )", "+ ROUTED Metal2 TAPERRULE wide STYLE 1 ( 10000 3000 )"),
    ("- n1 ( b1 X ) ( b2 A ) + USE SIGNAL",
     '- n1 ( b1 X ) ( b2 A + SYNTHESIZED ) + SOURCE TIMING + PROPERTY note "a ; b" + USE SIGNAL  # note'),
])
def test_other_def_forms_keep_length(tmp_path, old, new):
    # Keep 16.0 um and 2 vias of n1 through each form that adds no wire
    pair = next(pair for pair in measure(edited(tmp_path, old, new))["pairs"] if pair["pair"] == "n1")
    print(f"block: n1 {pair['lengths'][0]:.3f} um, {pair['vias'][0]} vias with {new!r}")
    assert pair["lengths"][0] == pytest.approx(16.0, abs=0.001)
    assert pair["vias"][0] == 2


def test_units_scale_lengths(tmp_path):
    # Halve every length by doubling the database units
    path = edited(tmp_path, "UNITS DISTANCE MICRONS 1000 ;", "UNITS DISTANCE MICRONS 2000 ;")
    result = measure(path)
    lengths = {pair["pair"]: pair["lengths"] for pair in result["pairs"]}
    print(f"block: lengths at 2000 units {lengths}")
    assert lengths["A"] == pytest.approx((3.65, 3.85), abs=0.001)      # 7.3 / 2, 7.7 / 2
    assert result["bias"]["length"] == pytest.approx(6.15, abs=0.001)  # 12.3 / 2


def test_missing_partner_fails(tmp_path):
    refused(edited(tmp_path, "    - n1 ( b1 X )", "    - m1 ( b1 X )"), "n1_n has no partner net n1")


def test_positive_net_without_partner_fails(tmp_path):
    # Rename the negative net so that n1 looks single-ended by its name
    path = edited(tmp_path, "    - n1_n ( b1 X_N )", "    - q1 ( b1 X_N )")
    refused(path, "pin of b1 X is on n1 and X_N on q1, which are not one pair")


def test_crossed_pins_fail(tmp_path):
    # Move A_N of b2 from n1_n onto the top-level net A_N
    path = edited(tmp_path, "( b1 A_N ) + USE", "( b1 A_N ) ( b2 A_N ) + USE")
    path = edited(tmp_path, "( b1 X_N ) ( b2 A_N )", "( b1 X_N )", source=path)
    refused(path, "pin of b2 A is on n1 and A_N on A_N, which are not one pair")


def test_pair_taken_crossed_is_one_pair(tmp_path):
    # Take b2's input pair crossed, A on n1_n and A_N on n1, which inverts it
    path = edited(tmp_path, "    - n1 ( b1 X ) ( b2 A )", "    - n1 ( b1 X ) ( b2 A_N )")
    path = edited(tmp_path, "    - n1_n ( b1 X_N ) ( b2 A_N )", "    - n1_n ( b1 X_N ) ( b2 A )", source=path)
    result = measure(path)
    print(f"block: crossed pair read, {len(result['pairs'])} pairs")
    assert ("n1", "n1_n") in [pair["nets"] for pair in result["pairs"]]


def test_unconnected_partner_pin_fails(tmp_path):
    # Leave A_N of b2 on no net, while b1 shows that the cell has that pin
    path = edited(tmp_path, "( b1 X_N ) ( b2 A_N )", "( b1 X_N )")
    refused(path, "pin of b2 A_N connects no net while A is on n1")


def test_pair_pin_on_unknown_component_fails(tmp_path):
    # Name an instance on n1 that COMPONENTS does not hold
    path = edited(tmp_path, "    - n1 ( b1 X ) ( b2 A )", "    - n1 ( b1 X ) ( b9 A )")
    refused(path, "net n1 connects b9, which is not in COMPONENTS")


def test_missing_bias_net_fails(tmp_path):
    refused(edited(tmp_path, "    - VBN ( bias VBN )", "    - VBIAS ( bias VBN )"), "no net VBN")


def test_cut_off_def_fails(tmp_path):
    text = HAND.read_text()

    # Cut inside an entry, between entries and before END DESIGN
    for end, message in ((text.index("( * 7850 )"), "ends inside the statement"),
                         (text.index("    - n1_n"), "ends where an entry or END NETS"),
                         (text.index("END DESIGN"), "no END DESIGN")):
        path = tmp_path / "cut.def"
        path.write_text(text[:end])
        refused(path, message)


@pytest.mark.parametrize("old, new, message", [
    ("( 4200 * )", "( 4200 5.5k )", "coordinate '5.5k', not a number"),
    ("( 4600 * 70 )", "( 4600 * 7o )", "extension '7o', not a number"),
    ("Via2_YX ( 4200 * )", "Via2_YX ( 4200 )", "point of 1 values"),
    ("+ ROUTED Metal2 ( 1000 2000 )", "+ ROUTED ( 1000 2000 )", "where a routing layer should be"),
    ("+ ROUTED Metal2 ( 1000 2000 )", "+ ROUTED Metal2 ( * 2000 )", "'\\*' in the first point"),
    ("+ ROUTED Metal2 ( 1000 2000 )", "+ ROUTED Metal2 1000 2000", "where the first point on Metal2"),
    ("( 15500 * ) Via2_YX", "( 15500 * ) 17", "'17' where a point or via"),
    ("( 10000 3000 ) ( * 8250 )", "( 10000 3000 ) ( 10100 8250 )", "neither orthogonal nor diagonal"),
    ("- A ( PIN A ) ( b1 A ) + USE SIGNAL", "- A ( PIN A ) ( b1 A ) + BOGUS SIGNAL", r"option \+ BOGUS"),
    ("NETS 6 ;", "NETS 7 ;", "announces 7 entries and holds 6"),
    ("DESIGN hand_pairs ;", "", "no DESIGN"),
    ("UNITS DISTANCE MICRONS 1000 ;", "", "no UNITS"),
    ("UNITS DISTANCE MICRONS 1000 ;", "UNITS DISTANCE MICRONS 1e3 ;", "not an integer"),
    ("DIEAREA", "DIEAREAS", "no DEF statement that the report reads"),
])
def test_garbled_def_fails(tmp_path, old, new, message):
    refused(edited(tmp_path, old, new), message)


def test_unrouted_nets_fail(tmp_path):
    # Drop the routing of a pair net, then of the bias net
    refused(edited(tmp_path, """( b1 A_N ) + USE SIGNAL
      + ROUTED Metal2 ( 1400 2000 ) Via1_XX
      NEW Metal2 ( 1400 2000 ) ( * 5900 ) Via2_YX
      NEW Metal3 ( 1400 5900 ) ( 4600 * 70 )
      NEW Metal3 ( 4600 5900 ) RECT ( -100 -70 100 70 )
      NEW Metal3 ( 4600 5900 ) Via2_YX ( * 6500 ) Via1_XX ;""", "( b1 A_N ) + USE SIGNAL ;"),
            "pair net A_N has no routing")
    refused(edited(tmp_path, """( b2 VBN ) + USE SIGNAL
      + ROUTED Metal2 ( 2000 500 ) ( * 1500 ) Via2_YX ( 12000 * )
      NEW Metal3 ( 7000 1500 ) Via2_YX ( * 800 )
      NEW Metal3 ( 12000 1500 ) Via2_YX ( * 900 ) ;""", "( b2 VBN ) + USE SIGNAL ;"),
            "bias net VBN has no routing")

    # Keep only vias, which give no length to report
    refused(edited(tmp_path, "+ ROUTED Metal2 ( 10400 3000 ) ( * 7850 ) Via2_YX ( 15900 * ) Via2_YX\n"
                             "      NEW Metal2 ( 15900 7850 ) ( * 3000 ) Via1_XX ;",
                   "+ ROUTED Metal2 ( 10400 3000 ) Via1_XX ;"),
            "n1_n has routing but no wire segment")


def test_missing_file_fails(tmp_path):
    refused(tmp_path / "absent.def", "DEF file not found")


def test_command_line(tmp_path):
    output = tmp_path / "block" / "pairs.txt"

    # Write the report of the hand case
    command = [sys.executable, "-m", "quelm.block", "report", "--def", str(HAND), "--output", str(output)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    assert "block: worst difference 0.800 um in pair n1" in run.stdout
    first = output.read_text().splitlines()[0]
    assert first == f"# Written by python3 -m quelm.block report --def {HAND} --output {output}"

    # Fail on a missing file and leave no stale report
    command[command.index(str(HAND))] = str(tmp_path / "absent.def")
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(run.stdout, run.stderr)
    assert run.returncode == 1
    assert "block: error:" in run.stderr and "DEF file not found" in run.stderr
    assert not output.exists()
