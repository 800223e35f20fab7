"""N-well junctions of layouts and of the schematic."""

import difflib
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import gdsread
from wangaincell import build, pdk, wells
from wangaincell.primitives import ccpair

from spicetext import logical_lines, spice_number

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wells"
SCHEMATIC = ROOT / "cells" / "gaincell6.spice"
OP = ROOT / "benches" / "op.txt"

# ddnwpsub at xd = 0, typed from the kit's diodes.lib: doutcaparea_mod and doutcapcorner_mod
CJ, MJ, VJ = 70.13e-18, 0.3874, 0.3357
CJSW, MJSW, PHP = 471.3008e-18, 0.2842892, 0.6372219
CJSW_CORNER, MJSW_CORNER, PHP_CORNER, CORNER_UM = 389.8354e-18, 0.3029153, 0.51, 14.4

# Kit pmos PCell, by hand: 0.34 um of Activ outside each end gate, 0.38 um between fingers,
# NWell 0.31 um around the Activ, and Act.b of 0.21 um between units of one row
END_UM, INNER_UM, NWELL_UM, ACT_B_UM = 0.34, 0.38, 0.31, 0.21

# W3 of the design review, per half on S
W3_UNIT_FF, W3_MERGED_FF = 177.0, 62.0

# Comparisons of farads and square metres set abs=0, because pytest.approx otherwise passes
# any two values within 1e-12 of each other


def hand_farads(area_um2, perimeter_um, bias):
    area = CJ * area_um2 * (1 + bias / VJ) ** -MJ
    edge = CJSW * perimeter_um * (1 + bias / PHP) ** -MJSW
    corner = CJSW_CORNER * CORNER_UM * (1 + bias / PHP_CORNER) ** -MJSW_CORNER
    return area + edge + corner


def unit_activ(w, l, ng):
    """Width and height of one pmos unit's Activ, in um."""
    return 2 * END_UM + ng * l + (ng - 1) * INNER_UM, w / ng


def row_box(w, l, ng, count):
    """Width and height of the well of a row of equal units."""
    width, height = unit_activ(w, l, ng)
    return count * width + (count - 1) * ACT_B_UM + 2 * NWELL_UM, height + 2 * NWELL_UM


def run_wells(*arguments):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "wangaincell.wells", *map(str, arguments)], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr, flush=True)
    return result


# Layouts drawn here

def draw(path, nwells=(), ties=(), labels=(), p_ties=()):
    """A top cell of NWell boxes, n+ ties with a contact and Metal1, and Metal2 labels above Via1.

    Boxes are in um. A label (name, x, y) sits on a Metal2 pad joined by Via1 to a Metal1 pad.
    """
    layout = db.Layout()
    layout.dbu = pdk.DBU_UM
    top = layout.create_cell("wells_case")
    def nm(box):
        return [round(value * 1000) for value in box]

    for box in nwells:
        pdk.rect(top, "NWell", *nm(box))
    for box, implant in [(box, False) for box in ties] + [(box, True) for box in p_ties]:
        x1, y1, x2, y2 = nm(box)
        pdk.rect(top, "Activ", x1, y1, x2, y2)
        if implant:
            pdk.rect(top, "pSD", x1 - 30, y1 - 30, x2 + 30, y2 + 30)
        cx, cy = (x1 + x2) // 2, (y1 + y2) // 2
        pdk.rect(top, "Cont", cx - 80, cy - 80, cx + 80, cy + 80)
        pdk.rect(top, "Metal1", x1, y1, x2, y2)
    for name, x, y in labels:
        cx, cy = round(x * 1000), round(y * 1000)
        pdk.via(top, 1, cx, cy)
        pdk.port(top, "Metal2", name, db.Box(cx - 125, cy - 145, cx + 125, cy + 145))
    layout.write(str(path))
    return path


def rectangle(tmp_path, name="rect.gds"):
    """A 10 um by 6 um well with its tie joined by Metal1 to a label NW on Metal2."""
    path = tmp_path / name
    layout = db.Layout()
    layout.dbu = pdk.DBU_UM
    top = layout.create_cell("rect")
    pdk.rect(top, "NWell", 0, 0, 10000, 6000)
    pdk.rect(top, "Activ", 1000, 1000, 2000, 2000)
    pdk.rect(top, "Cont", 1420, 1420, 1580, 1580)
    pdk.rect(top, "Metal1", 1000, 1000, 8000, 2000)
    pdk.via(top, 1, 7500, 1500)
    pdk.port(top, "Metal2", "NW", db.Box(7375, 1355, 7625, 1645))
    layout.write(str(path))
    return path


# Junction model

def test_kit_terms_match_the_typed_values():
    junction = wells.read_junction()
    print(f"ddnwpsub from {junction.path}: {junction}", flush=True)
    assert junction.area == pytest.approx((CJ, MJ, VJ), rel=1e-12, abs=0)
    assert junction.edge == pytest.approx((CJSW, MJSW, PHP), rel=1e-12, abs=0)
    assert junction.corner == pytest.approx((CJSW_CORNER, MJSW_CORNER, PHP_CORNER), rel=1e-12, abs=0)
    assert junction.corner_um == 14.4


def test_capacitance_of_the_rectangle_by_hand():
    # 60 um2 and 32 um at 0.7 V: 2.720 fF of area, 12.216 fF of edge, 4.321 fF of corner
    terms = wells.capacitance(wells.read_junction(), 60.0, 32.0, 0.7)
    print(f"terms {terms}", flush=True)
    assert terms.area == pytest.approx(2.7196e-15, rel=1e-4, abs=0)
    assert terms.edge == pytest.approx(12.2161e-15, rel=1e-4, abs=0)
    assert terms.corner == pytest.approx(4.3210e-15, rel=1e-4, abs=0)
    assert terms.total == pytest.approx(hand_farads(60.0, 32.0, 0.7), rel=1e-9, abs=0)


@pytest.mark.parametrize("bias", [-1e-3, math.nan, math.inf, "0.7", None, True])
def test_capacitance_refuses_a_forward_or_missing_bias(bias):
    with pytest.raises(wells.WellError):
        wells.capacitance(wells.read_junction(), 60.0, 32.0, bias)


def test_capacitance_at_zero_bias_is_the_zero_bias_sum():
    terms = wells.capacitance(wells.read_junction(), 60.0, 32.0, 0.0)
    assert terms.total == pytest.approx(60 * CJ + 32 * CJSW + CORNER_UM * CJSW_CORNER, rel=1e-12, abs=0)


@pytest.mark.parametrize("area,perimeter", [(0.0, 32.0), (60.0, 0.0), (-1.0, 32.0)])
def test_capacitance_refuses_an_empty_well(area, perimeter):
    with pytest.raises(wells.WellError, match="positive"):
        wells.capacitance(wells.read_junction(), area, perimeter, 0.7)


@pytest.mark.parametrize("area,perimeter,expected", [(6.0, 10.0, (3.0, 2.0)), (60.0, 32.0, (10.0, 6.0)),
                                                      (4.0, 8.0, (2.0, 2.0))])
def test_sides_give_the_rectangle_longer_side_first(area, perimeter, expected):
    assert wells.sides(area, perimeter) == pytest.approx(expected)


def test_sides_refuse_an_area_past_the_square():
    wells.sides(4.0, 8.0)
    with pytest.raises(wells.WellError, match="no rectangle"):
        wells.sides(4.0001, 8.0)


def kit_diodes():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "diodes.lib"


@pytest.mark.parametrize("old,new,message", [
    ("+cj=70.13e-18\n", "", "lacks cj"),
    ("pj=mf*14.4", "pj=14.4", "pj=mf"),
    ("douteredge0 bn NWell dsubedge0_mod area=mf*pbs pj=mf*pbs", "douteredge0 bn NWell dsubedge0_mod area=mf*pbs pj=mf*pbs\n"
     "doutextra bn NWell dsubedge0_mod area=1", "tt"),
    ("+vj=0.3357", "+vj=0.33.57", "cannot evaluate"),
    ("doutcaparea bn NWell doutcaparea_mod area=mf*abus pj=mf*pbs", "doutcaparea bn NWell doutcaparea_mod area=abus pj=mf*pbs",
     "no longer"),
    (".subckt ddnwpsub NWell bn", ".subckt ddnwpsub_old NWell bn", "0 definitions"),
])
def test_a_changed_kit_junction_fails(tmp_path, old, new, message):
    text = kit_diodes().read_text()
    assert old in text
    if message == "tt":
        # A charged model among the other diodes of the subcircuit
        text = text.replace("+rs=10e3\n", "+rs=10e3\n+tt=1e-9\n", 1)
    else:
        text = text.replace(old, new, 1)
    path = tmp_path / "diodes.lib"
    path.write_text(text)
    with pytest.raises(wells.WellError, match=message):
        wells.read_junction(path)


def test_a_missing_kit_file_fails(tmp_path):
    with pytest.raises(wells.WellError, match="not found"):
        wells.read_junction(tmp_path / "diodes.lib")


# (a) A drawn rectangle by hand and in ngspice

def simulate(tmp_path, copy, cell, bias):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    models = kit_diodes().parent
    deck = tmp_path / "well.sp"
    deck.write_text(f"""well capacitance
.lib {models}/cornerDIO.lib dio_tt
.include {copy}
V1 nw 0 DC {bias} AC 1
X1 nw 0 {cell}
.control
ac lin 1 1meg 1meg
let c = -imag(i(v1))/(2*pi*1e6)
print c
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = re.search(r"^c = (\S+)", run.stdout, re.MULTILINE)
    if run.returncode != 0 or not found or re.search(r"(?im)^\s*error", run.stdout + run.stderr):
        pytest.fail(f"ngspice gave no capacitance:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    return float(found.group(1))


def test_rectangle_reads_back_as_drawn(tmp_path):
    found = wells.gds_wells(rectangle(tmp_path))
    print(found, flush=True)
    assert len(found) == 1
    assert found[0].net == "NW"
    assert found[0].area_um2 == pytest.approx(60.0, abs=1e-9)
    assert found[0].perimeter_um == pytest.approx(32.0, abs=1e-9)
    assert "rect at (5.000, 3.000) um" in found[0].source


@pytest.mark.parametrize("form", wells.FORMS)
def test_rectangle_in_ngspice_matches_the_hand_calculation(tmp_path, form):
    gds = rectangle(tmp_path)
    copy = tmp_path / "rect_wells.spice"
    result = run_wells("gds", gds, "--bias", 0.7, "--form", form, "--netlist", CASES / "rect.spice",
                       "--subckt", "rect", "--out", copy)
    assert result.returncode == 0
    hand = hand_farads(60.0, 32.0, 0.7)
    simulated = simulate(tmp_path, copy, "rect", 0.7)
    print(f"{form}: {hand * 1e15:.4f} fF by hand, {simulated * 1e15:.4f} fF in ngspice", flush=True)
    assert simulated == pytest.approx(hand, rel=0.01, abs=0)
    assert f"NW: 60.0000 um2, 32.0000 um, {hand * 1e15:.2f} fF" in result.stdout


# (b) to (e) Layouts that read as one well or fail

@pytest.mark.parametrize("second,area,perimeter", [((4.0, 0.0, 10.0, 6.0), 60.0, 32.0),
                                                   ((3.0, 0.0, 10.0, 6.0), 60.0, 32.0),
                                                   ((0.0, 6.0, 10.0, 8.0), 44.0, 36.0)])
def test_touching_or_overlapping_wells_read_as_one(tmp_path, second, area, perimeter):
    path = draw(tmp_path / "two.gds", nwells=[(0.0, 0.0, 4.0, 6.0), second], ties=[(1.0, 1.0, 2.0, 2.0)],
                labels=[("NW", 1.5, 1.5)])
    found = wells.gds_wells(path)
    print(found, flush=True)
    assert len(found) == 1 and found[0].net == "NW"
    assert found[0].area_um2 == pytest.approx(area, abs=1e-9)
    assert found[0].perimeter_um == pytest.approx(perimeter, abs=1e-9)


def test_wells_apart_read_as_two_on_one_net(tmp_path):
    path = draw(tmp_path / "apart.gds", nwells=[(0.0, 0.0, 4.0, 6.0), (4.62, 0.0, 10.0, 6.0)],
                ties=[(1.0, 1.0, 2.0, 2.0), (6.0, 1.0, 7.0, 2.0)], labels=[("NW", 1.5, 1.5), ("NW", 6.5, 1.5)])
    found = sorted(wells.gds_wells(path), key=lambda well: well.area_um2)
    assert [well.net for well in found] == ["NW", "NW"]
    assert [well.area_um2 for well in found] == pytest.approx([24.0, 32.28])
    assert [well.perimeter_um for well in found] == pytest.approx([20.0, 22.76])


@pytest.mark.parametrize("case,message", [
    ({"ties": [(1.0, 1.0, 2.0, 2.0)]}, "reaches no labelled net"),
    ({"ties": [(1.0, 1.0, 2.0, 2.0)], "labels": [("NW", 8.0, 4.0)]}, "reaches no labelled net"),
    ({"labels": [("NW", 1.5, 1.5)]}, "has no n\\+ tie"),
    ({"p_ties": [(1.0, 1.0, 2.0, 2.0)], "labels": [("NW", 1.5, 1.5)]}, "has no n\\+ tie"),
    ({"ties": [(1.0, 1.0, 2.0, 2.0), (3.0, 1.0, 4.0, 2.0)], "labels": [("A", 1.5, 1.5), ("B", 3.5, 1.5)]},
     "labelled A and B"),
])
def test_a_well_on_no_single_net_fails(tmp_path, case, message):
    path = draw(tmp_path / "bad.gds", nwells=[(0.0, 0.0, 10.0, 6.0)], **case)
    with pytest.raises(wells.WellError, match=message):
        wells.gds_wells(path)
    result = run_wells("gds", path, "--bias", 0.7)
    assert result.returncode == 2 and re.search(message, result.stderr)


def test_a_cell_without_nwell_fails(tmp_path):
    path = draw(tmp_path / "bare.gds", ties=[(1.0, 1.0, 2.0, 2.0)], labels=[("NW", 1.5, 1.5)])
    with pytest.raises(wells.WellError, match="has no NWell"):
        wells.gds_wells(path)
    assert run_wells("gds", path, "--bias", 0.7).returncode == 2


def test_garbled_truncated_or_missing_files_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is no stream file\n" * 20)
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(rectangle(tmp_path).read_bytes()[:150])
    missing = tmp_path / "missing.gds"
    for path in (garbled, truncated, missing):
        print(f"reading {path.name}", flush=True)
        with pytest.raises(wells.WellError):
            wells.gds_wells(path)
        result = run_wells("gds", path, "--bias", 0.7)
        assert result.returncode == 2 and result.stderr.startswith("wells: ")


def test_an_unknown_cell_fails(tmp_path):
    with pytest.raises(wells.WellError, match="no cell nokit"):
        wells.gds_wells(rectangle(tmp_path), "nokit")


# ccpair_m3 as built

@pytest.fixture(scope="module")
def follower_pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ccpair")
    print(f"building ccpair_m3 in {folder}", flush=True)
    ccpair.draw("ccpair_m3", "sg13_lv_pmos", build.M3_UNIT_W, build.M3_UNIT_L,
                {"d": "D3P", "g": "INP", "s": "SP"}, {"d": "D3N", "g": "INN", "s": "SN"}, dummy="VDD", build=folder)
    return folder


def test_follower_pair_wells_against_hand_and_second_reader(follower_pair):
    path = follower_pair / "gds" / "ccpair_m3.gds"
    found = wells.gds_wells(path)
    for well in found:
        print(f"{well.net} {well.area_um2:.4f} um2 {well.perimeter_um:.4f} um {well.source}", flush=True)

    # Tie 1.0 um, 0.45 um to the unit's Activ of 1.18 um, and 0.31 um of well on each side
    width, height = 0.31 + 1.0 + 0.45 + 1.18 + 0.31, 4.0 + 0.62
    assert sorted(well.net for well in found) == ["SN"] * 4 + ["SP"] * 4 + ["VDD"] * 4
    assert all(well.area_um2 == pytest.approx(width * height) for well in found)
    assert all(well.perimeter_um == pytest.approx(2 * (width + height)) for well in found)

    # The test reader finds the same nets at the same places
    other = gdsread.wells(path)
    centres = [re.search(r"at \((\S+), (\S+)\) um", well.source).groups() for well in found]
    assert sorted((well.x_nm, well.y_nm, well.net) for well in other) == sorted(
        (round(float(x) * 1000), round(float(y) * 1000), well.net) for well, (x, y) in zip(found, centres))


def test_follower_pair_copy_adds_its_signal_wells(follower_pair, tmp_path):
    copy = tmp_path / "ccpair_m3_wells.spice"
    netlist = follower_pair / "netlist" / "ccpair_m3.spice"
    result = run_wells("gds", follower_pair / "gds" / "ccpair_m3.gds", "--bias", 0.7, "--netlist", netlist,
                       "--out", copy)
    assert result.returncode == 0
    added = [tokens for tokens in logical_lines(copy.read_text()) if tokens[0].startswith("XNW")]
    assert sorted(tokens[1] for tokens in added) == ["SN"] * 4 + ["SP"] * 4
    assert all(tokens[1] == tokens[2] and tokens[3:5] == ["VSS", "isolbox"] for tokens in added)
    assert result.stdout.count("on a supply, no instance") == 4


# Schematic wells

def test_unit_rows_of_the_kit_pcell_match_the_hand_sizes():
    units = wells.Units()
    for w, l, ng, count in [(8.0, 0.5, 2, 1), (8.0, 0.5, 2, 3), (10.0, 0.13, 2, 7), (5.0, 0.13, 2, 1),
                            (4.0, 0.5, 1, 2)]:
        device = wells.Device("XT", "S", w, l, ng, count)
        region = wells.row_well(units, [device] * count)
        width, height = row_box(w, l, ng, count)
        print(f"w={w} l={l} ng={ng} x{count}: {region.bbox()} against {width:.3f} by {height:.3f} um", flush=True)
        assert region.count() == 1
        assert region.area() * 1e-6 == pytest.approx(width * height, abs=1e-6)
        assert region.perimeter() * 1e-3 == pytest.approx(2 * (width + height), abs=1e-6)


def test_act_b_is_the_kit_rule():
    rules = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
    values = json.loads((rules / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert wells.ACTIV_SPACE_NM == round(values["Act_b"] * 1000)
    assert NWELL_UM == values["NW_c"] and ACT_B_UM == values["Act_b"]


def test_rows_of_unequal_units_join_across_the_gap():
    units = wells.Units()
    tall, short = wells.Device("XA", "S", 10.0, 0.13, 2, 1), wells.Device("XB", "S", 5.0, 0.13, 2, 1)
    for members in ([tall, short], [short, tall]):
        region = wells.row_well(units, members)
        assert region.count() == 1
        # Two wells of 1.94 um wide, 0.41 um overlapped, one 5.62 um and one 3.12 um tall
        assert region.area() * 1e-6 == pytest.approx(1.94 * 5.62 + 1.94 * 3.12 - 0.41 * 3.12, abs=1e-6)


def rest_voltage():
    """S at rest at tt, the mean over the codes, read from the printout by its own pattern."""
    values = [float(found) for found in re.findall(r"^op tt code=\S+: .*?\bv_s=([0-9.eE+-]+)", OP.read_text(),
                                                    re.MULTILINE)]
    assert len(values) == 5
    return sum(values) / len(values)


def test_rest_bias_is_read_from_the_op_printout():
    bias, origin = wells.rest_bias()
    print(f"{bias:.5f} V from {origin}", flush=True)
    assert bias == pytest.approx(rest_voltage(), abs=1e-9)


@pytest.mark.parametrize("case", ["truncated.txt", "nan_value.txt", "missing_corner.txt"])
def test_rest_bias_fails_on_a_broken_printout(case):
    with pytest.raises(wells.WellError):
        wells.rest_bias(ROOT / "tests" / "cases" / "op" / case)


def test_rest_bias_fails_without_a_printout(tmp_path):
    with pytest.raises(wells.WellError, match="not found"):
        wells.rest_bias(tmp_path / "op.txt")


# Hand sizes of each grouping of gc6_half: (net, well width and height in um) per well
M3_SIZE, SWITCH_SIZE, TAP_SIZE = (8.0, 0.5, 2), (10.0, 0.13, 2), (5.0, 0.13, 2)
HAND = {
    "unit": [("S", row_box(*M3_SIZE, 1))] * 8 + [("S", row_box(*SWITCH_SIZE, 1))] * 7
            + [(tap, row_box(*TAP_SIZE, 1)) for tap in ("T2", "T3", "T4")],
    "merged": [("S", row_box(*M3_SIZE, 3))] * 2 + [("S", row_box(*M3_SIZE, 2)), ("S", row_box(*SWITCH_SIZE, 7))]
              + [(tap, row_box(*TAP_SIZE, 1)) for tap in ("T2", "T3", "T4")],
}


@pytest.fixture(scope="module")
def grouped():
    text = SCHEMATIC.read_text()
    units = wells.Units()
    return {grouping: wells.schematic_wells(text, grouping, units=units) for grouping in wells.GROUPINGS}


@pytest.mark.parametrize("grouping", wells.GROUPINGS)
def test_half_totals_against_a_hand_sum(grouped, grouping):
    found, supply = grouped[grouping]
    bias = rest_voltage()
    junction = wells.read_junction()
    assert sorted(device.name for device in supply) == ["XM7", "XM8", "XMIB1", "XMIT"]
    assert sorted((well.net, round(well.area_um2, 6), round(well.perimeter_um, 6)) for well in found) == sorted(
        (net, round(width * height, 6), round(2 * (width + height), 6)) for net, (width, height) in HAND[grouping])

    for net in ("S", "T2", "T3", "T4"):
        hand = sum(hand_farads(width * height, 2 * (width + height), bias)
                   for held, (width, height) in HAND[grouping] if held == net)
        total = sum(wells.capacitance(junction, well.area_um2, well.perimeter_um, bias).total
                    for well in found if well.net == net)
        count = sum(1 for well in found if well.net == net)
        area = sum(well.area_um2 for well in found if well.net == net)
        perimeter = sum(well.perimeter_um for well in found if well.net == net)
        print(f"{grouping} {net}: {count} wells, {area:.3f} um2, {perimeter:.3f} um, {total * 1e15:.2f} fF "
              f"at {bias:.4f} V, hand {hand * 1e15:.2f} fF", flush=True)
        assert total == pytest.approx(hand, rel=1e-9, abs=0)

    # Against W3 of the design review, reported and not held
    on_s = sum(hand_farads(width * height, 2 * (width + height), bias)
               for held, (width, height) in HAND[grouping] if held == "S")
    corners = sum(1 for held, _ in HAND[grouping] if held == "S") * CJSW_CORNER * CORNER_UM * (
        1 + bias / PHP_CORNER) ** -MJSW_CORNER
    review = W3_UNIT_FF if grouping == "unit" else W3_MERGED_FF
    print(f"{grouping} on S: {on_s * 1e15:.1f} fF ({(on_s - corners) * 1e15:.1f} fF by area and edge) against "
          f"{review:g} fF in W3, {on_s * 1e15 - review:+.1f} fF", flush=True)


def test_merged_grouping_places_each_unit_once(grouped):
    found, _ = grouped["merged"]
    sources = [well.source for well in found]
    assert sources[0].startswith("M3 row 1: XM3 units 1 to 3 of 8")
    assert sources[1].startswith("M3 row 2: XM3 units 4 to 6 of 8")
    assert sources[2].startswith("M3 row 3: XM3 units 7 to 8 of 8")
    assert sources[3].startswith("switches on S: XSW1 unit 1 of 1, XBY2 unit 1 of 1, XBY3 unit 1 of 1, "
                                 "XBY4 units 1 to 4 of 4")


def test_unknown_grouping_or_subckt_fails():
    text = SCHEMATIC.read_text()
    with pytest.raises(wells.WellError, match="unknown grouping"):
        wells.schematic_wells(text, "nokit")
    with pytest.raises(wells.WellError, match="names no wells of gc6_bias"):
        wells.schematic_wells(text, "merged", "gc6_bias")
    with pytest.raises(wells.WellError, match="no subcircuit nokit"):
        wells.schematic_wells(text, "unit", "nokit")


@pytest.mark.parametrize("case,message", [
    ("extra_switch.spice", "does not name XSW5"),
    ("m3_nine.spice", "places 8 units of XM3, which has m=9"),
    ("m3_seven.spice", "places 8 units of XM3, which has m=7"),
    ("no_by3.spice", "names XBY3"),
    ("by2_on_t2.spice", "joins bulks on S, T2"),
])
def test_merged_grouping_refuses_a_schematic_it_does_not_fit(case, message):
    text = (CASES / case).read_text()
    with pytest.raises(wells.WellError, match=message):
        wells.schematic_wells(text, "merged")
    if case in ("extra_switch.spice", "m3_nine.spice"):
        found, _ = wells.schematic_wells(text, "unit")
        assert len(found) == 19


@pytest.mark.parametrize("case,message", [
    ("sw3_expression.spice", "w of XSW3"),
    ("sw4_half_finger.spice", "ng of XSW4 must be a whole number"),
    ("no_ends.spice", "no .ends"),
])
def test_unreadable_devices_fail(case, message):
    with pytest.raises(wells.WellError, match=message):
        wells.schematic_wells((CASES / case).read_text(), "unit")


# (g) The bench copy of the schematic

def copy_of(tmp_path, grouping, form="ddnwpsub", schematic=SCHEMATIC):
    out = tmp_path / f"{grouping}.{form}.spice"
    result = run_wells("schematic", "--grouping", grouping, "--form", form, "--schematic", schematic, "--out", out)
    return result, out


@pytest.mark.parametrize("grouping", wells.GROUPINGS)
def test_copy_adds_one_junction_per_well_and_nothing_else(tmp_path, grouped, grouping):
    result, out = copy_of(tmp_path, grouping)
    assert result.returncode == 0
    found, _ = grouped[grouping]
    original, copy = SCHEMATIC.read_text().splitlines(), out.read_text().splitlines()

    # Only added lines: the header, and a comment and the junctions ahead of gc6_half's .ends
    diff = [line for line in difflib.unified_diff(original, copy, lineterm="", n=0)
            if not line.startswith(("---", "+++", "@@"))]
    assert not [line for line in diff if line.startswith("-")]
    added = [line[1:] for line in diff]
    assert added[0].startswith("* written by python -m wangaincell.wells schematic --grouping ")
    assert added[1].startswith("* n-well junctions")
    assert len(added) == 2 + len(found)
    ends = copy.index(".ends gc6_half")
    assert copy[ends - len(found):ends] == added[2:]
    assert copy[ends - len(found) - 1] == added[1]

    # Each junction on its well's net, with the well's area and perimeter
    junctions = [logical_lines(line)[0] for line in added[2:]]
    for index, (tokens, well) in enumerate(zip(junctions, found), start=1):
        assert tokens[:4] == [f"XNW{index}", well.net, "VSS", "ddnwpsub"]
        values = {key: spice_number(value) for key, value in (token.split("=") for token in tokens[4:])}
        assert sorted(values) == ["ab", "l", "pb", "w"]
        assert values["ab"] == pytest.approx(well.area_um2 * 1e-12, rel=1e-9, abs=0)
        assert values["pb"] == pytest.approx(well.perimeter_um * 1e-6, rel=1e-9, abs=0)
        assert values["l"] * values["w"] == pytest.approx(values["ab"], rel=1e-5, abs=0)
        assert 2 * (values["l"] + values["w"]) == pytest.approx(values["pb"], rel=1e-6, abs=0)
        assert added[1 + index].split(" $ ", 1)[1] == well.source

    # One printed line per well, with its source, and the total per net
    printed = [line for line in result.stdout.splitlines() if re.match(r"wells: (S|T\d): ", line)]
    assert len(printed) == len(found)
    assert all(f"XNW{index} " in line and line.endswith(well.source)
               for index, (line, well) in enumerate(zip(printed, found), start=1))
    assert re.search(r"^wells: net S: \d+ wells, ", result.stdout, re.MULTILINE)
    assert "XMIB1 (10 units) has its bulk on VDD, no instance" in result.stdout


def test_isolbox_copy_ties_the_inner_well_to_the_n_well(tmp_path):
    result, out = copy_of(tmp_path, "merged", "isolbox")
    assert result.returncode == 0
    added = [tokens for tokens in logical_lines(out.read_text()) if tokens[0].startswith("XNW")]
    assert len(added) == 7
    for tokens in added:
        assert tokens[1] == tokens[2] and tokens[3] == "VSS" and tokens[4] == "isolbox"
        values = dict(token.split("=") for token in tokens[5:])
        assert values["aw"] == values["ab"] and values["pw"] == values["pb"]


@pytest.mark.parametrize("case,message", [
    ("clash_element.spice", "already holds the element XNW3"),
    ("clash_net.spice", "already holds the net XNW1"),
    ("no_vss.spice", "has no net VSS"),
])
def test_copy_refuses_a_name_it_cannot_add(tmp_path, case, message):
    result, out = copy_of(tmp_path, "merged", schematic=CASES / case)
    assert result.returncode == 2 and message in result.stderr
    assert not out.exists()
    with pytest.raises(wells.WellError, match=message):
        wells.well_copy((CASES / case).read_text(), "gc6_half",
                        wells.schematic_wells((CASES / case).read_text(), "merged")[0], "* header")


def test_copy_of_the_small_half_keeps_the_order_of_the_wells(tmp_path):
    result, out = copy_of(tmp_path, "merged", schematic=CASES / "small_half.spice")
    assert result.returncode == 0
    nets = [tokens[1] for tokens in logical_lines(out.read_text()) if tokens[0].startswith("XNW")]
    assert nets == ["S", "S", "S", "S", "T2", "T3", "T4"]


def test_copy_refuses_a_well_on_a_net_the_subckt_lacks():
    well = wells.Well("NOKIT", 60.0, 32.0, "drawn by the test")
    with pytest.raises(wells.WellError, match="has no net NOKIT"):
        wells.well_copy((CASES / "rect.spice").read_text(), "rect", [well], "* header")


def test_copy_leaves_supply_wells_out():
    text = (CASES / "rect.spice").read_text()
    supply = wells.Well("VDD", 60.0, 32.0, "drawn by the test")
    copy, added = wells.well_copy(text, "rect", [supply], "* header")
    assert added == []
    assert not [tokens for tokens in logical_lines(copy) if tokens[0].startswith("XNW")]


def test_missing_schematic_fails(tmp_path):
    result, out = copy_of(tmp_path, "unit", schematic=tmp_path / "gaincell6.spice")
    assert result.returncode == 2 and "not found" in result.stderr


def test_command_fails_without_its_op_printout(tmp_path):
    out = tmp_path / "copy.spice"
    result = run_wells("schematic", "--grouping", "unit", "--op", tmp_path / "op.txt", "--out", out)
    assert result.returncode == 2 and "not found" in result.stderr
    assert not out.exists()


def test_gds_copy_needs_an_output(tmp_path):
    result = run_wells("gds", rectangle(tmp_path), "--bias", 0.7, "--netlist", CASES / "rect.spice", "--subckt", "rect")
    assert result.returncode == 2 and "--netlist needs --out" in result.stderr


# The well copy of the budget, as make budget writes it

@pytest.mark.parametrize("grouping", wells.GROUPINGS)
def test_budget_well_copy_holds_the_wiring_and_the_wells(tmp_path, grouped, grouping):
    wiring = tmp_path / "wiring.spice"
    budget = subprocess.run([sys.executable, "-m", "wangaincell.budget", "--out", wiring], cwd=ROOT,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True, timeout=60)
    assert budget.returncode == 0, budget.stderr
    result, out = copy_of(tmp_path, grouping, "isolbox", wiring)
    assert result.returncode == 0
    found, _ = grouped[grouping]

    # Every wiring element and every well junction in the half, each once
    half = out.read_text().split(".subckt gc6_half", 1)[1].split(".ends gc6_half", 1)[0]
    elements = [tokens for tokens in logical_lines(half) if tokens[0][0] in "XCR"]
    names = [tokens[0] for tokens in elements]
    wiring_names = ["CWD3", "CWS", "CWMD", "CWT2", "CWT3", "CWT4", "CWOUT", "CWG", "RWCEN"]
    assert all(names.count(name) == 1 for name in wiring_names), names
    junctions = [tokens for tokens in elements if tokens[0].startswith("XNW")]
    assert [tokens[1] for tokens in junctions] == [well.net for well in found]
    on_s = sum(1 for well in found if well.net == "S")
    print(f"{grouping}: {len(junctions)} junctions, {on_s} on S, beside the wiring of {len(wiring_names)} elements",
          flush=True)
    assert on_s == {"unit": 15, "merged": 4}[grouping]
