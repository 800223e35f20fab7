"""Cascode mirror."""

import json
import re
from collections import Counter
from fractions import Fraction
from itertools import product
from pathlib import Path

import klayout.db as db
import pytest

from wangaincell import build, pdk
from wangaincell.pdk import LayoutError
from wangaincell.primitives import mirror

import gdsread

ROOT = Path(__file__).resolve().parents[1]

# Cascode drains of the signed-off instance and the letters its rows use
DRAINS = {"MD": "A", "G7": "B"}
GROUP_OF = {("A", 0): "M1", ("B", 0): "M1A", ("A", 1): "M1C", ("B", 1): "M1AC"}


def group(name, cascode, units, node, drain):
    return {"name": name, "cascode": cascode, "units": units, "node": node, "drain": drain}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    print(f"drawing mirror_m1 in {folder}")
    build.mirror_m1(folder)
    return folder


@pytest.fixture(scope="module")
def gates(folder):
    return gdsread.pair_gates(folder / "gds" / "mirror_m1.gds")


def split_rows(gates):
    """Gates of the bottom row and of the cascode row, each left to right."""
    by_row = {}
    for gate in gates:
        by_row.setdefault(gate.y_nm, []).append(gate)
    return [sorted(row, key=lambda gate: gate.x_nm) for _, row in sorted(by_row.items())]


def read_groups(gates, gate_nets=("D3", "VBC"), source="VSS", dummy="VSS", drains=None):
    """Letter of every gate, row by row, found from the nets read back.

    A cascode belongs to the group of its drain net. A bottom unit belongs to the group whose
    cascodes have their source on its drain. A gate whose three terminals are on the dummy net
    reads D, anything else '?'.
    """
    drains = drains or DRAINS
    bottom, cascode = split_rows(gates)
    nodes = {}
    letters = [[], []]
    for gate in cascode:
        sides = {gate.left, gate.right}
        if gate.gate == gate.left == gate.right == dummy:
            letters[1].append("D")
            continue
        found = [drains[net] for net in sides & set(drains)] if gate.gate == gate_nets[1] else []
        if len(found) != 1 or len(sides) != 2:
            letters[1].append("?")
            continue
        nodes.setdefault(found[0], set()).update(sides - set(drains))
        letters[1].append(found[0])
    node_letter = {net: letter for letter, nets in nodes.items() for net in nets}
    for gate in bottom:
        sides = {gate.left, gate.right}
        if gate.gate == gate.left == gate.right == dummy:
            letters[0].append("D")
        elif gate.gate == gate_nets[0] and source in sides and len(sides) == 2:
            letters[0].append(node_letter.get((sides - {source}).pop(), "?"))
        else:
            letters[0].append("?")
    return ["".join(row) for row in letters], nodes


def centroid(gates):
    return (sum(gate.x_nm for gate in gates) / len(gates), sum(gate.y_nm for gate in gates) / len(gates))


def devices(path):
    """Instance name, terminals, model, w and l of every device of a written netlist."""
    found = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"X(\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_\w+) w=(\S+)u l=(\S+)u ng=1 m=1$", line)
        if line.startswith("X"):
            assert match, f"unparsed netlist line: {line}"
            name, *terminals, model, w, l = match.groups()
            found.append((name, *terminals, model, float(w), float(l)))
    return found


# Rows and centroids, read back from the GDS

def test_rows_have_end_dummies(gates):
    rows, _ = read_groups(gates)
    print(f"rows read back: {rows}")
    assert rows == ["DABAABAD", "DABAABAD"]


def test_each_group_has_its_own_internal_node(gates):
    _, nodes = read_groups(gates)
    assert set(nodes) == {"A", "B"}
    assert all(len(nets) == 1 for nets in nodes.values()), nodes
    assert nodes["A"] != nodes["B"]

    # Internal nodes carry no label
    assert all(net.startswith("$") for nets in nodes.values() for net in nets), nodes


@pytest.mark.parametrize("row", [0, 1])
def test_centroids_coincide(gates, row):
    rows, _ = read_groups(gates)
    members = {letter: [gate for gate, found in zip(split_rows(gates)[row], rows[row]) if found == letter]
               for letter in "AB"}
    a, b = centroid(members["A"]), centroid(members["B"])
    print(f"{GROUP_OF['A', row]} at {a}, {GROUP_OF['B', row]} at {b} nm")
    assert abs(a[0] - b[0]) <= pdk.GRID_NM and abs(a[1] - b[1]) <= pdk.GRID_NM


def test_centroids_against_hand_calculation(gates):
    # The 0.5 um cascode is 0.34 + 0.5 + 0.34 = 1.18 um of diffusion and sets the column pitch of
    # 1.18 + 0.4 = 1.58 um. The 1.03 um bottom unit is shifted 0.15 um right so that both drains
    # line up. Bottom gates sit at 0.15 + 0.34 + 0.175 = 0.665 um in their column, cascode gates at
    # 0.34 + 0.25 = 0.59 um. Both groups sit at mean index 3.5 (1, 3, 4, 6 and 2, 5), so
    # x = 3.5 * 1.58 + 0.665 = 6.195 um below and 6.12 um above. Bottom gates are centred at
    # 2.5 um. Five tracks at 5.6 to 7.6 um and 0.6 um of clearance put the cascode row at 8.2 to
    # 13.2 um, so its gates are centred at 10.7 um.
    rows, _ = read_groups(gates)
    found = split_rows(gates)
    assert found[0][1].x_nm - found[0][0].x_nm == 1580
    for row, expected in ((0, (6195, 2500)), (1, (6120, 10700))):
        for letter in "AB":
            members = [gate for gate, kind in zip(found[row], rows[row]) if kind == letter]
            assert centroid(members) == pytest.approx(expected)


def test_rows_step_by_one_pitch(gates):
    # Both rows on the 1.58 um column pitch, dummies included
    found = split_rows(gates)
    assert [len(row) for row in found] == [8, 8]
    for row in found:
        steps = [right.x_nm - left.x_nm for left, right in zip(row, row[1:])]
        print(f"row at y = {row[0].y_nm} nm steps by {sorted(set(steps))} nm")
        assert steps == [1580] * 7


def test_unit_names_in_the_gds_give_coinciding_centroids(folder):
    # Positions from the named instances, group membership from the record
    layout = db.Layout()
    layout.read(str(folder / "gds" / "mirror_m1.gds"))
    top = layout.top_cell()
    placed = {}
    for instance in top.each_inst():
        name = instance.property(pdk.UNIT_PROPERTY)
        if name is not None:
            placed[name] = instance.dcplx_trans.disp
    record = json.loads((folder / "gds" / "mirror_m1.json").read_text())
    assert set(placed) == {unit["name"] for unit in record["units"]}
    assert len(placed) == 16
    assert record["match"] == [["M1", "M1A"], ["M1C", "M1AC"]] and record["end_dummies"] is True
    for names in record["match"]:
        points = []
        for group_name in names:
            members = [placed[unit["name"]] for unit in record["units"] if unit["group"] == group_name]
            points.append((sum(p.x for p in members) / len(members), sum(p.y for p in members) / len(members)))
        print(f"{names}: {points}")
        assert max(abs(points[0][0] - points[1][0]), abs(points[0][1] - points[1][1])) <= pdk.GRID_NM / 1000


# Devices and nets, read back from the GDS

def test_device_sizes(gates):
    bottom, cascode = split_rows(gates)
    assert len(bottom) == len(cascode) == 8
    assert {(gate.width_nm, gate.length_nm) for gate in bottom} == {(5000, 350)}
    assert {(gate.width_nm, gate.length_nm) for gate in cascode} == {(5000, 500)}


def test_unit_terminals(gates):
    _, nodes = read_groups(gates)
    node = {letter: next(iter(nets)) for letter, nets in nodes.items()}
    drain = {letter: net for net, letter in DRAINS.items()}
    bottom, cascode = split_rows(gates)
    rows, _ = read_groups(gates)
    for gate, letter in zip(bottom, rows[0]):
        expected = ("VSS", {"VSS"}) if letter == "D" else ("D3", {"VSS", node[letter]})
        assert (gate.gate, {gate.left, gate.right}) == expected, gate
    for gate, letter in zip(cascode, rows[1]):
        expected = ("VSS", {"VSS"}) if letter == "D" else ("VBC", {node[letter], drain[letter]})
        assert (gate.gate, {gate.left, gate.right}) == expected, gate


def test_ports_are_labelled_once_each(folder):
    extraction = gdsread.Extraction(folder / "gds" / "mirror_m1.gds")
    assert extraction.labels() == {"D3", "VBC", "MD", "G7", "VSS"}
    for name in extraction.labels():
        assert extraction.label_nets(name) == 1, name


def test_ring_reaches_vss_through_contacts(folder):
    found = gdsread.ties(folder / "gds" / "mirror_m1.gds")
    print(f"mirror_m1: {len(found)} ties, {sum(tie.contacts for tie in found)} contacts")
    assert [(tie.kind, tie.net, tie.metal) for tie in found] == [("p", "VSS", {"VSS"})]


def test_geometry_on_grid(folder):
    assert gdsread.off_grid_points(folder / "gds" / "mirror_m1.gds") == 0


# Written netlist

def test_netlist_devices(folder):
    path = folder / "netlist" / "mirror_m1.spice"
    assert ".subckt mirror_m1 D3 VBC MD G7 VSS\n" in path.read_text()
    found = Counter(device[1:] for device in devices(path))
    print(f"netlist devices: {dict(found)}")
    assert found == Counter({
        ("Y1", "D3", "VSS", "VSS", "sg13_lv_nmos", 5.0, 0.35): 4,
        ("Y1A", "D3", "VSS", "VSS", "sg13_lv_nmos", 5.0, 0.35): 2,
        ("MD", "VBC", "Y1", "VSS", "sg13_lv_nmos", 5.0, 0.5): 4,
        ("G7", "VBC", "Y1A", "VSS", "sg13_lv_nmos", 5.0, 0.5): 2,
        ("VSS", "VSS", "VSS", "VSS", "sg13_lv_nmos", 5.0, 0.35): 2,
        ("VSS", "VSS", "VSS", "VSS", "sg13_lv_nmos", 5.0, 0.5): 2,
    })


def schematic_devices(names):
    """Devices of gc6_half in cells/gaincell6.spice, one entry per unit of m."""
    text = (ROOT / "cells" / "gaincell6.spice").read_text()
    half = re.search(r"^\.subckt gc6_half .*?^\.ends gc6_half", text, re.M | re.S)
    assert half, "no gc6_half in cells/gaincell6.spice"
    found = Counter()
    for name in names:
        line = re.search(rf"^X{name} (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+)u l=(\S+)u(?: m=(\d+))?$",
                         half.group(0), re.M)
        assert line, f"no X{name} in gc6_half"
        *terminals, model, w, l, m = line.groups()
        found[(*terminals, model, float(w), float(l))] += int(m or 1)
    return found


def test_netlist_matches_the_schematic(folder):
    expected = schematic_devices(["M1", "M1C", "M1A", "M1AC"])
    print(f"gc6_half: {dict(expected)}")
    drawn = Counter(device[1:] for device in devices(folder / "netlist" / "mirror_m1.spice")
                    if not device[0].startswith("MD"))
    assert sum(expected.values()) == 12
    assert drawn == expected


# Diodes, PMOS and other counts

def test_diode_drain_joins_its_gate(tmp_path):
    mirror.draw("diode", "sg13_lv_nmos", 2.0, 0.3,
                [group("A", "AC", 2, "YA", "G"), group("B", "BC", 4, "YB", "OUT")], "G", "VC", "VSS",
                cascode_l=0.4, build=tmp_path)
    path = tmp_path / "gds" / "diode.gds"
    rows, _ = read_groups(gdsread.pair_gates(path), ("G", "VC"), drains={"G": "A", "OUT": "B"})
    assert rows == ["DBABBABD"] * 2
    extraction = gdsread.Extraction(path)
    assert extraction.labels() == {"G", "VC", "OUT", "VSS"}
    assert extraction.label_nets("G") == 1


def test_cascode_diode_and_odd_count(tmp_path):
    mirror.draw("three", "sg13_lv_nmos", 1.0, 0.13,
                [group("A", "AC", 3, "YA", "DA"), group("B", "BC", 2, "YB", "VC"), group("C", "CC", 4, "YC", "DC")],
                "G", "VC", "S", cascode_w=2.0, cascode_l=0.6, build=tmp_path)
    found = gdsread.pair_gates(tmp_path / "gds" / "three.gds")
    rows, _ = read_groups(found, ("G", "VC"), source="S", drains={"DA": "A", "VC": "B", "DC": "C"})
    assert rows == ["DCABCACBACD"] * 2
    bottom, cascode = split_rows(found)
    assert {(gate.width_nm, gate.length_nm) for gate in bottom} == {(1000, 130)}
    assert {(gate.width_nm, gate.length_nm) for gate in cascode} == {(2000, 600)}
    for row in (bottom, cascode):
        centres = {letter: centroid([gate for gate, found in zip(row, rows[0]) if found == letter])
                   for letter in "ABC"}
        assert len({round(x) for x, _ in centres.values()}) == 1, centres


def test_pmos_in_one_well(tmp_path):
    mirror.draw("pmirror", "sg13_lv_pmos", 2.0, 0.5,
                [group("A", "AC", 4, "YA", "DA"), group("B", "BC", 2, "YB", "DB")], "G", "VC", "VDD",
                cascode_l=0.3, build=tmp_path)
    path = tmp_path / "gds" / "pmirror.gds"
    rows, _ = read_groups(gdsread.pair_gates(path), ("G", "VC"), source="VDD", dummy="VDD",
                          drains={"DA": "A", "DB": "B"})
    assert rows == ["DABAABAD"] * 2
    extraction = gdsread.Extraction(path)
    assert extraction.labels() == {"G", "VC", "DA", "DB", "VDD", "VSS"}

    # Every PMOS diffusion sits in one n-well
    layout = extraction.layout
    wells = db.Region(extraction.top.begin_shapes_rec(layout.layer(*pdk.LAYERS["NWell"]))).merged()
    gate_area = db.Region(extraction.top.begin_shapes_rec(layout.layer(*pdk.LAYERS["GatPoly"]))) & \
        db.Region(extraction.top.begin_shapes_rec(layout.layer(*pdk.LAYERS["Activ"])))
    assert wells.count() == 1
    assert (gate_area - wells).is_empty()
    bulks = {device[4] for device in devices(tmp_path / "netlist" / "pmirror.spice")}
    assert bulks == {"VDD"}


def test_pmos_rings_reach_their_nets_through_contacts(tmp_path):
    mirror.draw("pmirror", "sg13_lv_pmos", 2.0, 0.5,
                [group("A", "AC", 4, "YA", "DA"), group("B", "BC", 2, "YB", "DB")], "G", "VC", "VDD",
                cascode_l=0.3, build=tmp_path)
    path = tmp_path / "gds" / "pmirror.gds"
    found = gdsread.ties(path)
    print(f"pmirror: {len(found)} ties, {sum(tie.contacts for tie in found)} contacts")
    assert sorted((tie.kind, tie.net, tie.metal) for tie in found) == [("n", "VDD", {"VDD"}), ("p", "VSS", {"VSS"})]

    # The well holds every unit and the n+ ring
    wells = gdsread.wells(path)
    assert [(well.net, len(well.gates), len(well.ties)) for well in wells] == [("VDD", 16, 1)]


# Row pattern

def test_pattern_of_four_and_two():
    assert mirror.pattern([4, 2]) == "ABAABA"


def test_pattern_is_symmetric_where_it_can_be():
    # Try every count of 1 to 6 units in 1, 2 and 3 groups, 6 + 36 + 216 = 258 sets. Three of the
    # six counts are odd, so 3 * 3 pairs and 3 * 27 + 27 triples have more than one odd count.
    tried = refused = 0
    for counts in (counts for size in (1, 2, 3) for counts in product(range(1, 7), repeat=size)):
        tried += 1
        if sum(count % 2 for count in counts) > 1:
            refused += 1
            with pytest.raises(LayoutError, match="no symmetric row"):
                mirror.pattern(counts)
            continue
        row = mirror.pattern(counts)
        assert row == row[::-1] and "D" not in row, counts
        centre = Fraction(len(row) - 1, 2)
        for index, count in enumerate(counts):
            places = [k for k, found in enumerate(row) if found == pdk.GROUP_LETTERS[index]]
            assert len(places) == count, (counts, row)
            assert Fraction(sum(places), count) == centre, (counts, row)
    print(f"{tried} sets of counts, {refused} refused")
    assert (tried, refused) == (258, 117)


@pytest.mark.parametrize("counts,allowed", [([3, 2], True), ([3, 3], False), ([1], True), ([1, 1], False),
                                            ([1, 2, 2], True), ([1, 1, 2], False), ([2, 1, 1], False)])
def test_pattern_limits(counts, allowed):
    if allowed:
        assert len(mirror.pattern(counts)) == sum(counts)
    else:
        with pytest.raises(LayoutError, match="at most one count may be odd"):
            mirror.pattern(counts)


# Bad parameters

M1_GROUPS = [group("M1", "M1C", 4, "Y1", "MD"), group("M1A", "M1AC", 2, "Y1A", "G7")]


@pytest.mark.parametrize("change,message", [
    ({"w": 5.003}, "off the 5 nm grid"),
    ({"l": 0.352}, "off the 5 nm grid"),
    ({"cascode_l": 0.5001}, "off the 5 nm grid"),
    ({"cascode_w": 0.255}, "not a multiple of 10 nm"),
    ({"l": 0.125}, "under the kit"),
    ({"w": None}, "missing"),
    ({"model": "nokit_nmos"}, "unknown device"),
    ({"groups": []}, "at least one group"),
    ({"groups": [group("M1", "M1C", 0, "Y1", "MD")]}, "at least one"),
    ({"groups": [group("M1", "M1C", 1.5, "Y1", "MD")]}, "whole number"),
    ({"groups": [group("M1", "M1C", True, "Y1", "MD")]}, "whole number"),
    ({"groups": [{"name": "M1", "cascode": "M1C", "units": 2, "node": "Y1"}]}, "exactly the keys"),
    ({"groups": [M1_GROUPS[0], group("M1", "M1AC", 2, "Y1A", "G7")]}, "names must differ"),
    ({"groups": [M1_GROUPS[0], group("M1A", "M1", 2, "Y1A", "G7")]}, "names must differ"),
    ({"groups": [M1_GROUPS[0], group("dummy", "M1AC", 2, "Y1A", "G7")]}, "other than dummy"),
    ({"groups": [M1_GROUPS[0], group("M1A", "M1AC", 2, "Y1A", "MD")]}, "own drain"),
    ({"groups": [M1_GROUPS[0], group("M1A", "M1AC", 2, "Y1", "G7")]}, "own node"),
    ({"groups": [M1_GROUPS[0], group("M1A", "M1AC", 2, "D3", "G7")]}, "internal nodes"),
    ({"groups": [M1_GROUPS[0], group("M1A", "M1AC", 2, "Y1A", "VSS")]}, "not a mirror"),
    ({"groups": [M1_GROUPS[0], group("M1A", "M1AC", 2, "Y1A", "")]}, "plain net name"),
    ({"groups": [group("M1", "M1C", 3, "Y1", "MD"), group("M1A", "M1AC", 3, "Y1A", "G7")]}, "no symmetric row"),
    ({"cascode_gate": "D3"}, "three nets"),
    ({"gate": "VSS", "source": "S"}, "turn the mirror off"),
    ({"model": "sg13_lv_pmos", "well": "VSS", "source": "S"}, "n-well"),
    ({"model": "sg13_lv_pmos", "well": "VDD"}, "PMOS sources"),
])
def test_bad_parameters(tmp_path, change, message):
    arguments = {"name": "bad", "model": "sg13_lv_nmos", "w": 5.0, "l": 0.35, "groups": M1_GROUPS,
                 "gate": "D3", "cascode_gate": "VBC", "source": "VSS", "cascode_l": 0.5, "build": tmp_path} | change
    with pytest.raises(LayoutError, match=message):
        mirror.draw(**arguments)
    assert not (tmp_path / "gds" / "bad.gds").exists()
    assert not (tmp_path / "netlist" / "bad.spice").exists()
