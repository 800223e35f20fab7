"""Matching checker."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from wangaincell import pdk

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "matching"


def draw_case(case, folder, gate=True, active=True):
    """Write the hand-placed units of a case as a GDS, with the record beside it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    unit = layout.create_cell("unit")
    if active:
        unit.shapes(layout.layer(*pdk.LAYERS["Activ"])).insert(db.Box(-400, 0, 400, 1000))
    if gate:
        unit.shapes(layout.layer(*pdk.LAYERS["GatPoly"])).insert(db.Box(-65, -200, 65, 1200))
    for name, (x, y, orientation) in case["placements"].items():
        trans = db.Trans(db.Trans.M0 if orientation == "m0" else db.Trans.R0, x, y)
        top.insert(db.CellInstArray(unit.cell_index(), trans),
                   layout.properties_id({pdk.UNIT_PROPERTY: name}))
    path = Path(folder) / "case.gds"
    layout.write(str(path))
    path.with_suffix(".json").write_text(json.dumps(case["record"]))
    return path


def load(name):
    return json.loads((CASES / f"{name}.json").read_text())


def run(path, *extra, cell="case"):
    result = subprocess.run([sys.executable, "-m", "wangaincell.checks.matching", str(path), cell, *extra],
                            capture_output=True, text=True, timeout=120, cwd=ROOT)
    print(result.stdout, result.stderr)
    return result


# Limit of one grid step between centroids

def test_centroids_one_grid_step_apart_pass(tmp_path):
    result = run(draw_case(load("edge_pass"), tmp_path))
    assert result.returncode == 0
    assert "match A B: centroids 5.0 nm apart" in result.stdout
    assert result.stdout.splitlines()[-1] == "PASS case"


@pytest.mark.parametrize("order", [["A", "B"], ["B", "A"]])
def test_centroids_two_grid_steps_apart_fail(tmp_path, order):
    case = load("edge_fail")
    case["record"]["match"] = [order]
    result = run(draw_case(case, tmp_path))
    assert result.returncode == 1
    assert "centroids 10.0 nm apart" in result.stdout
    assert "more than one 5 nm grid step" in result.stdout
    assert "step spread 0.0 nm" in result.stdout


@pytest.mark.parametrize("sets", [[["A", "B"], ["B", "C"]], [["B", "C"], ["A", "B"]]])
def test_largest_distance_in_either_order(tmp_path, sets):
    case = load("three_groups")
    case["record"]["match"] = sets
    result = run(draw_case(case, tmp_path))
    assert result.returncode == 1
    assert "match A B: centroids 0.0 nm apart" in result.stdout
    assert "match B C: centroids 2000.0 nm apart" in result.stdout
    assert "largest distance between centroids that must coincide: 2000.0 nm" in result.stdout


def test_centroids_against_hand_figures(tmp_path):
    # hand.json gives A and B at (1500, 1000) nm, one unit of each pair mirrored
    result = run(draw_case(load("hand"), tmp_path))
    assert result.returncode == 0
    assert "group A: 2 units, centroid at (1.5000, 1.0000) um" in result.stdout
    assert "group B: 2 units, centroid at (1.5000, 1.0000) um" in result.stdout


def test_centroid_moves_with_the_drawn_unit(tmp_path):
    case = load("hand")
    case["placements"]["A2"][0] += 10
    result = run(draw_case(case, tmp_path))
    assert "group A: 2 units, centroid at (1.5050, 1.0000) um" in result.stdout
    assert "match A B: centroids 5.0 nm apart" in result.stdout


@pytest.mark.parametrize("order", [["A", "B"], ["B", "A"]])
@pytest.mark.parametrize("top,gap", [(2010, 5), (2020, 10)])
def test_centroids_apart_in_y_only(tmp_path, order, top, gap):
    # rows_in_y.json puts A and B at the same x, with A raised by half the lift of its top unit
    case = load("rows_in_y")
    case["record"]["match"] = [order]
    case["placements"]["A2"][1] = top
    result = run(draw_case(case, tmp_path))
    assert f"group A: 2 units, centroid at (1.0000, {1.5 + gap / 1000:.4f}) um" in result.stdout
    assert "group B: 2 units, centroid at (1.0000, 1.5000) um" in result.stdout
    assert f"centroids {gap}.0 nm apart" in result.stdout
    assert result.returncode == (0 if gap <= pdk.GRID_NM else 1)


# End dummies and the pitch of each row

@pytest.mark.parametrize("dummy,side", [("MD1", "left"), ("MD4", "right")])
def test_missing_end_dummy_fails(tmp_path, dummy, side):
    case = load("edge_pass")
    del case["placements"][dummy]
    result = run(draw_case(case, tmp_path))
    assert result.returncode == 1
    assert f"{side} end dummy {dummy} is missing" in result.stdout


@pytest.mark.parametrize("dummy,side,place", [
    ("MD1", "left", [1500, 0, "r0"]), ("MD2", "right", [1500, 0, "r0"]),
    ("MD3", "left", [1515, 5000, "r0"]), ("MD4", "right", [1515, 5000, "r0"]),
])
def test_dummy_away_from_the_end_fails(tmp_path, dummy, side, place):
    # Move the dummy between the two units of its row, so it has a unit on either side
    case = load("edge_pass")
    case["placements"][dummy] = place
    result = run(draw_case(case, tmp_path))
    assert result.returncode == 1
    assert f"{side} end dummy {dummy} is not at the end of its row" in result.stdout


def test_record_row_without_end_dummy_fails(tmp_path):
    case = load("hand")
    case["record"]["end_dummies"] = True
    result = run(draw_case(case, tmp_path))
    assert result.returncode == 1
    assert "row 0 has no dummy at its left end in the record" in result.stdout


@pytest.mark.parametrize("shift,passes", [(5, True), (10, False)])
def test_unit_off_the_pitch(tmp_path, shift, passes):
    # A moved end unit changes one step by the shift; two grid steps is the shifted_centroid fault
    case = load("three_groups")
    case["record"]["match"] = [["A", "B"]]
    case["placements"]["D3"][0] += shift
    result = run(draw_case(case, tmp_path))
    assert f"step spread {shift}.0 nm" in result.stdout
    assert (result.returncode == 0) == passes


@pytest.mark.parametrize("unit,shift,spread", [("D3", -5, 5), ("D3", -10, 10), ("A1", 10, 20)])
def test_unit_off_the_pitch_inwards_or_inside(tmp_path, unit, shift, spread):
    # The last unit moved inwards shortens the last step; A1 moved lengthens the first step and shortens the next
    case = load("three_groups")
    case["record"]["match"] = [["A", "B"]]
    case["placements"][unit][0] += shift
    result = run(draw_case(case, tmp_path))
    assert f"step spread {spread}.0 nm" in result.stdout
    assert result.returncode == (0 if spread <= pdk.GRID_NM else 1)
    if spread > pdk.GRID_NM:
        assert f"steps between units differ by {spread}.0 nm" in result.stdout


def test_unit_off_the_row_height_fails(tmp_path):
    case = load("three_groups")
    case["record"]["match"] = [["A", "B"]]
    case["placements"]["C2"][1] += 10
    result = run(draw_case(case, tmp_path))
    assert result.returncode == 1
    assert "units lie 10.0 nm apart in y" in result.stdout


def test_swapped_units_fail(tmp_path):
    case = load("edge_pass")
    case["placements"]["MA1"], case["placements"]["MB1"] = case["placements"]["MB1"], case["placements"]["MA1"]
    result = run(draw_case(case, tmp_path))
    assert result.returncode == 1
    assert "not drawn in the order of the record" in result.stdout


def test_unit_drawn_but_not_in_the_record_fails(tmp_path):
    case = load("edge_pass")
    case["placements"]["MX9"] = [9000, 0, "r0"]
    result = run(draw_case(case, tmp_path))
    assert result.returncode == 1
    assert "unit MX9 is drawn but not in the record" in result.stdout


# Inputs that cannot be judged

def test_missing_layer_fails(tmp_path):
    result = run(draw_case(load("edge_pass"), tmp_path, active=False))
    assert result.returncode == 2
    assert "a device layer is missing" in result.stdout


def test_empty_cell_fails(tmp_path):
    case = load("edge_pass")
    case["placements"] = {}
    result = run(draw_case(case, tmp_path))
    assert result.returncode == 2
    assert "no named units" in result.stdout


def test_garbled_gds_fails(tmp_path):
    path = draw_case(load("edge_pass"), tmp_path)
    path.write_bytes(path.read_bytes()[:100])
    result = run(path)
    assert result.returncode == 2
    assert "cannot be read as GDS" in result.stdout


def test_missing_gds_fails(tmp_path):
    path = draw_case(load("edge_pass"), tmp_path)
    path.unlink()
    result = run(path)
    assert result.returncode == 2
    assert "no such GDS file" in result.stdout


def test_unknown_cell_fails(tmp_path):
    path = draw_case(load("edge_pass"), tmp_path)
    result = subprocess.run([sys.executable, "-m", "wangaincell.checks.matching", str(path), "nocell"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 2
    assert "has no cell nocell" in result.stdout


def rewrite_gds(path, change):
    """Read a written case back, let change alter its layout and top cell, and write it again."""
    layout = db.Layout()
    layout.read(str(path))
    change(layout, layout.cell("case"))
    layout.write(str(path))


def named(cell, name):
    return next(instance for instance in cell.each_inst() if instance.property(pdk.UNIT_PROPERTY) == name)


def place_twice(layout, top):
    # A second MA1 on top of the first leaves every centroid and step unchanged
    first = named(top, "MA1")
    top.insert(db.CellInstArray(first.cell_index, first.trans), layout.properties_id({pdk.UNIT_PROPERTY: "MA1"}))


def place_as_array(layout, top):
    # The first element of the array sits where MA2 was
    single = named(top, "MA2")
    array = db.CellInstArray(single.cell_index, single.trans, db.Vector(0, 2000), db.Vector(0, 0), 2, 1)
    top.insert(array, layout.properties_id({pdk.UNIT_PROPERTY: "MA2"}))
    single.delete()


def ten_nm_unit(layout, top):
    # The integers stay, so every figure reads as before in database units but is ten times larger
    layout.dbu = 0.01


@pytest.mark.parametrize("change,message", [
    (place_twice, "unit MA1 is placed twice in case"),
    (place_as_array, "unit MA2 is placed as an array"),
    (ten_nm_unit, "has a database unit of 0.01 um, not 0.001 um"),
])
def test_damaged_gds_fails(tmp_path, change, message):
    path = draw_case(load("edge_pass"), tmp_path)
    rewrite_gds(path, change)
    result = run(path)
    assert result.returncode == 2
    assert "ERROR case: " in result.stdout
    assert message in result.stdout


def damage_record(data, damage):
    if damage == "no_match":
        del data["match"]
    elif damage == "unknown_group":
        data["match"] = [["A", "Z"]]
    elif damage == "grid":
        data["grid_nm"] = 10
    elif damage == "name_twice":
        data["units"].append({"name": "MA1", "group": "dummy", "row": 2, "index": 0})
    elif damage == "place_twice":
        data["units"][2]["index"] = data["units"][1]["index"]
    elif damage == "end_dummies_text":
        data["end_dummies"] = "false"
    else:
        raise ValueError(f"no record damage {damage}")
    return data


@pytest.mark.parametrize("damage,message", [
    ("truncated", "is not a readable record"),
    ("missing", "no such record"),
    ("no_match", "lacks a field of the record"),
    ("unknown_group", "needs two or more groups of the record"),
    ("grid", "is drawn on a 10 nm grid, not 5 nm"),
    ("name_twice", "lists a unit twice"),
    ("place_twice", "puts two units on the same place of a row"),
    ("end_dummies_text", "end_dummies must be true or false"),
])
def test_bad_record_fails(tmp_path, damage, message):
    path = draw_case(load("edge_pass"), tmp_path)
    record = path.with_suffix(".json")
    if damage == "truncated":
        record.write_text(record.read_text()[:60])
    elif damage == "missing":
        record.unlink()
    else:
        record.write_text(json.dumps(damage_record(json.loads(record.read_text()), damage)))
    result = run(path)
    assert result.returncode == 2
    assert result.stdout.splitlines()[-1].startswith("ERROR case:")
    assert message in result.stdout


# A GDS that disagrees with its record

def test_gds_shifted_from_its_record_fails(tmp_path):
    # Build the pair from a copy of the package with ccpair_shifted_b applied, as test_primitives does
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "wangaincell", copy / "wangaincell", ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(ROOT / "tests/faults/ccpair_shifted_b.patch")],
                             capture_output=True, text=True, timeout=60)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    script = ("from wangaincell.primitives import ccpair\n"
              "ccpair.draw('pair_p', 'sg13_lv_pmos', 2.0, 0.5, {'d': 'DA', 'g': 'GA', 's': 'SA'}, "
              f"{{'d': 'DB', 'g': 'GB', 's': 'SB'}}, build={str(tmp_path)!r})\n")
    print("drawing pair_p with every B unit 2 um to the right")
    drawn = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True, timeout=300,
                           env=dict(os.environ, PYTHONPATH=str(copy)))
    assert drawn.returncode == 0, drawn.stderr

    # Check the written GDS with the checker of this tree
    result = run(tmp_path / "gds" / "pair_p.gds", cell="pair_p")
    assert result.returncode == 1
    assert "match A B: centroids 2000.0 nm apart" in result.stdout
    assert result.stdout.splitlines()[-1] == "FAIL pair_p"
