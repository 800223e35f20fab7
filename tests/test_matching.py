"""Matching checker."""

import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from wangaincell import pdk

CASES = Path(__file__).resolve().parent / "cases" / "matching"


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


def run(path, *extra):
    result = subprocess.run([sys.executable, "-m", "wangaincell.checks.matching", str(path), "case", *extra],
                            capture_output=True, text=True, timeout=120)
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


# End dummies and the pitch of each row

@pytest.mark.parametrize("dummy,side", [("MD1", "left"), ("MD4", "right")])
def test_missing_end_dummy_fails(tmp_path, dummy, side):
    case = load("edge_pass")
    del case["placements"][dummy]
    result = run(draw_case(case, tmp_path))
    assert result.returncode == 1
    assert f"{side} end dummy {dummy} is missing" in result.stdout


def test_dummy_away_from_the_end_fails(tmp_path):
    case = load("edge_pass")
    case["placements"]["MD2"] = [1500, 0, "r0"]
    result = run(draw_case(case, tmp_path))
    assert result.returncode == 1
    assert "right end dummy MD2 is not at the end of its row" in result.stdout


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


@pytest.mark.parametrize("damage", ["truncated", "missing", "no_match", "unknown_group"])
def test_bad_record_fails(tmp_path, damage):
    path = draw_case(load("edge_pass"), tmp_path)
    record = path.with_suffix(".json")
    if damage == "truncated":
        record.write_text(record.read_text()[:60])
    elif damage == "missing":
        record.unlink()
    elif damage == "no_match":
        data = json.loads(record.read_text())
        del data["match"]
        record.write_text(json.dumps(data))
    else:
        data = json.loads(record.read_text())
        data["match"] = [["A", "Z"]]
        record.write_text(json.dumps(data))
    result = run(path)
    assert result.returncode == 2
    assert result.stdout.splitlines()[-1].startswith("ERROR case:")
