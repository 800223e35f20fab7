"""Review copies of the gaincell6 schematic."""

import difflib
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from wangaincell import netlist, review

from spicetext import logical_lines, spice_number

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "review"
SCHEMATIC = ROOT / "cells" / "gaincell6.spice"
RUNS = ("R1", "R4", "R10", "S1", "T2", "T4")
BENCHES = {"R1": "ac", "R4": "ac", "R10": "ac", "S1": "ac", "T2": "step", "T4": "ac"}


def run_review(*arguments, env=None):
    result = subprocess.run([sys.executable, "-m", "wangaincell.review", *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True, timeout=900, env=env)
    print(result.stdout, result.stderr)
    return result


def cells(text):
    """Every .subckt of a netlist, {name: (ports, {ELEMENT: tokens})}."""
    logical = logical_lines(text)
    found, current = {}, None
    for tokens in logical:
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            assert tokens[1] not in found, f"{tokens[1]} is defined twice"
            current = tokens[1]
            found[current] = (tokens[2:], {})
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            assert tokens[0].upper() not in found[current][1], f"{tokens[0]} twice in {current}"
            found[current][1][tokens[0].upper()] = tokens
    return found


def line_changes(before, after):
    """Lines of before that the copy lost, and lines that it gained."""
    lost, gained = [], []
    matcher = difflib.SequenceMatcher(None, before, after, autojunk=False)
    for tag, i1, i2, j1, j2 in matcher.get_opcodes():
        if tag != "equal":
            lost += before[i1:i2]
            gained += after[j1:j2]
    return lost, gained


def parameter(tokens, key):
    found = [token.split("=", 1)[1] for token in tokens if token.lower().startswith(key + "=")]
    assert len(found) == 1, tokens
    return spice_number(found[0])


@pytest.fixture(scope="module")
def copies(tmp_path_factory):
    out = tmp_path_factory.mktemp("review")
    for run in RUNS:
        print(f"writing the {run} copy of cells/gaincell6.spice", flush=True)
        result = run_review(run, "--no-run", "--out", out)
        assert result.returncode == 0, result.stderr
    return out


def read_copy(copies, run):
    text = (copies / run / "gaincell6.spice").read_text()
    return text, cells(text), text.splitlines()[1:]


SOURCE = SCHEMATIC.read_text()
SOURCE_CELLS = cells(SOURCE)
SOURCE_LINES = SOURCE.splitlines()


# What every copy holds

@pytest.mark.parametrize("run", RUNS)
def test_copy_begins_with_its_own_header(copies, run):
    text, _, _ = read_copy(copies, run)
    lines = text.splitlines()
    assert lines[0] == f"* written by python -m wangaincell.review {run} from cells/gaincell6.spice; do not edit"
    assert lines[1] == SOURCE_LINES[0]


@pytest.mark.parametrize("run", RUNS)
def test_configurations_name_the_copy_and_the_product(copies, run):
    product_benches = tomllib.loads((ROOT / "signoff" / "gaincell6.toml").read_text())["bench"]
    bench = [entry for entry in product_benches if entry["name"] == BENCHES[run]]
    for name, schematic in (("review.toml", copies / run / "gaincell6.spice"),
                            ("product.toml", Path("cells/gaincell6.spice"))):
        configuration = tomllib.loads((copies / run / name).read_text())
        print(f"{run} {name}: {configuration}")
        assert configuration["include"] == "signoff/gaincell6.limits.toml"
        assert configuration["cell"] == [{"name": "gaincell6", "layout": "", "schematic": schematic.as_posix()}]
        assert configuration["bench"] == bench
        assert set(configuration) == {"include", "name", "cell", "bench"}


@pytest.mark.parametrize("run", RUNS)
def test_copy_parses_as_a_netlist(copies, run, tmp_path):
    text, found, _ = read_copy(copies, run)
    path = tmp_path / "copy.spice"
    path.write_text(text)
    for name, (ports, _) in found.items():
        assert list(netlist.read_subckt(path, name).ports) == ports
    print(f"{run}: {len(found)} subcircuits read back: {', '.join(found)}")


# Each edit read back

def test_r1_halves_the_three_bypass_switches(copies):
    _, found, lines = read_copy(copies, "R1")
    for name in ("XBY2", "XBY3", "XBY4"):
        before = SOURCE_CELLS["gc6_half"][1][name]
        after = found["gc6_half"][1][name]
        print(f"{name}: w {parameter(before, 'w'):g} to {parameter(after, 'w'):g}")
        assert parameter(after, "w") == pytest.approx(parameter(before, "w") / 2, rel=1e-9)
        assert [token for token in after if not token.startswith("w=")] == \
               [token for token in before if not token.startswith("w=")]

    # Only those three lines differ
    lost, gained = line_changes(SOURCE_LINES, lines)
    assert [line.split()[0] for line in lost] == [line.split()[0] for line in gained] == ["XBY2", "XBY3", "XBY4"]


def test_r4_removes_every_bank_unit_and_nothing_else(copies):
    _, found, lines = read_copy(copies, "R4")
    # The 14 units of mimbank_d3 and the small unit CT3 of code 3, each with its switch
    bank = [name for name in SOURCE_CELLS["gc6_half"][1] if re.fullmatch(r"X(CC|SC|CT|ST)\d+", name)]
    assert len(bank) == 30
    assert not [name for name in found["gc6_half"][1] if name.startswith(("XCC", "XSC", "XCT", "XST"))]
    kept = {name: tokens for name, tokens in SOURCE_CELLS["gc6_half"][1].items() if name not in bank}
    assert found["gc6_half"][1] == kept

    lost, gained = line_changes(SOURCE_LINES, lines)
    print(f"R4 removed {len(lost)} lines, added {len(gained)}")
    assert sorted(line.split()[0].upper() for line in lost) == sorted(bank)
    assert gained == []


def test_r10_doubles_the_length_of_the_sources_and_their_bias_units(copies):
    _, found, lines = read_copy(copies, "R10")
    lengthened = {"gc6_half": ("XMIB1", "XMIT"), "gc6_bias": ("XMPD", "XMPB1", "XMPB2", "XMPB3")}
    for cell, names in lengthened.items():
        for name in names:
            before = SOURCE_CELLS[cell][1][name]
            after = found[cell][1][name]
            print(f"{cell} {name}: l {parameter(before, 'l'):g} to {parameter(after, 'l'):g}")
            assert parameter(after, "l") == pytest.approx(2 * parameter(before, "l"), rel=1e-9)
            assert [token for token in after if not token.startswith("l=")] == \
                   [token for token in before if not token.startswith("l=")]

    lost, gained = line_changes(SOURCE_LINES, lines)
    names = sorted(name for group in lengthened.values() for name in group)
    assert sorted(line.split()[0] for line in lost) == sorted(line.split()[0] for line in gained) == names


def test_s1_shorts_m1c_and_leaves_m1ac(copies):
    _, found, lines = read_copy(copies, "S1")
    half = found["gc6_half"][1]
    assert half["XM1C"] == SOURCE_CELLS["gc6_half"][1]["XM1C"]
    assert half["XM1AC"] == SOURCE_CELLS["gc6_half"][1]["XM1AC"]

    # One new element, a 0 V source from the drain of XM1C to its source
    added = [name for name in half if name not in SOURCE_CELLS["gc6_half"][1]]
    assert len(added) == 1
    short = half[added[0]]
    drain, source = SOURCE_CELLS["gc6_half"][1]["XM1C"][1], SOURCE_CELLS["gc6_half"][1]["XM1C"][3]
    print(f"{' '.join(short)} across XM1C, drain {drain}, source {source}")
    assert short[0].upper().startswith("V")
    assert sorted(short[1:3]) == sorted([drain, source])
    assert spice_number(short[3]) == 0 and len(short) == 4

    lost, gained = line_changes(SOURCE_LINES, lines)
    assert lost == [] and len(gained) == 1 and gained[0].split()[0] == added[0]


def test_t2_removes_the_centre_capacitor(copies):
    _, found, lines = read_copy(copies, "T2")
    centre = [name for name in SOURCE_CELLS["gaincell6"][1] if name.startswith("XCEN")]
    assert centre == ["XCEN1", "XCEN2", "XCEN3", "XCEN4"]
    kept = {name: tokens for name, tokens in SOURCE_CELLS["gaincell6"][1].items() if name not in centre}
    assert found["gaincell6"][1] == kept

    lost, gained = line_changes(SOURCE_LINES, lines)
    assert [line.split()[0] for line in lost] == centre and gained == []


def test_t4_gives_xhn_a_half_without_by4(copies):
    _, found, lines = read_copy(copies, "T4")
    assert set(found) == set(SOURCE_CELLS) | {"gc6_half_no_by4"}
    for name in SOURCE_CELLS:
        if name != "gaincell6":
            assert found[name] == SOURCE_CELLS[name], name

    # The new half is gc6_half less XBY4, with the same ports
    ports, elements = found["gc6_half_no_by4"]
    expected = {name: tokens for name, tokens in SOURCE_CELLS["gc6_half"][1].items() if name != "XBY4"}
    assert ports == SOURCE_CELLS["gc6_half"][0]
    assert elements == expected
    print(f"gc6_half_no_by4: {len(elements)} elements, gc6_half {len(SOURCE_CELLS['gc6_half'][1])}")

    # XHN uses it, XHP does not, and the top cell is otherwise the same
    top = found["gaincell6"][1]
    assert top["XHN"] == SOURCE_CELLS["gaincell6"][1]["XHN"][:-1] + ["gc6_half_no_by4"]
    assert top["XHP"] == SOURCE_CELLS["gaincell6"][1]["XHP"]
    assert {name: tokens for name, tokens in top.items() if name != "XHN"} == \
           {name: tokens for name, tokens in SOURCE_CELLS["gaincell6"][1].items() if name != "XHN"}

    lost, gained = line_changes(SOURCE_LINES, lines)
    assert [line.split()[0] for line in lost] == ["XHN"]
    assert [line for line in gained if line.startswith("XHN ")] == [lost[0][:-len("gc6_half")] + "gc6_half_no_by4"]


# Schematics a review cannot edit

@pytest.mark.parametrize("run, case, message", [
    ("R1", "no_by3.spice", "gc6_half has no XBY3"),
    ("R1", "by2_without_width.spice", "XBY2 of gc6_half has no w="),
    ("R1", "by3_width_not_a_number.spice", "XBY3 of gc6_half has w=wide, which is not a number"),
    ("R1", "no_half.spice", "the schematic has no subcircuit gc6_half"),
    ("R4", "no_bank.spice", "gc6_half has no bank unit (XCC, XSC, XCT or XST line)"),
    ("R10", "no_mit.spice", "gc6_half has no XMIT"),
    ("R10", "no_mpb2.spice", "gc6_bias has no XMPB2"),
    ("R10", "no_bias.spice", "the schematic has no subcircuit gc6_bias"),
    ("S1", "no_m1c.spice", "gc6_half has no XM1C"),
    ("S1", "m1c_twice.spice", "gc6_half has 2 lines of XM1C"),
    ("S1", "m1c_shorted.spice", "XM1C of gc6_half already has its drain on its source (MD)"),
    ("T2", "no_centre.spice", "gaincell6 has no centre capacitor (XCEN line)"),
    ("T4", "no_by4.spice", "gc6_half has no XBY4"),
    ("T4", "no_xhn.spice", "gaincell6 has no XHN"),
    ("T4", "xhn_other_cell.spice", "XHN of gaincell6 is a gc6_att, not a gc6_half"),
])
def test_schematic_without_what_the_edit_needs_fails(run, case, message, tmp_path):
    schematic = f"tests/cases/review/{case}"
    result = run_review(run, "--no-run", "--schematic", schematic, "--out", tmp_path)
    assert result.returncode == 2
    assert result.stderr.splitlines() == [f"review: {schematic}: {message}"]
    assert result.stdout == ""
    assert list(tmp_path.iterdir()) == []


def test_missing_schematic_fails(tmp_path):
    result = run_review("R1", "--schematic", "tests/cases/review/absent.spice", "--out", tmp_path)
    assert result.returncode == 2
    assert result.stderr.splitlines() == ["review: schematic tests/cases/review/absent.spice not found"]
    assert list(tmp_path.iterdir()) == []


def test_unknown_corner_fails(tmp_path):
    result = run_review("R1", "--corner", "tt,typical", "--out", tmp_path)
    assert result.returncode == 2
    assert result.stderr.startswith("review: no locked corner typical (locked: tt, slow_hot")


def test_unknown_run_fails(tmp_path):
    result = run_review("R2", "--no-run", "--out", tmp_path)
    assert result.returncode == 2
    assert "invalid choice: 'R2'" in result.stderr


def test_missing_signoff_fails(tmp_path):
    # Keep only the folder of this Python on PATH, which holds no signoff
    python = Path(sys.executable).parent
    assert not (python / "signoff").exists()
    result = run_review("R1", "--corner", "tt", "--out", tmp_path, env={**os.environ, "PATH": str(python)})
    assert result.returncode == 2
    assert result.stderr.splitlines() == ["review: signoff is not on PATH"]


# Inputs beside the schematic

def test_limits_without_a_row_fails():
    with pytest.raises(review.ReviewError, match="has 0 rows cm_overshoot, not 1"):
        review.load_rows(("cm_overshoot",), CASES / "limits" / "no_cm_overshoot.toml")


def test_limits_row_without_bounds_fails():
    with pytest.raises(review.ReviewError, match="row peaking of .* has neither min nor max"):
        review.load_rows(("peaking",), CASES / "limits" / "unbounded_peaking.toml")


def test_garbled_limits_fail():
    with pytest.raises(review.ReviewError, match="cannot be read"):
        review.load_rows(("peaking",), CASES / "limits" / "garbled.toml")


def test_locked_rows_read():
    rows = review.load_rows(("gain_error", "bandwidth", "peaking", "cm_overshoot"))
    assert rows == {"gain_error": (-0.6, 0.6), "bandwidth": (250, None), "peaking": (None, 1.0),
                    "cm_overshoot": (None, 20)}


def test_configuration_without_the_bench_fails():
    with pytest.raises(review.ReviewError, match="has 0 benches step, not 1"):
        review.bench_entries(["step"], CASES / "configuration" / "no_step.toml")


# Run folders read back

def test_figures_of_every_run_read():
    runs = review.read_figures(CASES / "runs" / "good", ["tt", "fast_cold"], [4], ["g10", "bw_mhz"])
    assert runs == {("tt", 4): {"g10": 11.85586, "bw_mhz": 400.5625},
                    ("fast_cold", 4): {"g10": 11.80021, "bw_mhz": 512.25}}


@pytest.mark.parametrize("case, message", [
    ("no_g10", r"run tt_cload_2e-13_code_4.0 in .* prints no g10"),
    ("no_fast_cold", r"has no run at fast_cold code 4"),
    ("error_line", r"run tt_cload_2e-13_code_4.0: run.log, line 3 holds an error"),
    ("no_code", r"run tt_cload_2e-13 in .* has no whole code"),
    ("absent", r"holds no runs"),
])
def test_runs_that_cannot_be_read_fail(case, message):
    with pytest.raises(review.ReviewError, match=message):
        review.read_figures(CASES / "runs" / case, ["tt", "fast_cold"], [4], ["g10", "bw_mhz"])


# Judgements

def figures(values, code=4):
    """Runs at each corner from {corner: {figure: value}}."""
    return {(corner, code): dict(figure) for corner, figure in values.items()}


ROWS = review.load_rows(("gain_error", "bandwidth", "peaking", "supply_current", "cm_overshoot"))


@pytest.mark.parametrize("run, code, limit", [("R1", 4, 0.05), ("R10", 0, 0.1)])
@pytest.mark.parametrize("past, holds", [(-0.001, True), (0.001, False)])
def test_gain_move_limit(run, code, limit, past, holds):
    product = figures({"tt": {"g10": 11.8}, "slow_hot": {"g10": 11.7}}, code)
    copy = figures({"tt": {"g10": 11.8 + 0.01}, "slow_hot": {"g10": 11.7 - (limit + past)}}, code)
    lines, verdict, summary = review.REVIEWS[run].judge(product, copy, ["tt", "slow_hot"], (code,), ROWS)
    print("\n".join(lines), summary, sep="\n")
    assert verdict is holds
    assert "slow_hot" in summary and f"{limit + past:.4f}" in summary


@pytest.mark.parametrize("order", [("tt", "slow_hot"), ("slow_hot", "tt")])
def test_gain_move_names_the_largest_move_in_either_order(order):
    moves = dict(zip(order, (0.01, -0.03)))
    product = figures({corner: {"g10": 11.8} for corner in order})
    copy = figures({corner: {"g10": 11.8 + move} for corner, move in moves.items()})
    _, verdict, summary = review.REVIEWS["R1"].judge(product, copy, ["tt", "slow_hot"], (4,), ROWS)
    assert verdict and f"at most 0.0300 dB ({order[1]})" in summary


@pytest.mark.parametrize("bandwidth, peaking, holds", [
    (1.049, 0.099, False), (1.051, 0.0, True), (0.949, 0.0, True), (1.0, 0.101, True), (1.0, -0.101, True)])
def test_bank_change_limits(bandwidth, peaking, holds):
    corners, codes = ["fast_cold", "slow_hot"], (0, 1)
    product = {(corner, code): {"bw_mhz": 400.0, "peaking_db": 0.5} for corner in corners for code in codes}
    copy = {key: {"bw_mhz": 400.0 * 1.2, "peaking_db": 0.5} for key in product}
    copy[("slow_hot", 1)] = {"bw_mhz": 400.0 * bandwidth, "peaking_db": 0.5 + peaking}
    lines, verdict, summary = review.REVIEWS["R4"].judge(product, copy, corners, codes, ROWS)
    print("\n".join(lines), summary, sep="\n")
    assert len(lines) == 4
    assert verdict is holds
    assert ("slow_hot code 1" in summary) is not holds


@pytest.mark.parametrize("past, holds", [(0.001, True), (-0.001, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_cascode_move_limit(past, holds, sign):
    product = figures({"tt": {"gain_error_db": 0.1}, "fast_hot": {"gain_error_db": 0.2}}, 1)
    copy = figures({"tt": {"gain_error_db": 0.1 + 0.5}, "fast_hot": {"gain_error_db": 0.2 + sign * (0.1 + past)}}, 1)
    lines, verdict, summary = review.REVIEWS["S1"].judge(product, copy, ["tt", "fast_hot"], (1,), ROWS)
    print("\n".join(lines), summary, sep="\n")
    assert verdict is holds
    assert f"{0.1 + past:.3f} dB" in summary and "fast_hot" in summary


@pytest.mark.parametrize("order", [("tt", "fast_hot"), ("fast_hot", "tt")])
def test_cascode_names_the_least_move_in_either_order(order):
    moves = dict(zip(order, (0.3, 0.7)))
    product = figures({corner: {"gain_error_db": 0.1} for corner in order}, 1)
    copy = figures({corner: {"gain_error_db": 0.1 + move} for corner, move in moves.items()}, 1)
    _, verdict, summary = review.REVIEWS["S1"].judge(product, copy, ["tt", "fast_hot"], (1,), ROWS)
    assert verdict and f"at least 0.300 dB at every corner and code ({order[0]} code 1)" in summary
    assert "misses the gain_error row at 1 of 2 corners and codes" in summary


@pytest.mark.parametrize("overshoot, holds", [(20.01, True), (19.99, False), (20.0, False)])
def test_centre_overshoot_limit(overshoot, holds):
    product = figures({"tt": {"cm_overshoot_pct": 15.0, "dm_overshoot_pct": 3.0},
                       "fast_hot": {"cm_overshoot_pct": 16.0, "dm_overshoot_pct": 4.0}})
    copy = figures({"tt": {"cm_overshoot_pct": 18.0, "dm_overshoot_pct": 3.1},
                    "fast_hot": {"cm_overshoot_pct": overshoot, "dm_overshoot_pct": 4.1}})
    lines, verdict, summary = review.REVIEWS["T2"].judge(product, copy, ["tt", "fast_hot"], (4,), ROWS)
    print("\n".join(lines), summary, sep="\n")
    assert verdict is holds
    assert f"{overshoot:.2f} % at fast_hot code 4 against 16.00 %" in summary


@pytest.mark.parametrize("order", [("tt", "fast_hot"), ("fast_hot", "tt")])
def test_centre_names_the_largest_overshoot_in_either_order(order):
    values = dict(zip(order, (24.0, 27.0)))
    product = figures({corner: {"cm_overshoot_pct": 15.0, "dm_overshoot_pct": 3.0} for corner in order})
    copy = figures({corner: {"cm_overshoot_pct": value, "dm_overshoot_pct": 3.0} for corner, value in values.items()})
    _, verdict, summary = review.REVIEWS["T2"].judge(product, copy, ["tt", "fast_hot"], (4,), ROWS)
    assert verdict and f"at 2 of 2 corners and codes, 27.00 % at {order[1]} code 4" in summary


GOOD_CODE_4 = {"gain_error_db": -0.2, "bw_mhz": 400.0, "peaking_db": 0.01, "idd_ma": 0.9}


@pytest.mark.parametrize("figure, value, named", [
    ("gain_error_db", -0.601, "gain_error"), ("gain_error_db", -0.599, None),
    ("gain_error_db", 0.601, "gain_error"), ("gain_error_db", 0.599, None),
    ("bw_mhz", 249.9, "bandwidth"), ("bw_mhz", 250.1, None),
    ("peaking_db", 1.01, "peaking"), ("peaking_db", 0.99, None),
    ("idd_ma", 2.001, "supply_current"), ("idd_ma", 1.999, None)])
def test_missing_bypass_rows_past_their_limits(figure, value, named):
    product = figures({"tt": GOOD_CODE_4, "slow_hot": GOOD_CODE_4})
    copy = figures({"tt": GOOD_CODE_4, "slow_hot": {**GOOD_CODE_4, figure: value}})
    lines, verdict, summary = review.REVIEWS["T4"].judge(product, copy, ["tt", "slow_hot"], (4,), ROWS)
    print("\n".join(lines), summary, sep="\n")
    assert verdict is (named != "gain_error")
    if named:
        assert f"must name {named} (slow_hot)" in summary
    else:
        assert "must name no code-4 row" in summary


def test_missing_bypass_leaves_out_a_row_the_product_misses():
    product = figures({"tt": GOOD_CODE_4, "slow_hot": {**GOOD_CODE_4, "bw_mhz": 240.0}})
    copy = figures({"tt": {**GOOD_CODE_4, "bw_mhz": 245.0}, "slow_hot": {**GOOD_CODE_4, "bw_mhz": 230.0}})
    _, verdict, summary = review.REVIEWS["T4"].judge(product, copy, ["tt", "slow_hot"], (4,), ROWS)
    assert verdict and summary.endswith("must name bandwidth (tt)")


@pytest.mark.parametrize("order", [("tt", "slow_hot"), ("slow_hot", "tt")])
def test_missing_bypass_names_the_worst_gain_error_in_either_order(order):
    values = dict(zip(order, (-0.3, 0.4)))
    product = figures({corner: GOOD_CODE_4 for corner in order})
    copy = figures({corner: {**GOOD_CODE_4, "gain_error_db": value} for corner, value in values.items()})
    _, verdict, summary = review.REVIEWS["T4"].judge(product, copy, ["tt", "slow_hot"], (4,), ROWS)
    assert verdict and f"at worst +0.400 dB at {order[1]}" in summary


@pytest.mark.parametrize("run, code, change", [("R1", 4, "with the bypass switches at half width"),
                                               ("R10", 0, "with MIB1 and MIT twice as long")])
def test_gain_move_is_copy_less_product(run, code, change):
    # Copy 0.03 dB under the product at tt and 0.01 dB over it at slow_hot
    product = figures({"tt": {"g10": 11.8}, "slow_hot": {"g10": 11.7}}, code)
    copy = figures({"tt": {"g10": 11.77}, "slow_hot": {"g10": 11.71}}, code)
    lines, verdict, _ = review.REVIEWS[run].judge(product, copy, ["tt", "slow_hot"], (code,), ROWS)
    print("\n".join(lines), flush=True)
    assert verdict
    assert lines == [f"tt: code {code} g10 11.8000 dB, 11.7700 dB {change}, moved -0.0300 dB",
                     f"slow_hot: code {code} g10 11.7000 dB, 11.7100 dB {change}, moved +0.0100 dB"]


@pytest.mark.parametrize("run, code, limit", [("R1", 4, 0.05), ("R10", 0, 0.1)])
@pytest.mark.parametrize("sign", [1, -1])
def test_gain_move_past_its_limit_keeps_its_sign(run, code, limit, sign):
    move = sign * (limit + 0.02)
    product = figures({"tt": {"g10": 11.8}, "slow_hot": {"g10": 11.7}}, code)
    copy = figures({"tt": {"g10": 11.8 + move}, "slow_hot": {"g10": 11.7 + 0.01}}, code)
    lines, verdict, summary = review.REVIEWS[run].judge(product, copy, ["tt", "slow_hot"], (code,), ROWS)
    print("\n".join(lines), summary, sep="\n", flush=True)
    assert not verdict
    assert lines[0].split(", moved ")[1] == f"{move:+.4f} dB"
    assert summary == (f"the code-{code} gain moves by {move:+.4f} dB at tt, {limit:g} dB or more at 1 of 2 "
                       f"corners")


@pytest.mark.parametrize("order", [(("tt", 0), ("fast_hot", 1)), (("fast_hot", 1), ("tt", 0))])
def test_cascode_names_the_least_move_over_codes_in_either_order(order):
    corners, codes = ["tt", "fast_hot"], (0, 1)
    product = {(corner, code): {"gain_error_db": 0.1} for corner in corners for code in codes}
    copy = {point: {"gain_error_db": 0.1 + 0.55} for point in product}
    copy[order[0]] = {"gain_error_db": 0.1 + 0.2}
    copy[order[1]] = {"gain_error_db": 0.1 - 0.15}
    lines, verdict, summary = review.REVIEWS["S1"].judge(product, copy, corners, codes, ROWS)
    print("\n".join(lines), summary, sep="\n", flush=True)
    assert len(lines) == 4
    assert verdict
    assert summary == (f"with M1C shorted the gain error moves by at least 0.150 dB at every corner and code "
                       f"({order[1][0]} code {order[1][1]}), and misses the gain_error row at 2 of 4 corners and "
                       f"codes")


@pytest.mark.parametrize("order", [(("tt", 0), ("fast_hot", 3)), (("fast_hot", 3), ("tt", 0))])
def test_centre_names_the_largest_overshoot_over_codes_in_either_order(order):
    corners, codes = ["tt", "fast_hot"], (0, 3, 4)
    product = {(corner, code): {"cm_overshoot_pct": 15.0, "dm_overshoot_pct": 3.0}
               for corner in corners for code in codes}
    copy = {point: {"cm_overshoot_pct": 18.0, "dm_overshoot_pct": 3.0} for point in product}
    copy[order[0]] = {"cm_overshoot_pct": 22.0, "dm_overshoot_pct": 3.0}
    copy[order[1]] = {"cm_overshoot_pct": 25.0, "dm_overshoot_pct": 3.0}
    product[order[1]] = {"cm_overshoot_pct": 16.0, "dm_overshoot_pct": 3.0}
    lines, verdict, summary = review.REVIEWS["T2"].judge(product, copy, corners, codes, ROWS)
    print("\n".join(lines), summary, sep="\n", flush=True)
    assert len(lines) == 6
    assert verdict
    assert summary == (f"without the centre capacitor cm_overshoot exceeds 20 % at 2 of 6 corners and codes, "
                       f"25.00 % at {order[1][0]} code {order[1][1]} against 16.00 % on the product")


@pytest.mark.parametrize("order", [("tt", "slow_hot"), ("slow_hot", "tt")])
def test_missing_bypass_names_a_negative_worst_gain_error_in_either_order(order):
    values = dict(zip(order, (-0.45, 0.3)))
    product = figures({corner: GOOD_CODE_4 for corner in order})
    copy = figures({corner: {**GOOD_CODE_4, "gain_error_db": value} for corner, value in values.items()})
    _, verdict, summary = review.REVIEWS["T4"].judge(product, copy, ["tt", "slow_hot"], (4,), ROWS)
    print(summary, flush=True)
    assert verdict and f"at worst -0.450 dB at {order[0]}, " in summary


# Reviews against a stand-in signoff

STAND_IN = """
import json, os, pathlib, sys, tomllib

# Parse the command line that review.simulate gives
arguments = sys.argv[1:]
if arguments[:1] != ["sim"]:
    sys.exit(f"stand-in signoff: no sim in {arguments}")
values, positional, schematic_only = {}, [], False
words = iter(arguments[1:])
for word in words:
    if word in ("-j", "--out", "--corner"):
        values[word] = next(words)
    elif word == "--at":
        name, value = next(words).split("=", 1)
        values[name] = value
    elif word == "--schematic":
        schematic_only = True
    elif word.startswith("-"):
        sys.exit(f"stand-in signoff: unknown option {word}")
    else:
        positional.append(word)
configuration, bench = positional

# Take the figures of the product or of the copy by the schematic that the configuration names
schematic = tomllib.loads(pathlib.Path(configuration).read_text())["cell"][0]["schematic"]
side = "product" if schematic == os.environ["STAND_IN_PRODUCT"] else "copy"
table = json.loads(pathlib.Path(os.environ["STAND_IN_FIGURES"]).read_text())[side]
corners, codes = values["--corner"].split(","), values["code"].split(",")
with open(os.environ["STAND_IN_CALLS"], "a") as calls:
    calls.write(json.dumps({"side": side, "bench": bench, "corners": corners, "codes": codes,
                            "cload": values["cload"], "schematic_only": schematic_only}) + "\\n")

# Write one run folder for each corner and code that the table holds
for corner in corners:
    for code in codes:
        figures = table.get(corner, {}).get(code)
        if figures is None:
            continue
        folder = pathlib.Path(values["--out"]) / "spec" / bench / f"{corner}_cload_{values['cload']}_code_{float(code)}"
        folder.mkdir(parents=True, exist_ok=True)
        printed = "".join(f"{name} = {value}\\n" for name, value in figures.items())
        (folder / "run.log").write_text(f"Circuit: * run at {corner}\\n" + printed)
print(f"stand-in signoff: {side} {bench} {','.join(corners)} code={','.join(codes)}")

# Exit as asked, a negative code by that signal
code = json.loads(os.environ.get("STAND_IN_EXIT", "{}")).get(side, 0)
if code < 0:
    os.kill(os.getpid(), -code)
sys.exit(code)
"""

LOCKED = ("tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
PRODUCT = {"g10": 11.8, "gain_error_db": -0.2, "bw_mhz": 400.0, "peaking_db": 0.5, "idd_ma": 0.9,
           "cm_overshoot_pct": 15.0, "dm_overshoot_pct": 3.0}
COPY = {"g10": 11.83, "gain_error_db": 0.35, "bw_mhz": 200.0, "peaking_db": 0.5, "idd_ma": 0.9,
        "cm_overshoot_pct": 18.0, "dm_overshoot_pct": 3.1}

# Points where the copy stands apart, so that each summary names one corner and code
COPY_APART = {("slow_cold", 4): {"g10": 11.74}, ("slow_cold", 0): {"g10": 11.74},
              ("fast_hot", 0): {"gain_error_db": -0.05}, ("tt", 1): {"gain_error_db": 0.65},
              ("slow_hot", 4): {"gain_error_db": -0.45}, ("fast_cold", 4): {"cm_overshoot_pct": 21.2},
              ("fast_cold", 2): {"bw_mhz": 390.0, "peaking_db": 0.55}}


def stand_in_table(skip=()):
    table = {"product": {}, "copy": {}}
    for corner in LOCKED:
        for code in range(5):
            if (corner, code) in skip:
                continue
            table["product"].setdefault(corner, {})[str(code)] = dict(PRODUCT)
            table["copy"].setdefault(corner, {})[str(code)] = {**COPY, **COPY_APART.get((corner, code), {})}
    return table


def run_on_stand_in(tmp_path, run, table, exits=None):
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    script = folder / "signoff"
    script.write_text(f"#!{sys.executable}" + STAND_IN)
    script.chmod(0o755)
    (tmp_path / "figures.json").write_text(json.dumps(table))
    env = {**os.environ, "PATH": f"{folder}{os.pathsep}{os.environ['PATH']}",
           "STAND_IN_PRODUCT": "cells/gaincell6.spice", "STAND_IN_FIGURES": str(tmp_path / "figures.json"),
           "STAND_IN_CALLS": str(tmp_path / "calls.jsonl"), "STAND_IN_EXIT": json.dumps(exits or {})}
    print(f"review {run} against a stand-in signoff", flush=True)
    result = run_review(run, "--out", tmp_path / "out", env=env)
    calls_file = tmp_path / "calls.jsonl"
    calls = [json.loads(line) for line in calls_file.read_text().splitlines()] if calls_file.exists() else []
    return result, calls


FIRST_LINES = {
    "R1": "review R1 tt: code 4 g10 11.8000 dB, 11.8300 dB with the bypass switches at half width, "
          "moved +0.0300 dB",
    "R4": "review R4 tt code 0: bandwidth 400.0 MHz with the bank, 200.0 MHz without (-50.0 %), peaking "
          "0.500 dB with, 0.500 dB without",
    "R10": "review R10 tt: code 0 g10 11.8000 dB, 11.8300 dB with MIB1 and MIT twice as long, moved +0.0300 dB",
    "S1": "review S1 tt: code 0 gain_error -0.200 dB, +0.350 dB with M1C shorted, moved +0.550 dB",
    "T2": "review T2 tt: code 0 cm_overshoot 15.00 %, 18.00 % without the centre capacitor, dm_overshoot "
          "3.00 %, 3.10 %",
    "T4": "review T4 tt: code 4 gain_error -0.2 dB, 0.35 dB, bandwidth 400 MHz, 200 MHz, peaking 0.5 dB, "
          "0.5 dB, supply_current 0.9 mA, 0.9 mA, the second of each without XBY4 in XHN",
}

# Summaries worked by hand from PRODUCT, COPY and COPY_APART
SUMMARIES = {
    "R1": "review R1: misses, the code-4 gain moves by -0.0600 dB at slow_cold, 0.05 dB or more at 1 of 5 corners",
    "R4": "review R4: misses, the bandwidth moves by less than 5 % and the peaking by less than 0.1 dB at "
          "fast_cold code 2 (1 of 20)",
    "R10": "review R10: holds, the code-0 gain moves by at most 0.0600 dB (slow_cold), under 0.1 dB at every "
           "corner",
    "S1": "review S1: holds, with M1C shorted the gain error moves by at least 0.150 dB at every corner and code "
          "(fast_hot code 0), and misses the gain_error row at 1 of 10 corners and codes",
    "T2": "review T2: holds, without the centre capacitor cm_overshoot exceeds 20 % at 1 of 25 corners and codes, "
          "21.20 % at fast_cold code 4 against 15.00 % on the product",
    "T4": "review T4: holds, without XBY4 in XHN the code-4 gain error stays within its row, at worst -0.450 dB "
          "at slow_hot, so the missing_bypass fault can pass the gain row and must name bandwidth (tt, slow_hot, "
          "slow_cold, fast_cold, fast_hot)",
}


@pytest.mark.parametrize("run", RUNS)
def test_review_judges_the_copy_against_the_product(run, tmp_path):
    result, calls = run_on_stand_in(tmp_path, run, stand_in_table())
    assert result.returncode == 0, result.stderr
    spec = review.REVIEWS[run]
    points = len(LOCKED) * len(spec.codes)
    lines = result.stdout.splitlines()
    assert lines[-points - 1] == FIRST_LINES[run]
    assert lines[-1] == SUMMARIES[run]
    assert (tmp_path / "out" / run / "result.txt").read_text().splitlines() == lines[-points - 1:]

    # One bench run of the product and one of the copy, at the run's codes and every corner
    assert sorted(call["side"] for call in calls) == ["copy", "product"]
    for call in calls:
        assert call == {"side": call["side"], "bench": spec.bench, "corners": list(LOCKED),
                        "codes": [str(code) for code in spec.codes], "cload": "2e-13", "schematic_only": True}


def test_r1_prints_each_move_as_copy_less_product(tmp_path):
    table = stand_in_table()
    for corner, move in zip(LOCKED, (0.03, -0.02, 0.045, -0.049, 0.0)):
        table["copy"][corner]["4"]["g10"] = 11.8 + move
    result, _ = run_on_stand_in(tmp_path, "R1", table)
    assert result.returncode == 0, result.stderr
    change = "with the bypass switches at half width"
    assert result.stdout.splitlines()[-6:] == [
        f"review R1 tt: code 4 g10 11.8000 dB, 11.8300 dB {change}, moved +0.0300 dB",
        f"review R1 slow_hot: code 4 g10 11.8000 dB, 11.7800 dB {change}, moved -0.0200 dB",
        f"review R1 slow_cold: code 4 g10 11.8000 dB, 11.8450 dB {change}, moved +0.0450 dB",
        f"review R1 fast_cold: code 4 g10 11.8000 dB, 11.7510 dB {change}, moved -0.0490 dB",
        f"review R1 fast_hot: code 4 g10 11.8000 dB, 11.8000 dB {change}, moved +0.0000 dB",
        "review R1: holds, the code-4 gain moves by at most 0.0490 dB (fast_cold), under 0.05 dB at every corner"]


@pytest.mark.parametrize("side", ["product", "copy"])
@pytest.mark.parametrize("code", [2, 3, -9])
def test_signoff_exit_past_1_fails_though_it_left_figures(side, code, tmp_path):
    result, calls = run_on_stand_in(tmp_path, "R1", stand_in_table(), exits={side: code})
    assert result.returncode == 2
    assert f"ac exited {code}:" in result.stderr
    assert not (tmp_path / "out" / "R1" / "result.txt").exists()
    assert not [line for line in result.stdout.splitlines() if line.startswith("review R1: ")
                and ("holds" in line or "misses" in line)]

    # The runs of that signoff were written all the same
    assert calls[-1]["side"] == side
    assert (tmp_path / "out" / "R1" / side / "spec" / "ac" / "tt_cload_2e-13_code_4.0" / "run.log").exists()


def test_signoff_exit_1_is_a_missed_row_and_is_read(tmp_path):
    result, _ = run_on_stand_in(tmp_path, "R1", stand_in_table(), exits={"product": 1, "copy": 1})
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == SUMMARIES["R1"]


@pytest.mark.parametrize("run, point", [("S1", ("fast_hot", 0)), ("T2", ("slow_cold", 2))])
def test_copy_without_a_run_at_one_code_fails(run, point, tmp_path):
    table = stand_in_table()
    del table["copy"][point[0]][str(point[1])]
    result, _ = run_on_stand_in(tmp_path, run, table)
    assert result.returncode == 2
    assert f"copy/spec/{review.REVIEWS[run].bench} has no run at {point[0]} code {point[1]}" in result.stderr
    assert not (tmp_path / "out" / run / "result.txt").exists()


def test_garbled_figure_from_signoff_fails(tmp_path):
    table = stand_in_table()
    table["copy"]["slow_hot"]["4"]["bw_mhz"] = "2O0.0"
    result, _ = run_on_stand_in(tmp_path, "T4", table)
    assert result.returncode == 2
    assert result.stderr.splitlines()[-1].endswith("copy/spec/ac prints no bw_mhz")
    assert not (tmp_path / "out" / "T4" / "result.txt").exists()


# Each run against its finding

FINDINGS = (ROOT / "tests" / "fixtures" / "review" / "findings.md").read_text()
LIMITS = tomllib.loads((ROOT / "signoff" / "gaincell6.limits.toml").read_text())


def covered_by(run):
    paragraphs = [paragraph for paragraph in FINDINGS.split("\n\n") if paragraph.startswith(f"**{run}. ")]
    assert len(paragraphs) == 1, run
    text = " ".join(paragraphs[0].split())
    assert text.count("Covered by: ") == 1, run
    return text, text.split("Covered by: ")[1]


def locked_row(name):
    (row,) = [row for row in LIMITS["spec"] if row["name"] == name]
    return row


def row_codes(row):
    codes = row["at"]["code"]
    return tuple(codes) if isinstance(codes, list) else (codes,)


def logic_levels(code):
    """Level of every net of the select logic of gaincell6 at one code, by switch-level evaluation."""
    # Every SEL line is high at its own code only, as the ac and step benches drive them
    for bench in ("ac", "step"):
        drives = re.findall(r"^VS(\d) SEL(\d) 0 \{code==(\d) \? vdd : 0\}$", (ROOT / "benches" / f"{bench}.sp")
                            .read_text(), re.M)
        assert sorted(drives) == [(str(line),) * 3 for line in range(5)], bench
    levels = {"VDD": True, "VSS": False, **{f"SEL{line}": line == code for line in range(5)}}

    # Flatten the MOS-only cells that the SEL lines drive, directly or through another such cell
    ports, top = SOURCE_CELLS["gaincell6"]
    logic = {name for name, (_, elements) in SOURCE_CELLS.items()
             if elements and all(tokens[5] in ("sg13_lv_nmos", "sg13_lv_pmos") for tokens in elements.values())}
    driven, devices, placed = set(levels) - {"VDD", "VSS"}, [], set()
    while True:
        new = [(name, tokens) for name, tokens in top.items() if name not in placed and tokens[-1] in logic
               and driven & set(tokens[1:-1])]
        if not new:
            break
        for name, tokens in new:
            placed.add(name)
            cell_ports, elements = SOURCE_CELLS[tokens[-1]]
            nets = dict(zip(cell_ports, tokens[1:-1]))
            driven |= set(tokens[1:-1]) - {"VDD", "VSS"}
            for element in elements.values():
                drain, gate, source = (nets.get(net, f"{name}.{net}") for net in element[1:4])
                devices.append((element[5] == "sg13_lv_nmos", drain, gate, source))
    assert len(placed) >= 5, placed

    # Spread each rail through the devices that conduct until nothing changes
    changed = True
    while changed:
        changed = False
        for rail, value in (("VDD", True), ("VSS", False)):
            reached, frontier = {rail}, [rail]
            while frontier:
                net = frontier.pop()
                for nmos, drain, gate, source in devices:
                    if levels.get(gate) is nmos and net in (drain, source):
                        other = source if net == drain else drain
                        if other not in reached:
                            reached.add(other)
                            frontier.append(other)
            for net in reached - {rail}:
                assert levels.get(net, value) is value, f"{net} is driven both ways at code {code}"
                changed |= net not in levels
                levels[net] = value
    return levels


def bank_codes():
    """Codes at which either half switches some unit of its compensation bank onto D3."""
    half_ports, half = SOURCE_CELLS["gc6_half"]
    gates = {tokens[2] for name, tokens in half.items() if re.fullmatch(r"XS[CT]\d+", name)}
    assert gates and gates <= set(half_ports), gates
    halves = [tokens for tokens in SOURCE_CELLS["gaincell6"][1].values() if tokens[-1] == "gc6_half"]
    assert len(halves) == 2
    codes = []
    for code in range(5):
        levels = logic_levels(code)
        nets = {dict(zip(half_ports, tokens[1:-1]))[gate] for tokens in halves for gate in gates}
        print(f"code {code}: bank switch gates {', '.join(f'{net}={int(levels[net])}' for net in sorted(nets))}",
              flush=True)
        if any(levels[net] for net in nets):
            codes.append(code)
    return tuple(codes)


def what_the_finding_names(run):
    """Edit, bench, codes, rows and gain limit of the run that a finding's Covered by sentence names."""
    text, covered = covered_by(run)
    if run in ("R1", "R10"):
        match = re.search(r"a schematic run with (.+?) that must move the code-(\d) gain by less than ([\d.]+) dB",
                          covered)
        edits = {"the bypass switch width halved": review.halve_bypass,
                 "MIB1's length doubled": review.lengthen_sources}
        return edits[match[1]], "ac", (int(match[2]),), (), float(match[3])
    if run == "R4":
        assert "a schematic run with the bank removed that must change the response at the code that uses it" \
               in covered
        return review.remove_bank, "ac", bank_codes(), (), None
    if run == "S1":
        match = re.search(r"the (\w+) row at codes (\d) and (\d), and a schematic run with M1C shorted", covered)
        bench = locked_row(match[1])["figure"].split(".")[0]
        return review.short_cascode, bench, (int(match[2]), int(match[3])), (match[1],), None
    if run == "T2":
        # The centre capacitor loads the common mode only, so the run is judged by its row
        assert "a capacitor from the string centre to VSS, which loads only the common mode" in text
        match = re.search(r"the (\w+) and (\w+) rows \(20 % each\) at every code and corner", covered)
        row = locked_row(match[1])
        assert match[1] == "cm_overshoot"
        return review.remove_centre, row["figure"].split(".")[0], row_codes(row), (match[1],), None
    if run == "T4":
        assert "Without BYP4 in one half" in text
        match = re.search(r"the missing_bypass fault names the code-(\d) rows that the (\w+) bench shows", text)
        code, bench = int(match[1]), match[2]
        rows = tuple(row["name"] for row in LIMITS["spec"] if row["figure"].startswith(bench + ".")
                     and code in row_codes(row) and row["at"].get("cload") == review.CLOAD)
        return review.split_half, bench, (code,), rows, None
    raise AssertionError(run)


@pytest.mark.parametrize("run", RUNS)
def test_review_runs_what_its_finding_names(run):
    edit, bench, codes, rows, limit = what_the_finding_names(run)
    spec = review.REVIEWS[run]
    print(f"{run}: the finding names {edit.__name__}, {bench} bench, codes {codes}, rows {rows}, "
          f"limit {limit}; REVIEWS has {spec.edit.__name__}, {spec.bench}, {spec.codes}, {spec.corners}, "
          f"{spec.rows}", flush=True)
    assert spec.edit is edit
    assert spec.bench == bench
    assert spec.codes == codes
    assert spec.rows == rows

    # No finding names a corner, so each run takes every locked corner
    text, _ = covered_by(run)
    assert not [corner["name"] for corner in LIMITS["corner"] if corner["name"] in text]
    assert spec.corners is None

    # The figures of the run are printed by its bench and hold those of its rows
    printed = set(re.findall(r"\w+", (ROOT / "benches" / f"{bench}.sp").read_text()))
    assert set(spec.figures) <= printed
    assert {locked_row(row)["figure"].split(".", 1)[1] for row in rows} <= set(spec.figures)
    if limit is not None:
        assert spec.figures == ("g10",) and spec.judge.keywords["limit_db"] == limit


# One review on the benches

def test_r1_at_tt_runs_on_the_copy(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    result = run_review("R1", "--corner", "tt", "--out", tmp_path)
    assert result.returncode == 0, result.stderr

    # The bench ran the copy's switches and the product's
    for folder, width in (("copy", "w=5u"), ("product", "w=10u")):
        used = (tmp_path / "R1" / folder / "spec" / "ac" / "tt_cload_2e-13_code_4.0" / "cells.spice").read_text()
        assert re.search(rf"^XBY4 S SWB4 T4 S sg13_lv_pmos {width} ", used, re.M), folder

    lines = result.stdout.splitlines()
    assert re.fullmatch(r"review R1 tt: code 4 g10 \d+\.\d{4} dB, \d+\.\d{4} dB with the bypass switches at "
                        r"half width, moved [-+]\d\.\d{4} dB", lines[-2])
    assert re.match(r"review R1: (holds|misses), the code-4 gain moves by ", lines[-1])
    assert (tmp_path / "R1" / "result.txt").read_text().splitlines() == lines[-2:]
