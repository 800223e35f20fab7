"""Switched MIM bank."""

import json
import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from wangaincell import build, pdk
from wangaincell.pdk import LayoutError
from wangaincell.primitives import mimbank

import gdsread

ROOT = Path(__file__).resolve().parents[1]
CONTROLS = {"CB1": (150, 200), "CB2": (150, 200), "CB3": (150, 260), "CB4": (300, 130)}
LETTERS = {"CB1": "A", "CB2": "B", "CB3": "C", "CB4": "F"}

# Group of each unit CC1 to CC14 in the order of gc6_half
NUMBERED = ["CB3"] + ["CB2"] * 4 + ["CB1"] * 8 + ["CB4"]

# Plate of 7 + 2 * 0.6 um with 1 um between plates, MIM centres at 3.5 + 9.2 k um.
# The 2 by 7 array is centred on its fourth column and halfway between its rows.
PITCH_NM = 9200
COLUMNS, ROWS = 7, 2
CENTRE_X = 3500 + 3 * PITCH_NM
CENTRE_Y = 3500 + 0.5 * PITCH_NM

# A bank with one fixed unit on VSS, in a 4 by 4 array, to cover the unswitched plate
FIXED_GROUPS = [
    {"name": "CB3", "units": 1, "switch": (0.15, 0.13), "letter": "C"},
    {"name": "CB2", "units": 4, "switch": (0.15, 0.13), "letter": "B"},
    {"name": "CB1", "units": 10, "switch": (0.3, 0.13), "letter": "A"},
    {"name": "CD3", "units": 1, "switch": None, "letter": "F"},
]
FIXED_CENTRE = 3500 + 1.5 * PITCH_NM


@pytest.fixture(scope="module")
def bank(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bank")
    print(f"drawing mimbank_d3 in {folder}")
    mimbank.draw("mimbank_d3", build.CAP_UNIT_UM, build.CAP_UNIT_UM, build.BANK_GROUPS, build=folder)
    return folder


@pytest.fixture(scope="module")
def drawn(bank):
    plates, gates = gdsread.bank_units(bank / "gds" / "mimbank_d3.gds")
    print(f"read {len(plates)} MIM plates and {len(gates)} gates back")
    return plates, gates


@pytest.fixture(scope="module")
def fixed_bank(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fixed")
    print(f"drawing fixed_bank in {folder}")
    mimbank.draw("fixed_bank", build.CAP_UNIT_UM, build.CAP_UNIT_UM, FIXED_GROUPS, build=folder)
    return folder


def switch_of(plate, gates):
    """Every gate with a side on the plate's bottom net."""
    return [gate for gate in gates if plate.bottom in (gate.left, gate.right)]


def groups_of(plates, gates, fixed="VSS"):
    """Group of each plate as the layout draws it: its switch's gate net, or fixed on VSS."""
    found = {}
    for plate in plates:
        if plate.bottom == "VSS":
            found[plate] = fixed
        else:
            switches = switch_of(plate, gates)
            found[plate] = switches[0].gate if len(switches) == 1 else "?"
    return found


def centroid(plates, groups, name):
    members = [plate for plate in plates if groups[plate] == name]
    return (sum(plate.x_nm for plate in members) / len(members),
            sum(plate.y_nm for plate in members) / len(members))


def named_units(path):
    """Place of the MIM centre of each unit named in the GDS."""
    layout = db.Layout()
    layout.read(str(path))
    named = {}
    for instance in layout.top_cell().each_inst():
        name = instance.property(pdk.UNIT_PROPERTY)
        if name is not None:
            assert instance.cell.name.startswith("cmim"), instance.cell.name
            assert name not in named, name
            named[name] = (instance.trans.disp.x + 3500, instance.trans.disp.y + 3500)
    return named


# Drawn bank, read back from the GDS

def test_fourteen_plates_of_seven_um_on_d3(drawn):
    plates, _ = drawn
    assert len(plates) == 14
    assert {(plate.width_nm, plate.length_nm) for plate in plates} == {(7000, 7000)}
    assert {plate.top for plate in plates} == {"D3"}
    assert len({(plate.x_nm, plate.y_nm) for plate in plates}) == 14


def test_regular_array(drawn):
    plates, _ = drawn
    assert sorted({plate.x_nm for plate in plates}) == [3500 + PITCH_NM * k for k in range(COLUMNS)]
    assert sorted({plate.y_nm for plate in plates}) == [3500 + PITCH_NM * k for k in range(ROWS)]


def test_each_plate_reaches_only_its_own_drain(drawn):
    plates, gates = drawn
    bottoms = [plate.bottom for plate in plates]
    assert len(bottoms) == 14 and len(set(bottoms)) == 14
    for plate in plates:
        print(f"plate at {plate.x_nm}, {plate.y_nm} nm on {plate.bottom}")
        assert plate.bottom.startswith("$"), plate
        assert plate.diffusions == 1, plate
        switches = switch_of(plate, gates)
        assert len(switches) == 1, (plate, switches)
        switch = switches[0]
        assert {switch.left, switch.right} == {plate.bottom, "VSS"}, switch
        assert switch.gate in CONTROLS, switch

        # The switch sits under its own bottom plate, 8.2 um square
        assert abs(switch.x_nm - plate.x_nm) < 4100 and abs(switch.y_nm - plate.y_nm) < 4100, switch


def test_bridged_plates_are_seen(bank, tmp_path):
    # Join the bottom plates of the first two units on Metal5 in a copy of the GDS
    layout = db.Layout()
    layout.read(str(bank / "gds" / "mimbank_d3.gds"))
    layout.top_cell().shapes(layout.layer(*pdk.LAYERS["Metal5"])).insert(db.Box(7500, 3000, 8700, 4000))
    layout.write(str(tmp_path / "bridged.gds"))
    plates, gates = gdsread.bank_units(tmp_path / "bridged.gds")
    first, second = plates[0], plates[1]
    print(f"bridged plates on {first.bottom} and {second.bottom}")
    assert first.bottom == second.bottom
    assert first.diffusions == second.diffusions == 2
    assert len(switch_of(first, gates)) == 2


def test_no_plate_is_fixed(drawn):
    plates, gates = drawn
    fixed = [plate for plate in plates if plate.bottom == "VSS"]
    assert fixed == []
    assert len(gates) == 14
    assert {plate.bottom for plate in plates} == {side for gate in gates for side in (gate.left, gate.right)} - {"VSS"}


def test_switch_sizes_from_the_drawn_gates(drawn):
    _, gates = drawn
    counts = {name: 0 for name in CONTROLS}
    for gate in gates:
        assert (gate.width_nm, gate.length_nm) == CONTROLS[gate.gate], gate
        counts[gate.gate] += 1
    assert counts == {"CB1": 8, "CB2": 4, "CB3": 1, "CB4": 1}


def test_centroids_of_cb1_and_cb2_coincide(drawn):
    plates, gates = drawn
    groups = groups_of(plates, gates)
    first, second = centroid(plates, groups, "CB1"), centroid(plates, groups, "CB2")
    print(f"CB1 at {first}, CB2 at {second} nm")
    assert abs(first[0] - second[0]) <= pdk.GRID_NM and abs(first[1] - second[1]) <= pdk.GRID_NM

    # Both sit on the centre of the 2 by 7 array, 3.5 + 3 * 9.2 = 31.1 um in x and 3.5 + 4.6 = 8.1 um in y
    assert first == pytest.approx((CENTRE_X, CENTRE_Y))
    assert second == pytest.approx((CENTRE_X, CENTRE_Y))


def test_placement_of_the_groups(drawn):
    plates, gates = drawn
    groups = groups_of(plates, gates)

    # Read the rows from the bottom, each left to right
    rows = ["".join(LETTERS.get(groups[plate], "?") for plate in plates if plate.y_nm == y)
            for y in sorted({plate.y_nm for plate in plates})]
    print(f"rows from the bottom: {' '.join(rows)}")
    assert rows == ["AABBAAC", "FAABBAA"]

    # CB2 holds the middle column and no place farther out than CB1
    middle = [plate for plate in plates if plate.x_nm == CENTRE_X]
    assert {groups[plate] for plate in middle} == {"CB2"} and len(middle) == 2
    distance = {plate: math.hypot(plate.x_nm - CENTRE_X, plate.y_nm - CENTRE_Y) for plate in plates}
    inner = [distance[plate] for plate in plates if groups[plate] == "CB2"]
    outer = [distance[plate] for plate in plates if groups[plate] == "CB1"]
    assert len(inner) == 4 and len(outer) == 8
    assert max(inner) <= min(outer)

    # The singles CB3 and CB4 sit in opposite corners
    corners = {(x, y) for x in (3500, 3500 + (COLUMNS - 1) * PITCH_NM)
               for y in (3500, 3500 + (ROWS - 1) * PITCH_NM)}
    singles = [plate for plate in plates if groups[plate] in ("CB3", "CB4")]
    assert sorted(groups[plate] for plate in singles) == ["CB3", "CB4"]
    assert {(plate.x_nm, plate.y_nm) for plate in singles} <= corners
    assert (singles[0].x_nm + singles[1].x_nm) / 2 == CENTRE_X
    assert (singles[0].y_nm + singles[1].y_nm) / 2 == CENTRE_Y


def test_named_units_agree_with_the_drawn_groups(bank, drawn):
    plates, gates = drawn
    groups = groups_of(plates, gates)
    by_place = {(plate.x_nm, plate.y_nm): plate for plate in plates}
    named = named_units(bank / "gds" / "mimbank_d3.gds")
    assert set(named) == {f"CC{k}" for k in range(1, 15)}

    # Each unit is numbered as gc6_half numbers it
    for number, group in enumerate(NUMBERED, 1):
        assert groups[by_place[named[f"CC{number}"]]] == group, number

    # The record gives only the membership, which must be what the layout connects
    record = json.loads((bank / "gds" / "mimbank_d3.json").read_text())
    assert record["match"] == [["CB1", "CB2"]] and record["end_dummies"] is False
    assert len(record["rows"]) == ROWS and {len(row) for row in record["rows"]} == {COLUMNS}
    assert len(record["units"]) == 14
    for unit in record["units"]:
        assert groups[by_place[named[unit["name"]]]] == unit["group"], unit


def test_ports_are_labelled_on_metal(bank):
    extraction = gdsread.Extraction(bank / "gds" / "mimbank_d3.gds")
    assert extraction.labels() == {"D3", "CB1", "CB2", "CB3", "CB4", "VSS"}
    for name in extraction.labels():
        assert extraction.label_nets(name) == 1, name


def test_every_unit_tie_reaches_vss_through_contacts(bank):
    found = gdsread.ties(bank / "gds" / "mimbank_d3.gds")
    print(f"mimbank_d3: {len(found)} ties, {sum(tie.contacts for tie in found)} contacts")
    assert len(found) == 14
    for tie in found:
        assert (tie.kind, tie.net, tie.metal) == ("p", "VSS", {"VSS"}), tie


def test_geometry_on_grid(bank):
    assert gdsread.off_grid_points(bank / "gds" / "mimbank_d3.gds") == 0


# Netlist against the schematic

def devices(text, pattern):
    """Devices of the matching lines in order, as (name, nets, model, w, l), with m=1 and ng=1 dropped."""
    found = []
    for line in text.splitlines():
        if not re.match(pattern, line):
            continue
        words = line.split()
        model = next(word for word in words if word in ("cap_cmim", "sg13_lv_nmos"))
        at = words.index(model)
        params = dict(word.split("=") for word in words[at + 1:])
        assert params.pop("m", "1") == "1" and params.pop("ng", "1") == "1", line
        found.append((words[0], tuple(words[1:at]), model, float(params.pop("w").rstrip("u")),
                      float(params.pop("l").rstrip("u"))))
        assert not params, line
    return found


def test_netlist_matches_gc6_half(bank):
    schematic = (ROOT / "cells" / "gaincell6.spice").read_text()
    half = re.search(r"^\.subckt gc6_half .*?^\.ends gc6_half", schematic, re.M | re.S).group(0)
    expected = devices(half, r"X(CD3|CC\d+|SC\d+) ")
    written = (bank / "netlist" / "mimbank_d3.spice").read_text()
    assert ".subckt mimbank_d3 D3 CB1 CB2 CB3 CB4 VSS" in written
    found = devices(written, r"X")
    print(f"{len(found)} devices written, {len(expected)} in gc6_half")
    assert len(expected) == 28
    assert [name for name, *_ in expected] == [f"X{kind}{k}" for k in range(1, 15) for kind in ("CC", "SC")]
    assert found == expected

    # Each control and VSS come in through ports of the half, and D3 is its own node
    ports = half.splitlines()[0].split()[2:]
    assert {"CB1", "CB2", "CB3", "CB4", "VSS"} <= set(ports) and "D3" not in ports, ports


def test_cap_line_in_the_kit_form():
    from wangaincell.netlist import Subckt
    netlist = Subckt("one", ["A", "B"])
    netlist.cap("C1", "A", "B", 7.0, 6.5)
    assert "XC1 A B cap_cmim w=7u l=6.5u m=1" in netlist.text()


# Bank with a fixed unit, read back from the GDS

def test_fixed_plate_is_taken_to_vss(fixed_bank):
    path = fixed_bank / "gds" / "fixed_bank.gds"
    plates, gates = gdsread.bank_units(path)
    print(f"read {len(plates)} MIM plates and {len(gates)} gates back")
    assert len(plates) == 16 and len(gates) == 15
    assert {plate.top for plate in plates} == {"D3"}
    fixed = [plate for plate in plates if plate.bottom == "VSS"]
    assert len(fixed) == 1

    # Each other plate has a switch of its own
    switched = [plate for plate in plates if plate.bottom != "VSS"]
    assert len({plate.bottom for plate in switched}) == 15
    for plate in switched:
        assert plate.bottom.startswith("$") and plate.diffusions == 1, plate
        assert len(switch_of(plate, gates)) == 1, plate

    # The fixed plate is the unit named CD3, opposite CB3
    groups = groups_of(plates, gates, fixed="CD3")
    named = named_units(path)
    assert set(named) == {"CD3"} | {f"CC{k}" for k in range(1, 16)}
    assert named["CD3"] == (fixed[0].x_nm, fixed[0].y_nm)
    singles = [plate for plate in plates if groups[plate] in ("CB3", "CD3")]
    assert sorted(groups[plate] for plate in singles) == ["CB3", "CD3"]
    assert (singles[0].x_nm + singles[1].x_nm) / 2 == FIXED_CENTRE
    assert (singles[0].y_nm + singles[1].y_nm) / 2 == FIXED_CENTRE
    assert centroid(plates, groups, "CB1") == pytest.approx((FIXED_CENTRE, FIXED_CENTRE))
    assert centroid(plates, groups, "CB2") == pytest.approx((FIXED_CENTRE, FIXED_CENTRE))


def test_fixed_bank_ports_ties_and_grid(fixed_bank):
    path = fixed_bank / "gds" / "fixed_bank.gds"
    extraction = gdsread.Extraction(path)
    assert extraction.labels() == {"D3", "CB1", "CB2", "CB3", "VSS"}
    for name in extraction.labels():
        assert extraction.label_nets(name) == 1, name
    found = gdsread.ties(path)
    print(f"fixed_bank: {len(found)} ties, {sum(tie.contacts for tie in found)} contacts")
    assert len(found) == 16
    for tie in found:
        assert (tie.kind, tie.net, tie.metal) == ("p", "VSS", {"VSS"}), tie
    assert gdsread.off_grid_points(path) == 0


def test_fixed_bank_netlist(fixed_bank):
    written = (fixed_bank / "netlist" / "fixed_bank.spice").read_text()
    assert ".subckt fixed_bank D3 CB1 CB2 CB3 VSS" in written
    found = devices(written, r"X")
    caps = [device for device in found if device[2] == "cap_cmim"]
    switches = [device for device in found if device[2] == "sg13_lv_nmos"]
    print(f"fixed_bank: {len(caps)} caps and {len(switches)} switches written")
    assert len(caps) == 16 and len(switches) == 15
    assert [device for device in caps if device[1][1] == "VSS"] == [("XCD3", ("D3", "VSS"), "cap_cmim", 7.0, 7.0)]


# Other banks, read back from the GDS

@pytest.mark.parametrize("groups,shape", [
    ([{"name": "G4", "units": 4, "switch": (0.3, 0.13)}, {"name": "G5", "units": 5, "switch": (0.15, 0.13)}], (3, 3)),
    ([{"name": "GA", "units": 2, "switch": (0.3, 0.13)}, {"name": "GB", "units": 2, "switch": (0.3, 0.13)},
      {"name": "GF", "units": 1, "switch": None}], (1, 5)),
    ([{"name": "GF", "units": 4, "switch": None}], (2, 2)),
])
def test_other_banks_share_a_centroid(tmp_path, groups, shape):
    record = mimbank.draw("other", 5.0, 5.0, groups, build=tmp_path)
    plates, gates = gdsread.bank_units(tmp_path / "gds" / "other.gds")
    assert len(plates) == shape[0] * shape[1]
    assert len({plate.y_nm for plate in plates}) == shape[0] and len({plate.x_nm for plate in plates}) == shape[1]
    found = groups_of(plates, gates, fixed="GF")
    centroids = {group["name"]: centroid(plates, found, group["name"]) for group in groups if group["units"] > 1}
    print(f"rows {record['rows']}, centroids {centroids}")
    xs, ys = [x for x, _ in centroids.values()], [y for _, y in centroids.values()]
    assert max(xs) - min(xs) <= pdk.GRID_NM and max(ys) - min(ys) <= pdk.GRID_NM
    for group in groups:
        assert sum(1 for plate in plates if found[plate] == group["name"]) == group["units"]


# Tracks from 0.5 um at a 1 um pitch put the switch 1 um above the last and its drain 0.15 um above
# that. The 1 um tie centred on the drain must end under the unit's 0.6 um plate edge. Five tracks
# (VSS and four groups) give a drain at 5.65 um and a tie end at 6.15 um, so 5.55 um; four tracks
# (VSS and three groups) give 4.65 um and 5.15 um, so 4.55 um.
@pytest.mark.parametrize("groups,length_nm", [(build.BANK_GROUPS, 5550), (FIXED_GROUPS, 4550)],
                         ids=["mimbank_d3", "fixed_bank"])
def test_unit_just_long_enough_for_its_switch(tmp_path, groups, length_nm):
    mimbank.draw("short", 7.0, length_nm / 1000, groups, build=tmp_path)
    plates, _ = gdsread.bank_units(tmp_path / "gds" / "short.gds")
    assert {(plate.width_nm, plate.length_nm) for plate in plates} == {(7000, length_nm)}
    with pytest.raises(LayoutError, match="do not fit"):
        mimbank.draw("shorter", 7.0, (length_nm - 5) / 1000, groups, build=tmp_path)


def test_largest_unit(tmp_path):
    mimbank.draw("large", 75.0, 75.0, [{"name": "CB", "units": 1, "switch": (0.3, 0.13)}], build=tmp_path)
    plates, _ = gdsread.bank_units(tmp_path / "gds" / "large.gds")
    assert [(plate.width_nm, plate.length_nm) for plate in plates] == [(75000, 75000)]
    with pytest.raises(LayoutError, match="MIM.g"):
        mimbank.draw("larger", 75.0, 75.005, [{"name": "CB", "units": 1, "switch": (0.3, 0.13)}], build=tmp_path)


# Bad parameters

SWITCHED = {"name": "CB", "units": 2, "switch": (0.3, 0.13)}


@pytest.mark.parametrize("change,message", [
    ({"w": 7.003}, "off the 5 nm grid"),
    ({"w": None}, "missing"),
    ({"w": 0.0}, "positive"),
    ({"w": 2.0}, "do not fit"),
    ({"groups": []}, "list of groups"),
    ({"groups": "CB1"}, "list of groups"),
    ({"groups": [["CB", 2]]}, "is a dict"),
    ({"groups": [SWITCHED | {"units": 0}]}, "whole number of units"),
    ({"groups": [SWITCHED | {"units": 1.5}]}, "whole number of units"),
    ({"groups": [SWITCHED | {"units": True}]}, "whole number of units"),
    ({"groups": [SWITCHED | {"name": "1CB"}]}, "not a net name"),
    ({"groups": [SWITCHED | {"size": 2}]}, "unknown keys"),
    ({"groups": [SWITCHED, SWITCHED]}, "name given twice"),
    ({"groups": [SWITCHED | {"name": "D3"}]}, "name of a port"),
    ({"groups": [SWITCHED | {"name": "VSS"}]}, "name of a port"),
    ({"groups": [SWITCHED | {"switch": (0.155, 0.13)}]}, "not a multiple of 10 nm"),
    ({"groups": [SWITCHED | {"switch": (0.14, 0.13)}]}, "under the kit's 0.15 um"),
    ({"groups": [SWITCHED | {"switch": (0.3, 0.125)}]}, "under the kit's 0.13 um"),
    ({"groups": [SWITCHED | {"switch": (0.3,)}]}, r"is \(w, l\)"),
    ({"groups": [SWITCHED | {"letter": "D"}]}, "other than D"),
    ({"groups": [SWITCHED | {"letter": "AB"}]}, "other than D"),
    ({"groups": [SWITCHED | {"letter": "A"}, SWITCHED | {"name": "CC", "letter": "A"}]}, "letter given twice"),
    ({"groups": [SWITCHED | {"units": 3}, SWITCHED | {"name": "CC", "units": 3}]}, "odd number of units"),
    ({"groups": [SWITCHED | {"units": 3}, SWITCHED | {"name": "CC", "units": 1}]}, "odd number of units"),
    ({"groups": [SWITCHED, {"name": "CC1", "units": 1, "switch": None}, SWITCHED | {"name": "CC", "units": 1}]},
     "instance name given twice"),
    ({"groups": [SWITCHED, SWITCHED | {"name": "p1"}]}, "net name given twice"),
    ({"common": "VSS"}, "two different net names"),
])
def test_bank_bad_parameters(tmp_path, change, message):
    arguments = {"name": "bad", "w": 7.0, "l": 7.0, "groups": [SWITCHED], "build": tmp_path} | change
    with pytest.raises(LayoutError, match=message):
        mimbank.draw(**arguments)
    assert not (tmp_path / "gds" / "bad.gds").exists()
    assert not (tmp_path / "netlist" / "bad.spice").exists()
