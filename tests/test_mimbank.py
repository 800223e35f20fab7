"""Switched MIM bank."""

import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from wangaincell import build, pdk
from wangaincell.pdk import LayoutError
from wangaincell.primitives import mimbank

import gdsread

ROOT = Path(__file__).resolve().parents[1]
CONTROLS = {"CB1": (300, 130), "CB2": (150, 130), "CB3": (150, 130)}

# Plate of 7 + 2 * 0.6 um with 1 um between plates, MIM centres at 3.5 + 9.2 k um
PITCH_NM = 9200
CENTRE_NM = 3500 + 1.5 * PITCH_NM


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


def switch_of(plate, gates):
    """Every gate with a side on the plate's bottom net."""
    return [gate for gate in gates if plate.bottom in (gate.left, gate.right)]


def groups_of(plates, gates, fixed="CD3"):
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


# Drawn bank, read back from the GDS

def test_sixteen_plates_of_seven_um_on_d3(drawn):
    plates, _ = drawn
    assert len(plates) == 16
    assert {(plate.width_nm, plate.length_nm) for plate in plates} == {(7000, 7000)}
    assert {plate.top for plate in plates} == {"D3"}
    assert len({(plate.x_nm, plate.y_nm) for plate in plates}) == 16


def test_regular_array(drawn):
    plates, _ = drawn
    assert sorted({plate.x_nm for plate in plates}) == [3500 + PITCH_NM * k for k in range(4)]
    assert sorted({plate.y_nm for plate in plates}) == [3500 + PITCH_NM * k for k in range(4)]


def test_each_switched_plate_reaches_only_its_own_drain(drawn):
    plates, gates = drawn
    bottoms = [plate.bottom for plate in plates if plate.bottom != "VSS"]
    assert len(bottoms) == 15 and len(set(bottoms)) == 15
    for plate in plates:
        if plate.bottom == "VSS":
            continue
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


def test_one_fixed_plate_on_vss(drawn):
    plates, gates = drawn
    fixed = [plate for plate in plates if plate.bottom == "VSS"]
    assert len(fixed) == 1
    assert len(gates) == 15


def test_switch_sizes_from_the_drawn_gates(drawn):
    _, gates = drawn
    counts = {name: 0 for name in CONTROLS}
    for gate in gates:
        assert (gate.width_nm, gate.length_nm) == CONTROLS[gate.gate], gate
        counts[gate.gate] += 1
    assert counts == {"CB1": 10, "CB2": 4, "CB3": 1}


def test_centroids_of_cb1_and_cb2_coincide(drawn):
    plates, gates = drawn
    groups = groups_of(plates, gates)
    first, second = centroid(plates, groups, "CB1"), centroid(plates, groups, "CB2")
    print(f"CB1 at {first}, CB2 at {second} nm")
    assert abs(first[0] - second[0]) <= pdk.GRID_NM and abs(first[1] - second[1]) <= pdk.GRID_NM

    # Both sit on the centre of the 4 by 4 array, 3.5 + 1.5 * 9.2 = 17.3 um in x and y
    assert first == pytest.approx((CENTRE_NM, CENTRE_NM))
    assert second == pytest.approx((CENTRE_NM, CENTRE_NM))


def test_placement_of_the_groups(drawn):
    plates, gates = drawn
    groups = groups_of(plates, gates)
    inner = {3500 + PITCH_NM, 3500 + 2 * PITCH_NM}
    centre = [plate for plate in plates if plate.x_nm in inner and plate.y_nm in inner]
    assert {groups[plate] for plate in centre} == {"CB2"} and len(centre) == 4
    edge = [plate for plate in plates if plate not in centre]
    assert sorted(groups[plate] for plate in edge).count("CB1") == 10
    singles = [plate for plate in edge if groups[plate] in ("CB3", "CD3")]
    assert sorted(groups[plate] for plate in singles) == ["CB3", "CD3"]
    assert (singles[0].x_nm + singles[1].x_nm) / 2 == CENTRE_NM
    assert (singles[0].y_nm + singles[1].y_nm) / 2 == CENTRE_NM


def test_named_units_agree_with_the_drawn_groups(bank, drawn):
    plates, gates = drawn
    groups = groups_of(plates, gates)
    by_place = {(plate.x_nm, plate.y_nm): plate for plate in plates}
    layout = db.Layout()
    layout.read(str(bank / "gds" / "mimbank_d3.gds"))
    named = {}
    for instance in layout.top_cell().each_inst():
        name = instance.property(pdk.UNIT_PROPERTY)
        if name is not None:
            assert instance.cell.name.startswith("cmim"), instance.cell.name
            named[name] = (instance.trans.disp.x + 3500, instance.trans.disp.y + 3500)
    assert set(named) == {"CD3"} | {f"CC{k}" for k in range(1, 16)}

    # The record gives only the membership, which must be what the layout connects
    record = json.loads((bank / "gds" / "mimbank_d3.json").read_text())
    assert record["match"] == [["CB1", "CB2"]] and record["end_dummies"] is False
    assert len(record["rows"]) == 4 and {len(row) for row in record["rows"]} == {4}
    for unit in record["units"]:
        assert groups[by_place[named[unit["name"]]]] == unit["group"], unit


def test_ports_are_labelled_on_metal(bank):
    extraction = gdsread.Extraction(bank / "gds" / "mimbank_d3.gds")
    assert extraction.labels() == {"D3", "CB1", "CB2", "CB3", "VSS"}
    for name in extraction.labels():
        assert extraction.label_nets(name) == 1, name


def test_every_unit_tie_reaches_vss_through_contacts(bank):
    found = gdsread.ties(bank / "gds" / "mimbank_d3.gds")
    print(f"mimbank_d3: {len(found)} ties, {sum(tie.contacts for tie in found)} contacts")
    assert len(found) == 16
    for tie in found:
        assert (tie.kind, tie.net, tie.metal) == ("p", "VSS", {"VSS"}), tie


def test_geometry_on_grid(bank):
    assert gdsread.off_grid_points(bank / "gds" / "mimbank_d3.gds") == 0


# Netlist against the schematic

def devices(text, pattern):
    """Devices of the lines that match pattern, as (name, nets, model, w, l), with m=1 and ng=1 dropped."""
    found = set()
    for line in text.splitlines():
        if not re.match(pattern, line):
            continue
        words = line.split()
        model = next(word for word in words if word in ("cap_cmim", "sg13_lv_nmos"))
        at = words.index(model)
        params = dict(word.split("=") for word in words[at + 1:])
        assert params.pop("m", "1") == "1" and params.pop("ng", "1") == "1", line
        found.add((words[0], tuple(words[1:at]), model, float(params.pop("w").rstrip("u")),
                   float(params.pop("l").rstrip("u"))))
        assert not params, line
    return found


def test_netlist_matches_gc6_half(bank):
    schematic = (ROOT / "cells" / "gaincell6.spice").read_text()
    half = re.search(r"^\.subckt gc6_half .*?^\.ends gc6_half", schematic, re.M | re.S).group(0)
    expected = devices(half, r"X(CD3|CC\d+|SC\d+) ")
    written = (bank / "netlist" / "mimbank_d3.spice").read_text()
    assert ".subckt mimbank_d3 D3 CB1 CB2 CB3 VSS" in written
    found = devices(written, r"X")
    print(f"{len(found)} devices written, {len(expected)} in gc6_half")
    assert len(expected) == 31
    assert found == expected


def test_cap_line_in_the_kit_form():
    from wangaincell.netlist import Subckt
    netlist = Subckt("one", ["A", "B"])
    netlist.cap("C1", "A", "B", 7.0, 6.5)
    assert "XC1 A B cap_cmim w=7u l=6.5u m=1" in netlist.text()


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


def test_unit_just_long_enough_for_its_switch(tmp_path):
    # Four tracks from 0.5 um at a 1 um pitch put the switch at 4.5 um and its drain at 4.65 um;
    # the 1 um tie ends at 5.15 um, which a 4.55 um unit covers with its 0.6 um plate edge
    mimbank.draw("short", 7.0, 4.55, build.BANK_GROUPS, build=tmp_path)
    plates, _ = gdsread.bank_units(tmp_path / "gds" / "short.gds")
    assert {(plate.width_nm, plate.length_nm) for plate in plates} == {(7000, 4550)}
    with pytest.raises(LayoutError, match="do not fit"):
        mimbank.draw("shorter", 7.0, 4.545, build.BANK_GROUPS, build=tmp_path)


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
