"""Tests of the Quelm rule deck"""

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

from quelm import batch, layout

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "rules" / "quelm.drc"
RULE_FILE = ROOT / "rules" / "quelm_rules.yaml"
CASES = ROOT / "tests" / "cases" / "quelm_drc"

# Every rule the deck must report, in its order
RULES = [
    "Q.template.a", "Q.template.b", "Q.template.c", "Q.template.d",
    "Q.ring.a", "Q.ring.b", "Q.ring.c", "Q.ring.d",
    "Q.drain.a", "Q.drain.b",
    "Q.bias.a", "Q.bias.b", "Q.bias.c",
    "Q.pins.a", "Q.pins.b", "Q.pins.c",
]

# Drawn cases and the rules that must carry markers, none for a pass
VERDICTS = [
    ("ring_0p30", set()),
    ("ring_0p29", {"Q.ring.b"}),
    ("ring_gap_10nm", {"Q.ring.a"}),
    ("ring_missing", {"Q.ring.a"}),
    ("ring_without_metal1", {"Q.ring.c"}),
    ("ring_not_tied", {"Q.ring.d"}),
    ("gate_outside_ring", {"Q.ring.a"}),
    ("vbn_shared_track", {"Q.bias.b"}),
    ("vbn_on_rail", {"Q.bias.c"}),
    ("vbn_joined_rail", {"Q.bias.c"}),
    ("vbn_two_tracks", {"Q.bias.a"}),
    ("vbn_label_off_metal", {"Q.bias.a", "Q.pins.a"}),
    ("vbn_unlabelled", {"Q.pins.a"}),
    ("pair_two_apart", {"Q.pins.b"}),
    ("pin_off_track", {"Q.pins.a"}),
    ("metal2_under_pin", {"Q.pins.c"}),
    ("height_7p55", {"Q.template.a"}),
    ("height_7p57", {"Q.template.a"}),
    ("width_off_grid", {"Q.template.b"}),
    ("no_vss_label", {"Q.template.c", "Q.ring.d"}),
    ("shape_outside", {"Q.template.d"}),
    ("cells_abutted", {"Q.template.d"}),
    ("batch_apart", set()),
    ("batch_one_open", {"Q.ring.a"}),
    ("batch_unlabelled_then_loose", {"Q.template.c", "Q.ring.d"}),
    ("gate_in_nwell_ring", {"Q.ring.a"}),
    ("batch_dlat_open_hold", {"Q.drain.b"}),
    ("dlat_hold_2p00", set()),
    ("dlat_hold_1p99", {"Q.drain.a"}),
    ("dlat_outer_1p99", {"Q.drain.a"}),
    ("dlat_outer_1p99_swapped", {"Q.drain.a"}),
    ("dlat_not_cross_coupled", {"Q.drain.b"}),
    ("dlat_two_pairs", {"Q.drain.b"}),
    ("dlat_gate_one_side", {"Q.drain.b"}),
    ("dlatx_not_judged", set()),
    ("dlat_pair_across_rings", {"Q.drain.b"}),
    ("dlat_no_ring", {"Q.ring.a", "Q.drain.b"}),
    ("dff_2p00", {"Q.drain.b"}),
    ("dff_master_1p99", {"Q.drain.a", "Q.drain.b"}),
    ("dff_slave_1p99", {"Q.drain.a", "Q.drain.b"}),
    ("dff_one_pair", {"Q.drain.b"}),
    ("dff_two_cores", set()),
    ("dff_shared_ring_side", set()),
    ("dff_core_open", {"Q.drain.b"}),
    ("dff_three_cores", {"Q.drain.b"}),
]

# Hold pairs that the deck must find in a cell, by the cell's name
HOLD_PAIRS = {"CML_DLAT": 1, "CML_DFF": 2}

# Latch cases, the spacing of each hold pair in the log and the pairs marked
HOLD_SPACINGS = [
    ("dlat_hold_2p00", "CML_DLAT", {"pair on Q and Q_N": "2.00"}, set()),
    ("dlat_hold_1p99", "CML_DLAT", {"pair on Q and Q_N": "1.99"}, {"pair on Q and Q_N"}),
    ("dlat_outer_1p99", "CML_DLAT", {"pair on Q and Q_N": "1.99"}, {"pair on Q and Q_N"}),
    ("dlat_outer_1p99_swapped", "CML_DLAT_WIDE", {"pair on Q and Q_N": "1.99"}, {"pair on Q and Q_N"}),
    ("dlat_two_pairs", "CML_DLAT", {"pair on Q and Q_N": "2.00", "pair on two unlabelled nets": "2.50"}, set()),
    ("dff_2p00", "CML_DFF", {"pair on Q and Q_N": "2.00", "pair on two unlabelled nets": "2.00"}, set()),
    ("dff_master_1p99", "CML_DFF", {"pair on Q and Q_N": "2.50", "pair on two unlabelled nets": "1.99"},
     {"pair on two unlabelled nets"}),
    ("dff_slave_1p99", "CML_DFF", {"pair on Q and Q_N": "1.99", "pair on two unlabelled nets": "2.50"},
     {"pair on Q and Q_N"}),
]

# Latch cases that must fail Q.drain.b, with what the marker must say
HOLD_PAIR_COUNTS = [
    ("dlat_not_cross_coupled", "CML_DLAT: Q.drain.b: found 0 cross-coupled hold pair(s), expected 1 (ring 1 holds 0)"),
    ("dlat_two_pairs", "CML_DLAT: Q.drain.b: found 2 cross-coupled hold pair(s), expected 1 (ring 1 holds 2)"),
    ("dff_one_pair", "CML_DFF: Q.drain.b: found 1 cross-coupled hold pair(s), expected 2 (ring 1 holds 1)"),
    ("dlat_gate_one_side", "CML_DLAT: Q.drain.b: NMOS gate with 1 diffusion(s) beside it and 1 GatPoly"),
]

# Hold cases judged ring by ring, with every Q.drain.b marker each must print.
# The dff cases of the template draw both latches in one ring, the cores cases
# copy the drawn CML_DLAT, each core in its own ring.
RING_MARKERS = [
    ("dff_two_cores", "CML_DFF", []),
    ("dff_shared_ring_side", "CML_DFF", []),
    ("dff_core_open", "CML_DFF", ["found 1 cross-coupled hold pair(s), expected 2 (ring 1 holds 1, ring 2 holds 0)"]),
    ("dff_three_cores", "CML_DFF", [
        "found 3 cross-coupled hold pair(s), expected 2 (ring 1 holds 1, ring 2 holds 1, ring 3 holds 1)",
    ]),
    ("dff_2p00", "CML_DFF", ["ring 1 holds 2 cross-coupled hold pair(s), expected 1"]),
    ("dff_one_pair", "CML_DFF", ["found 1 cross-coupled hold pair(s), expected 2 (ring 1 holds 1)"]),
    ("dlat_two_pairs", "CML_DLAT", [
        "ring 1 holds 2 cross-coupled hold pair(s), expected 1",
        "found 2 cross-coupled hold pair(s), expected 1 (ring 1 holds 2)",
    ]),
    ("dlat_pair_across_rings", "CML_DLAT", [
        "pair on Q and Q_N has one device in ring 1 and the other in ring 2, expected both in one ring",
        "ring 1 holds 0 cross-coupled hold pair(s), expected 1",
        "ring 2 holds 0 cross-coupled hold pair(s), expected 1",
    ]),
    ("dlat_no_ring", "CML_DLAT", ["pair on Q and Q_N has one device in no ring and the other in no ring, expected both in one ring"]),
]

# Rings of the cores cases and the pairs each must log in it
RING_PAIRS = {
    "dff_two_cores": {"pair on Q and Q_N": "1", "pair on SLAVE_Q and SLAVE_Q_N": "2"},
    "dff_shared_ring_side": {"pair on Q and Q_N": "1", "pair on SLAVE_Q and SLAVE_Q_N": "2"},
    "dff_core_open": {"pair on Q and Q_N": "1"},
    "dff_three_cores": {"pair on Q and Q_N": "1", "pair on SLAVE_Q and SLAVE_Q_N": "2", "pair on EXTRA_Q and EXTRA_Q_N": "3"},
}

# Cases whose rule must mark each listed cell once, with what each marker says.
# Every cell of a batch after the first must be judged too.
CELL_MARKERS = [
    ("batch_unlabelled_then_loose", "Q.ring.d", [
        "QUELM_UNLABELLED: Q.ring.d: no Metal1 labelled VSS to tie the ring to",
        "QUELM_LOOSE: Q.ring.d: ring Metal1 not connected to VSS",
    ]),
    ("gate_in_nwell_ring", "Q.ring.a", ["QUELM_CASE: Q.ring.a: NMOS gate and no closed ptap ring in the cell"]),
    ("batch_dlat_open_hold", "Q.drain.b", [
        "CML_DLAT_OPEN: Q.drain.b: found 0 cross-coupled hold pair(s), expected 1 (ring 1 holds 0)",
    ]),
]

# Rule files that must stop the deck, with what it must say
BAD_RULE_FILES = [
    ("rules_garbled.yaml", "is not YAML"),
    ("rules_empty.yaml", "holds no mapping of values"),
    ("rules_missing_value.yaml", "is missing the value guard_ring_min_width"),
    ("rules_misspelt_value.yaml", "has unknown values: guard_ring_min_widht"),
    ("rules_text_length.yaml", 'gives guard_ring_min_width = "wide"'),
    ("rules_zero_length.yaml", "gives guard_ring_min_width = 0"),
    ("rules_off_grid.yaml", "hold_drain_min_spacing = 2.0005 um is off the 0.001 um grid"),
    ("rules_unknown_layer.yaml", 'gives bias_layer = "Metal9"'),
    ("rules_value_twice.yaml", "gives guard_ring_min_width more than once"),
]


def draw_case(case, gds, env=None):
    """Run a case script and return its run."""
    print(f"drawing {case}", flush=True)
    return subprocess.run([sys.executable, str(CASES / f"{case}.py"), str(gds)], capture_output=True, text=True, env=env)


def draw(case, folder):
    """Run a case script and return the GDS it drew."""
    gds = folder / f"{case}.gds"
    done = draw_case(case, gds)
    assert done.returncode == 0, done.stderr
    assert gds.is_file()
    return gds


def run_deck(gds, folder, rules=RULE_FILE):
    """Run the deck and return its exit code, its output and the report."""
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    report = Path(folder) / f"{Path(gds).stem}.lyrdb"
    command = [klayout, "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"rules={rules}", "-rd", f"report={report}"]
    print(f"running the deck on {Path(gds).name} with {Path(rules).name}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr, report


def marker_counts(output):
    """Markers of every rule from the deck's rule lines."""
    counts = {name: int(count) for name, count in re.findall(r"^Rule (Q\.\S+) : .* : (\d+) marker\(s\)$", output, re.M)}
    assert sorted(counts, key=RULES.index) == RULES, f"rules missing from the output: {set(RULES) - set(counts)}"
    return counts


def report_items(report):
    """Number of markers in a KLayout report database."""
    tree = ElementTree.parse(report)
    return len(tree.getroot().findall("./items/item"))


@pytest.mark.parametrize("case, failing", VERDICTS, ids=[case for case, _ in VERDICTS])
def test_case_verdict(case, failing, tmp_path):
    gds = draw(case, tmp_path)
    code, output, report = run_deck(gds, tmp_path)
    counts = marker_counts(output)
    flagged = {name for name, count in counts.items() if count}
    print(f"{case}: markers in {sorted(flagged) or 'no rule'}", flush=True)
    assert flagged == failing, output

    # Check the exit code, the verdict line and one marker line per failing rule
    if failing:
        assert code == 1, output
        assert "Quelm deck: FAIL" in output
        for name in failing:
            assert re.search(rf"^  \S+: {re.escape(name)}: ", output, re.M), output
    else:
        assert code == 0, output
        assert "Quelm deck: PASS" in output

    # Check that the report holds every printed marker
    assert report_items(report) == sum(counts.values())


def test_batch_judges_each_cell_on_its_own(tmp_path):
    gds = draw("batch_one_open", tmp_path)
    code, output, _ = run_deck(gds, tmp_path)
    assert code == 1
    assert "QUELM_OPEN: Q.ring.a" in output
    assert "QUELM_CLOSED: Q.ring.a" not in output


@pytest.mark.parametrize("case, rule, lines", CELL_MARKERS, ids=[case for case, *_ in CELL_MARKERS])
def test_each_cell_gets_its_own_marker(case, rule, lines, tmp_path):
    gds = draw(case, tmp_path)
    code, output, _ = run_deck(gds, tmp_path)
    counts = marker_counts(output)
    print(f"{case}: {counts[rule]} marker(s) in {rule}", flush=True)
    assert code == 1, output
    assert counts[rule] == len(lines), output
    for line in lines:
        assert re.search(rf"^  {re.escape(line)} at ", output, re.M), output


def test_batch_judges_each_latch_on_its_own(tmp_path):
    # Check that the drawn CML_DLAT left of the open copy keeps its pair and no marker
    gds = draw("batch_dlat_open_hold", tmp_path)
    code, output, _ = run_deck(gds, tmp_path)
    spacings = hold_spacings(output, "CML_DLAT")
    print(f"batch_dlat_open_hold: CML_DLAT hold drains {spacings}", flush=True)
    assert code == 1, output
    assert len(spacings) == 1, output
    assert "2 cell(s) (CML_DLAT, CML_DLAT_OPEN)" in output, output
    assert not re.search(r"^  CML_DLAT: ", output, re.M), output
    assert hold_spacings(output, "CML_DLAT_OPEN") == [], output


def test_rules_print_their_values(tmp_path):
    gds = draw("ring_0p30", tmp_path)
    code, output, _ = run_deck(gds, tmp_path)
    assert code == 0, output
    for line in ["Rule Q.template.a : Cell height : 7.56 um", "Rule Q.template.b : Cell width a multiple of the site width : 0.48 um",
                 "Rule Q.ring.b : Min. guard ring width : 0.3 um", "Rule Q.template.c : VSS and VDD rails along the bottom and top edges : Metal1",
                 "Rule Q.drain.a : Min. hold-stage drain spacing : 2.0 um",
                 "Rule Q.drain.b : Cross-coupled hold pairs found from connectivity : 1 per ring, 1 in CML_DLAT, 2 in CML_DFF"]:
        assert line in output


def ring_pairs(output, cell):
    """Each hold pair that the deck logged in one ring of a cell, as its nets and ring number."""
    return re.findall(rf"^quelm\.drc: {re.escape(cell)} hold (pair on .+?) at \S+ \S+ um in ring (\d+)$", output, re.M)


def hold_spacings(output, cell):
    """Each hold pair that the deck logged for a cell, as its nets and spacing."""
    found = re.findall(rf"^quelm\.drc: {re.escape(cell)} hold drains (\S+) um apart \(Q\.drain\.a, 2\.0 um\), (pair on .+?) at ",
                       output, re.M)
    return [(pair, spacing) for spacing, pair in found]


@pytest.mark.parametrize("case, cell, spacings, marked", HOLD_SPACINGS, ids=[case for case, *_ in HOLD_SPACINGS])
def test_hold_drains_log_and_mark_their_spacing(case, cell, spacings, marked, tmp_path):
    gds = draw(case, tmp_path)
    code, output, _ = run_deck(gds, tmp_path)
    logged = hold_spacings(output, cell)
    print(f"{case}: hold drains {logged}", flush=True)
    assert sorted(logged) == sorted(spacings.items()), output

    # Check that each marked pair, and only it, has a marker with its spacing
    markers = re.findall(rf"^  {re.escape(cell)}: Q\.drain\.a: hold drains (\S+) um apart, (pair on .+?) at ", output, re.M)
    assert {pair for _, pair in markers} == marked, output
    assert all(spacing == spacings[pair] for spacing, pair in markers), output
    if marked:
        assert code == 1, output


@pytest.mark.parametrize("case, message", HOLD_PAIR_COUNTS, ids=[case for case, _ in HOLD_PAIR_COUNTS])
def test_latch_without_its_hold_pairs_fails(case, message, tmp_path):
    gds = draw(case, tmp_path)
    code, output, _ = run_deck(gds, tmp_path)
    assert code == 1, output
    assert message in output, output
    assert "Quelm deck: PASS" not in output


@pytest.mark.parametrize("case, cell, lines", RING_MARKERS, ids=[case for case, *_ in RING_MARKERS])
def test_hold_pairs_are_judged_ring_by_ring(case, cell, lines, tmp_path):
    gds = draw(case, tmp_path)
    code, output, _ = run_deck(gds, tmp_path)
    counts = marker_counts(output)
    print(f"{case}: {counts['Q.drain.b']} marker(s) in Q.drain.b, pairs by ring {ring_pairs(output, cell)}", flush=True)

    # Check every marker line and their number
    assert counts["Q.drain.b"] == len(lines), output
    for line in lines:
        assert re.search(rf"^  {re.escape(cell)}: Q\.drain\.b: {re.escape(line)} at ", output, re.M), output
    if lines:
        assert code == 1, output
        assert "Quelm deck: PASS" not in output

    # Check that each pair of the cores cases is logged in its own core's ring
    if case in RING_PAIRS:
        logged = ring_pairs(output, cell)
        assert len(logged) == len(RING_PAIRS[case]) and dict(logged) == RING_PAIRS[case], output
        for ring in RING_PAIRS[case].values():
            assert re.search(rf"^quelm\.drc: {cell} ring {ring} at \S+ \S+ um holds 1 hold pair\(s\)$", output, re.M), output


# Latch GDS files that the cores cases must refuse, with what they must say
BAD_LATCHES = [
    ("missing", None, "run make gds first"),
    ("garbled", b"not a GDS file\n", "cannot read"),
]


@pytest.mark.parametrize("name, content, message", BAD_LATCHES, ids=[name for name, *_ in BAD_LATCHES])
def test_cores_case_without_drawn_latch_fails(name, content, message, tmp_path):
    latch = tmp_path / "CML_DLAT.gds"
    if content is not None:
        latch.write_bytes(content)
    gds = tmp_path / "dff_two_cores.gds"
    done = draw_case("dff_two_cores", gds, env={**os.environ, "QUELM_LATCH_GDS": str(latch)})
    print(f"{name} latch: exit {done.returncode}, {done.stderr.strip()}", flush=True)
    assert done.returncode != 0
    assert message in done.stderr
    assert not gds.exists()


def test_cores_case_of_another_cell_fails(tmp_path):
    gds = draw("ring_0p30", tmp_path)
    done = draw_case("dff_two_cores", tmp_path / "dff_two_cores.gds", env={**os.environ, "QUELM_LATCH_GDS": str(gds)})
    print(f"ring_0p30 as latch: exit {done.returncode}, {done.stderr.strip()}", flush=True)
    assert done.returncode != 0
    assert "expected CML_DLAT alone" in done.stderr


@pytest.mark.parametrize("case, cell", [("ring_0p30", "QUELM_CASE"), ("dlatx_not_judged", "CML_DLATX")])
def test_cell_without_hold_stage_is_not_judged(case, cell, tmp_path):
    gds = draw(case, tmp_path)
    code, output, _ = run_deck(gds, tmp_path)
    assert code == 0, output
    assert f"quelm.drc: {cell} has no hold stage, Q.drain does not apply" in output
    assert f"{cell} hold drains" not in output


@pytest.mark.parametrize("rules, message", BAD_RULE_FILES, ids=[rules for rules, _ in BAD_RULE_FILES])
def test_bad_rule_file_fails(rules, message, tmp_path):
    gds = draw("ring_0p30", tmp_path)
    code, output, _ = run_deck(gds, tmp_path, CASES / rules)
    assert code != 0
    assert message in output, output
    assert "Quelm deck: PASS" not in output


def test_missing_rule_file_fails(tmp_path):
    gds = draw("ring_0p30", tmp_path)
    code, output, _ = run_deck(gds, tmp_path, tmp_path / "quelm_rules.yaml")
    assert code != 0
    assert "cannot read the rule file" in output


def test_missing_layout_fails(tmp_path):
    code, output, _ = run_deck(tmp_path / "nothing.gds", tmp_path)
    assert code != 0
    assert "no layout" in output


def test_report_without_folder_fails(tmp_path):
    gds = draw("ring_0p30", tmp_path)
    code, output, _ = run_deck(gds, tmp_path / "nowhere")
    assert code != 0
    assert "no folder for the report" in output


def test_layout_without_boundary_fails(tmp_path):
    gds = draw("no_boundary", tmp_path)
    code, output, _ = run_deck(gds, tmp_path)
    assert code != 0
    assert "no cell boundary on 189/4" in output
    assert "Quelm deck: PASS" not in output


@pytest.fixture(scope="module")
def drawn_batch(tmp_path_factory):
    """Build the drawn cells from their macros and place them in a batch."""
    folder = tmp_path_factory.mktemp("drawn")
    cells = batch.drawn_cells()
    print(f"building {', '.join(cells)} in {folder}", flush=True)
    gds_files = [layout.build(cell, folder) for cell in cells]
    return cells, batch.batch(gds_files, folder / "quelm_batch.gds")


def test_drawn_cells_pass(drawn_batch, tmp_path):
    cells, gds = drawn_batch
    assert {"CML_BUF_X1", "CML_BIAS"} <= set(cells)
    code, output, report = run_deck(gds, tmp_path)
    print(output, flush=True)
    assert code == 0, output
    assert all(count == 0 for count in marker_counts(output).values())
    assert f"{len(cells)} cell(s) ({', '.join(sorted(cells))})" in output
    assert "Quelm deck: PASS" in output
    assert report_items(report) == 0


def test_drawn_cells_are_judged_for_hold_drains(drawn_batch, tmp_path):
    cells, gds = drawn_batch
    code, output, _ = run_deck(gds, tmp_path)
    assert code == 0, output

    # Check that each drawn latch logs the spacing of each of its hold pairs
    for cell in cells:
        expected = next((count for base, count in HOLD_PAIRS.items() if cell == base or cell.startswith(f"{base}_")), None)
        if expected is None:
            assert f"quelm.drc: {cell} has no hold stage, Q.drain does not apply" in output
            continue
        spacings = hold_spacings(output, cell)
        rings = ring_pairs(output, cell)
        print(f"{cell}: hold drains {spacings}, pairs by ring {rings}", flush=True)
        assert len(spacings) == expected, output
        assert all(float(spacing) >= 2.0 for _, spacing in spacings), output

        # Check that each pair lies in a ring of its own
        assert len(rings) == expected and len({ring for _, ring in rings}) == expected, output


def test_batch_places_cells_apart(drawn_batch):
    cells, gds = drawn_batch
    placed = db.Layout()
    placed.read(str(gds))
    top = placed.top_cell()
    assert top.name == batch.TOP

    # Check the boundaries, one per cell and more than a site apart
    boundary = placed.layer(*batch.BOUNDARY)
    boxes = sorted((db.Region(top.begin_shapes_rec(boundary)).each()), key=lambda polygon: polygon.bbox().left)
    assert len(boxes) == len(cells)
    gap = round(batch.GAP_SITES * batch.SITE / placed.dbu)
    for left, right in zip(boxes, boxes[1:]):
        assert right.bbox().left - left.bbox().right == gap
    assert all(box.bbox().bottom == 0 for box in boxes)


def test_batch_without_cell_gds_fails(tmp_path):
    with pytest.raises(batch.BatchError, match="no GDS"):
        batch.batch([tmp_path / "CML_BUF_X1.gds"], tmp_path / "quelm_batch.gds")


def test_batch_without_cells_fails(tmp_path):
    with pytest.raises(batch.BatchError, match="no cell GDS given"):
        batch.batch([], tmp_path / "quelm_batch.gds")
