"""LU.b and wide-metal spacing rules."""

import json
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from wangaincell import pdk
from wangaincell.checks import rules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rules"
TOP = "rule_cases"


def write_cases():
    """The rule cases as a GDS in a temporary folder, written once for the session."""
    folder = Path(tempfile.mkdtemp(prefix="rule_cases_"))
    path = folder / "cases.gds"
    print(f"writing the rule cases to {path}", flush=True)
    run = subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(path)],
                         capture_output=True, text=True, timeout=120)
    if run.returncode != 0:
        raise RuntimeError(f"make_cases.py failed: {run.stderr}")
    return path


GDS = write_cases()

# Figure of the rule under test, in um (farthest N+ point for LU.b, least space for
# the others), None where the rule finds nothing to measure, and whether the case passes
EXPECTED = {
    "lub_inside": (20.0, True),
    "lub_past": (20.005, False),
    "lub_touching": (20.3, False),
    "lub_beyond": (20.305, False),
    "lub_corner_inside": (20.0, True),  # hypot(12, 16)
    "lub_corner_past": (20.00300, False),  # hypot(12.005, 16)
    "lub_off_axis": (21.39265, False),  # hypot(19.7, 8.34)
    "lub_ring_inside": (20.0, True),
    "lub_ring_past": (20.005, False),
    "lub_ring_centre": (20.1, False),
    "lub_order_high_top": (20.6, False),
    "lub_order_high_bottom": (20.6, False),
    "lub_nwell": (None, True),
    "lub_nsd_block": (None, True),
    "lub_pwell_block": (None, True),
    "lub_tie_in_nwell": (None, False),
    "m1e_inside": (0.22, True),
    "m1e_past": (0.215, False),
    "m1e_narrow": (None, True),
    "m1e_short": (None, True),
    "m1f_inside": (0.6, True),
    "m1f_past": (0.595, False),
    "m1f_narrow": (None, True),
    "m1f_short": (None, True),
    "m2f_inside": (0.6, True),
    "m2f_past": (0.595, False),
    "m2f_narrow": (None, True),
    "m2f_short": (None, True),
    "tm2br_inside": (5.0, True),
    "tm2br_past": (4.995, False),
    "tm2br_narrow": (None, True),
    "tm2br_short": (None, True),
    "tm2br_ind": (None, True),
    "m2e_order_worse_left": (0.23, False),
    "m2e_order_worse_right": (0.23, False),
    "lub_beyond_placed": (20.305, False),
    "m5e_past_placed": (0.235, False),
    "m1e_wide_inside": (0.22, True),
    "m1e_wide_past": (0.215, False),
    "m5e_wide_inside": (0.24, True),
    "m5e_wide_past": (0.235, False),
    "m1e_order_worse_wide": (0.21, False),
    "m1e_order_worse_narrow": (0.21, False),
    "m1e_wide_step": (0.215, False),
    "m1e_wide_bump": (0.215, False),
    "m1e_wide_notch": (0.215, False),
    "m1f_shielded": (0.18, False),
    "m1f_wide_stub": (0.52, False),
}
for n in range(2, 6):
    EXPECTED.update({f"m{n}e_inside": (0.24, True), f"m{n}e_past": (0.235, False),
                     f"m{n}e_narrow": (None, True), f"m{n}e_short": (None, True)})

# Rules that a case breaks besides its own. A narrow line that shields two wide Metal1 lines
# under the M1.f space is too near one of them for M1.e.
ALSO_FLAGGED = {"m1f_shielded": {"M1.e"}}

WIDE_PAIR_MISS = "the kit deck checks metal against wide lines, where the edge of a wide line " \
    "shields every pair whose other line is wide too"

# Cases that the kit deck passes and rules.py fails, with the reason
DECK_MISSES = {
    "lub_past": "the kit deck flags only N+ areas with no point within 20 um of a tie",
    "lub_touching": "the kit deck flags only N+ areas with no point within 20 um of a tie",
    "lub_corner_past": "the kit deck flags only N+ areas with no point within 20 um of a tie",
    "lub_off_axis": "the kit deck grows ties in octagons, which reach 21.6 um at 22.5 degrees",
    "lub_ring_past": "the kit deck flags only N+ areas with no point within 20 um of a tie",
    "lub_ring_centre": "the kit deck flags only N+ areas with no point within 20 um of a tie",
    "m1e_wide_past": WIDE_PAIR_MISS,
    "m5e_wide_past": WIDE_PAIR_MISS,
    "m1e_wide_bump": WIDE_PAIR_MISS,
    "m1e_wide_notch": WIDE_PAIR_MISS,
    "m1f_wide_stub": WIDE_PAIR_MISS,
}

DECK = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout" \
    / "tech" / "drc"


def rule_of(case):
    """Kit rule that a case is drawn for, from its name."""
    prefix = case.split("_")[0]
    if prefix == "lub":
        return "LU.b"
    if prefix == "tm2br":
        return "TM2.bR"
    return f"M{prefix[1]}.{prefix[2]}"


def cli(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, "-m", "wangaincell.checks.rules", *map(str, args)],
                         cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    print(run.stdout, run.stderr)
    return run


def flagged(results):
    return {result.rule for result in results if not result.passed}


def test_every_case_in_the_gds_is_expected():
    layout = db.Layout()
    layout.read(str(GDS))
    drawn = {instance.cell.name for instance in layout.cell(TOP).each_inst()}
    assert drawn == set(EXPECTED)


def test_rule_values_match_the_kit_deck():
    """The deck takes each value from its tech JSON first and its default JSON over it."""
    values = {}
    for name in ("../../python/sg13g2_pycell_lib/sg13g2_tech_mod.json",
                 "rule_decks/sg13g2_tech_default.json"):
        values.update(json.loads((DECK / name).read_text())["drc_rules"])
    assert values["LU_b"] == rules.LU_B_UM
    kit = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}
    for rule in rules.SPACING_RULES:
        key = kit.get(rule.name, f"Mn_{rule.name[-1]}")
        print(rule.name, key, values[key], values[f"{key}_w"], values[f"{key}_cr"])
        assert (values[key], values[f"{key}_w"], values[f"{key}_cr"]) == \
            (rule.space_um, rule.wider_um, rule.run_um)


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_case(case):
    figure, passed = EXPECTED[case]
    name, results = rules.check(GDS, case)
    assert name == case
    assert [result.rule for result in results] == list(rules.RULE_NAMES)
    result = {result.rule: result for result in results}[rule_of(case)]
    print(f"{case}: {result.rule} {result.text}")
    assert result.passed == passed
    if figure is None:
        assert result.figure_um is None
    else:
        assert result.figure_um == pytest.approx(figure, abs=1e-5)
    assert flagged(results) <= {rule_of(case)} | ALSO_FLAGGED.get(case, set())


@pytest.mark.parametrize("case, where", [
    ("lub_order_high_top", (20.6, 4.85)),
    ("lub_order_high_bottom", (20.6, -4.85)),
])
def test_latchup_picks_the_farther_area_in_both_orders(case, where):
    _, results = rules.check(GDS, case)
    result = results[0]
    print(f"{case}: {result.text}")
    assert result.figure_um == pytest.approx(20.6, abs=1e-6)

    # Any point of the far edge of the worse area is as far as the figure
    assert result.where_um[0] == pytest.approx(where[0], abs=1e-6)
    assert abs(result.where_um[1] - where[1]) <= 0.15 + 1e-6


@pytest.mark.parametrize("case, where", [
    ("m2e_order_worse_left", (0.51, 0.502)),
    ("m2e_order_worse_right", (10.51, 0.502)),
])
def test_spacing_picks_the_nearer_pair_in_both_orders(case, where):
    _, results = rules.check(GDS, case)
    result = {result.rule: result for result in results}["M2.e"]
    print(f"{case}: {result.text}")
    assert result.figure_um == pytest.approx(0.23, abs=1e-6)
    assert result.where_um == pytest.approx(where, abs=1e-6)
    assert result.violations == 2


@pytest.mark.parametrize("case, where", [
    ("m1e_order_worse_wide", (0.41, 0.502)),
    ("m1e_order_worse_narrow", (10.41, 0.502)),
])
def test_spacing_picks_the_nearer_pair_of_wide_or_narrow_lines(case, where):
    _, results = rules.check(GDS, case)
    result = {result.rule: result for result in results}["M1.e"]
    print(f"{case}: {result.text}", flush=True)
    assert result.figure_um == pytest.approx(0.21, abs=1e-6)
    assert result.where_um == pytest.approx(where, abs=1e-6)
    assert result.violations == 2


@pytest.mark.parametrize("case, rule, count", [
    ("m1e_wide_past", "M1.e", 1),
    ("m5e_wide_past", "M5.e", 1),
    ("m1e_wide_step", "M1.e", 1),
    ("m1e_wide_bump", "M1.e", 1),
    ("m1e_wide_notch", "M1.e", 1),
    ("m1f_wide_stub", "M1.f", 1),
    ("m1f_shielded", "M1.f", 2),
])
def test_pair_of_wide_lines_counts_once(case, rule, count):
    _, results = rules.check(GDS, case)
    result = {result.rule: result for result in results}[rule]
    print(f"{case}: {result.rule} {result.text}", flush=True)
    assert result.violations == count


@pytest.mark.parametrize("case, flat", [
    ("lub_beyond_placed", "lub_beyond"),
    ("m5e_past_placed", "m5e_past"),
])
def test_shapes_in_a_placed_child_measure_as_flat(case, flat):
    _, results = rules.check(GDS, case)
    _, flat_results = rules.check(GDS, flat)
    for result, flat_result in zip(results, flat_results):
        print(f"{case}: {result.rule} {result.text}")
        assert (result.rule, result.passed, result.text, result.figure_um, result.where_um) == \
            (flat_result.rule, flat_result.passed, flat_result.text, flat_result.figure_um,
             flat_result.where_um)


def test_cli_exit_code_and_printout():
    run = cli(GDS, "m1e_inside")
    assert run.returncode == 0
    assert "M1.e    pass  least space 0.220 um at (0.415, 0.502), limit 0.22 um\n" in run.stdout
    assert f"rules: all {len(rules.RULE_NAMES)} rules met" in run.stdout

    run = cli(GDS, "tm2br_past")
    assert run.returncode == 1
    assert "TM2.bR  FAIL  least space 4.995 um at (7.502, 25.002), limit 5 um, 1 pair under it\n" \
        in run.stdout
    assert "rules violated: TM2.bR" in run.stdout

    run = cli(GDS, "lub_beyond")
    assert run.returncode == 1
    assert "LU.b    FAIL  farthest N+ point 20.305 um from a substrate tie at (20.305, 0.150), " \
        "limit 20 um\n" in run.stdout


def write(path, cells):
    """GDS with top cells named in cells, each a box on the given layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name, layer in cells:
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*layer)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    return path


def test_missing_file_fails(tmp_path):
    run = cli(tmp_path / "absent.gds")
    assert run.returncode == 2
    assert "no GDS file at" in run.stderr


def test_text_file_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("this is not a GDS file\n")
    run = cli(path)
    assert run.returncode == 2
    assert "is not a GDS file" in run.stderr


def test_truncated_gds_fails(tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes(GDS.read_bytes()[:3000])
    run = cli(path, "m1e_past")
    assert run.returncode == 2
    assert "cannot be read as GDS" in run.stderr


def test_unknown_cell_fails():
    run = cli(GDS, "no_such_cell")
    assert run.returncode == 2
    assert "has no cell no_such_cell" in run.stderr


def test_empty_library_fails(tmp_path):
    run = cli(write(tmp_path / "empty.gds", []))
    assert run.returncode == 2
    assert "has no top cell" in run.stderr


def test_two_top_cells_without_a_name_fail(tmp_path):
    path = write(tmp_path / "two.gds", [("first", pdk.LAYERS["Metal1"]),
                                        ("second", pdk.LAYERS["Metal1"])])
    run = cli(path)
    assert run.returncode == 2
    assert "has 2 top cells (first, second), name one" in run.stderr
    assert cli(path, "second").returncode == 0


def test_cell_without_rule_layers_fails(tmp_path):
    run = cli(write(tmp_path / "other.gds", [("other", (63, 0))]))
    assert run.returncode == 2
    assert "draws nothing on Activ, Metal1" in run.stderr


def test_layer_missing_from_pdk_fails(monkeypatch, capsys):
    layers = dict(pdk.LAYERS)
    del layers["TopMetal2"]
    monkeypatch.setattr(pdk, "LAYERS", layers)
    assert rules.main([str(GDS), "tm2br_past"]) == 2
    assert "layer TopMetal2 is missing from pdk.LAYERS" in capsys.readouterr().err


def test_crash_fails_apart_from_a_violation(monkeypatch, capsys):
    def crash(shapes):
        raise ZeroDivisionError("made to crash")

    monkeypatch.setattr(rules, "latchup", crash)
    assert rules.main([str(GDS), "lub_beyond"]) == 2
    assert "the measurement crashed" in capsys.readouterr().err


@pytest.fixture(scope="session")
def deck_flags(tmp_path_factory):
    """Rules of interest that the kit deck flags in each case cell, from one run on the top cell."""
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    if not (DECK / "ihp-sg13g2.drc").is_file():
        pytest.fail(f"no kit DRC deck at {DECK}")
    folder = tmp_path_factory.mktemp("deck")
    report = folder / "cases.lyrdb"

    # Run the tables of LU.b and the metal spacing rules alone, as run_drc.py --table does
    switches = {"input": GDS, "topcell": TOP, "report": report, "log": folder / "cases.log",
                "tables": "latchup metal1 metaln topmetal2", "run_mode": "deep",
                "no_feol": "true", "no_beol": "true", "no_offgrid": "true", "no_angle": "true",
                "no_pin": "true", "no_forbidden": "true", "precheck_drc": "false",
                "no_recommended": "false"}
    command = ["klayout", "-b", "-r", str(DECK / "ihp-sg13g2.drc")]
    for key, value in switches.items():
        command += ["-rd", f"{key}={value}"]
    print(f"running the kit deck on {GDS.name}", flush=True)
    start = time.monotonic()
    run = subprocess.run(command, capture_output=True, text=True, timeout=600)
    print(f"kit deck took {time.monotonic() - start:.1f} s")
    if run.returncode != 0 or not report.is_file():
        pytest.fail(f"the kit deck did not run:\n{run.stdout[-3000:]}\n{run.stderr[-3000:]}")

    database = rdb.ReportDatabase("")
    database.load(str(report))
    categories = {category.name() for category in database.each_category()}
    missing = set(rules.RULE_NAMES) - categories
    if missing:
        pytest.fail(f"the kit deck report has no {', '.join(sorted(missing))}")

    # Map each marker to its case, by cell, or by place where the deck reports in the top cell
    layout = db.Layout()
    layout.read(str(GDS))
    boxes = {instance.cell.name: instance.dbbox().enlarged(25.0, 25.0)
             for instance in layout.cell(TOP).each_inst()}
    owners = {case: case for case in boxes}
    for case in boxes:
        for index in layout.cell(case).called_cells():
            owners[layout.cell(index).name] = case
    cells = {cell.rdb_id(): cell.name() for cell in database.each_cell()}
    flags = {case: set() for case in boxes}
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        if rule not in rules.RULE_NAMES:
            continue
        cell = cells[item.cell_id()]
        if cell == TOP:
            for value in item.each_value():
                box = value.box() if value.is_box() else (
                    value.polygon().bbox() if value.is_polygon() else value.edge_pair().bbox())
                cases = [case for case, area in boxes.items() if area.contains(box.center())]
                assert len(cases) == 1, f"{rule} marker at {box} is in no single case"
                flags[cases[0]].add(rule)
        else:
            assert cell in owners, f"{rule} marker in cell {cell}, which is in no case"
            flags[owners[cell]].add(rule)
    return flags


@pytest.mark.parametrize("case", [
    pytest.param(case, marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                            reason=DECK_MISSES[case]))
    if case in DECK_MISSES else case for case in sorted(EXPECTED)])
def test_kit_deck_flags_the_same_cases(case, deck_flags):
    _, results = rules.check(GDS, case)
    ours = flagged(results)
    print(f"{case}: rules.py flags {sorted(ours)}, the kit deck {sorted(deck_flags[case])}")
    assert deck_flags[case] == ours

