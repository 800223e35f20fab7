"""Primitive generators."""

import json
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from wangaincell import pdk
from wangaincell.pdk import LayoutError
from wangaincell.primitives import ccpair, rstring

import gdsread

ROOT = Path(__file__).resolve().parents[1]

A_NETS = {"d": "DA", "g": "GA", "s": "SA"}
B_NETS = {"d": "DB", "g": "GB", "s": "SB"}
PAIRS = {"pmos": "pair_p", "nmos": "pair_n"}
GROUPS = {"pmos": {"GA": "A", "GB": "B", "VDD": "D"}, "nmos": {"GA": "A", "GB": "B", "VSS": "D"}}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    print(f"drawing primitives in {folder}")
    records = {
        "pmos": ccpair.draw("pair_p", "sg13_lv_pmos", 2.0, 0.5, A_NETS, B_NETS, build=folder),
        "nmos": ccpair.draw("pair_n", "sg13_lv_nmos", 1.0, 0.13,
                            {"d": "DA", "g": "GA", "s": "S"}, {"d": "DB", "g": "GB", "s": "S"}, build=folder),
        "string": rstring.draw("string", 1.0, 0.5, [2, 2, 4, 9], build=folder),
    }
    return folder, records


@pytest.fixture(scope="module")
def gates(built):
    folder, _ = built
    return {kind: gdsread.pair_gates(folder / "gds" / f"{name}.gds") for kind, name in PAIRS.items()}


def read(folder, name):
    layout = db.Layout()
    layout.read(str(folder / "gds" / f"{name}.gds"))
    return layout


def record_centroid(units, group):
    members = [unit for unit in units if unit["group"] == group]
    return (sum(unit["x_nm"] for unit in members) / len(members),
            sum(unit["y_nm"] for unit in members) / len(members))


def centroid_gap(gates):
    a, b = gdsread.centroid(gates, "GA"), gdsread.centroid(gates, "GB")
    print(f"A at {a}, B at {b} nm")
    return max(abs(a[0] - b[0]), abs(a[1] - b[1]))


# Common-centroid pair, read back from the GDS

@pytest.mark.parametrize("kind", ["pmos", "nmos"])
def test_pair_rows_have_end_dummies(gates, kind):
    assert gdsread.rows(gates[kind], GROUPS[kind]) == ["DABBAD", "DBAABD"]


@pytest.mark.parametrize("kind", ["pmos", "nmos"])
def test_pair_centroids_coincide(gates, kind):
    assert centroid_gap(gates[kind]) <= pdk.GRID_NM


@pytest.mark.parametrize("kind,source_a,source_b", [("pmos", "SA", "SB"), ("nmos", "S", "S")])
def test_pair_channels_reach_their_tracks(gates, kind, source_a, source_b):
    sides = {"GA": {source_a, "DA"}, "GB": {source_b, "DB"}}
    for gate in gates[kind]:
        if gate.gate in sides:
            assert {gate.left, gate.right} == sides[gate.gate], gate
        else:
            assert gate.left == gate.right == gate.gate, gate


def test_pair_centroid_against_hand_calculation(gates):
    # A 0.5 um gate gives 0.34 + 0.5 + 0.34 = 1.18 um of diffusion, so the pitch is the 1.0 um
    # well tie, its 0.45 um gap, 1.18 um, two 0.31 um well edges and 1.9 um between wells,
    # 5.15 um. The first gate centre is 1.0 + 0.45 + 0.34 + 0.25 = 2.04 um. A sits at indices 1
    # and 4 in row 0 and 2 and 3 in row 1, mean index 2.5, so A is at x = 2.04 + 2.5 * 5.15 =
    # 14.915 um. Row 0 gates are centred at w/2 = 1.0 um. The four channel tracks sit at
    # 2.0 + 0.6 + 0.5 k um, so row 1 is mirrored about 2 * 4.1 + 0.6 = 8.8 um and its gates are
    # at 7.8 um, which puts both centroids at y = 4.4 um.
    pmos = gates["pmos"]
    xs = sorted({gate.x_nm for gate in pmos})
    assert xs[1] - xs[0] == 5150
    assert xs[0] == 2040
    assert gdsread.centroid(pmos, "GA") == pytest.approx((14915, 4400))
    assert gdsread.centroid(pmos, "GB") == pytest.approx((14915, 4400))


@pytest.mark.parametrize("kind", ["pmos", "nmos"])
def test_pair_gate_counts_and_sizes(gates, kind):
    found = [gate.gate for gate in gates[kind]]
    assert len(found) == 12
    assert found.count("GA") == 4 and found.count("GB") == 4
    sizes = {(gate.width_nm, gate.length_nm) for gate in gates[kind]}
    assert sizes == ({(2000, 500)} if kind == "pmos" else {(1000, 130)})


def test_shifted_unit_is_seen_in_the_gds(tmp_path):
    # Apply the planted shift to a copy of the package and draw the pair from it
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "wangaincell", copy / "wangaincell",
                    ignore=shutil.ignore_patterns("__pycache__"))
    run = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(ROOT / "tests/faults/ccpair_shifted_b.patch")],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    script = ("from wangaincell.primitives import ccpair\n"
              f"ccpair.draw('pair_p', 'sg13_lv_pmos', 2.0, 0.5, {A_NETS!r}, {B_NETS!r}, build={str(tmp_path)!r})\n")
    run = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, PYTHONPATH=str(copy)))
    assert run.returncode == 0, run.stderr

    # The record still says the centroids coincide, the GDS does not
    record = json.loads((tmp_path / "gds" / "pair_p.json").read_text())
    a, b = record_centroid(record["units"], "A"), record_centroid(record["units"], "B")
    assert a == pytest.approx(b)
    shifted = gdsread.pair_gates(tmp_path / "gds" / "pair_p.gds")
    assert centroid_gap(shifted) == pytest.approx(2000)


def test_dummy_net_on_the_source_is_one_net(tmp_path):
    # Matched top sources: dummies and sources both on VDD
    ccpair.draw("p_vdd", "sg13_lv_pmos", 2.0, 0.5, {"d": "DA", "g": "GA", "s": "VDD"},
                {"d": "DB", "g": "GB", "s": "VDD"}, build=tmp_path)
    path = tmp_path / "gds" / "p_vdd.gds"
    found = gdsread.pair_gates(path)
    for gate in found:
        drain = {"GA": "DA", "GB": "DB", "VDD": "VDD"}[gate.gate]
        assert {gate.left, gate.right} == {"VDD", drain}, gate
    assert gdsread.Extraction(path).label_nets("VDD") == 1


def test_gate_on_a_channel_net_is_one_net(tmp_path):
    # Cross-coupled pair: each gate is the other's drain
    ccpair.draw("cross", "sg13_lv_nmos", 1.0, 0.13, {"d": "GB", "g": "GA", "s": "S"},
                {"d": "GA", "g": "GB", "s": "S"}, build=tmp_path)
    path = tmp_path / "gds" / "cross.gds"
    for gate in gdsread.pair_gates(path):
        if gate.gate != "VSS":
            assert {gate.left, gate.right} == {"S", {"GA": "GB", "GB": "GA"}[gate.gate]}, gate
    extraction = gdsread.Extraction(path)
    assert extraction.label_nets("GA") == 1 and extraction.label_nets("GB") == 1


# Wells and ties of the pair, read back from the GDS

# Source of each PMOS unit by its gate net, the dummies on VDD
SOURCES = {"GA": "SA", "GB": "SB", "VDD": "VDD"}


@pytest.fixture(scope="module")
def wells(built):
    folder, _ = built
    found = gdsread.wells(folder / "gds" / "pair_p.gds")
    print(f"read {len(found)} n-wells of pair_p back")
    return found


def test_pmos_pair_has_one_well_per_unit(wells):
    assert len(wells) == 12
    for well in wells:
        assert (len(well.gates), len(well.ties)) == (1, 1), well
        assert well.net == SOURCES.get(well.gates[0].gate), well


def test_pmos_well_ties_sit_on_their_unit_source(wells):
    assert sum(len(well.ties) for well in wells) == 12
    for well in wells:
        assert len(well.gates) == 1, well
        gate = well.gates[0]
        source = SOURCES.get(gate.gate)
        assert source in (gate.left, gate.right), gate
        assert [tie.net for tie in well.ties] == [source], well


@pytest.mark.parametrize("kind", ["pmos", "nmos"])
def test_pair_ties_reach_their_net_through_contacts(built, kind):
    folder, _ = built
    found = gdsread.ties(folder / "gds" / f"{PAIRS[kind]}.gds")
    print(f"{PAIRS[kind]}: {len(found)} ties, {sum(tie.contacts for tie in found)} contacts")

    # One p+ ring on VSS
    rings = [tie for tie in found if tie.kind == "p"]
    assert len(rings) == 1
    assert (rings[0].net, rings[0].metal) == ("VSS", {"VSS"}), rings[0]

    # For PMOS, twelve n ties, four on each source and four on VDD
    well_ties = [tie for tie in found if tie.kind == "n"]
    for tie in well_ties:
        assert tie.metal == {tie.net}, tie
    nets = Counter(tie.net for tie in well_ties)
    assert nets == (Counter({"SA": 4, "SB": 4, "VDD": 4}) if kind == "pmos" else Counter())


@pytest.mark.parametrize("kind,name", [("pmos", "pair_p"), ("nmos", "pair_n")])
def test_pair_netlist_counts(built, kind, name):
    folder, _ = built
    text = (folder / "netlist" / f"{name}.spice").read_text()
    devices = re.findall(r"^X(M[ABD])\d+ ", text, re.M)
    assert devices.count("MA") == 4 and devices.count("MB") == 4 and devices.count("MD") == 4
    assert ".subckt" in text and f".ends {name}" in text


def test_pmos_units_sit_on_their_own_source(built):
    folder, _ = built
    text = (folder / "netlist" / "pair_p.spice").read_text()
    for line in re.findall(r"^XM[AB]\d+ .*$", text, re.M):
        drain, gate, source, bulk = line.split()[1:5]
        assert bulk == source, line


@pytest.mark.parametrize("name,ports", [("pair_p", {"DA", "GA", "SA", "DB", "GB", "SB", "VDD", "VSS"}),
                                        ("string", {"C", "T1", "T2", "T3", "T4", "VSS"})])
def test_ports_are_labelled_on_metal(built, name, ports):
    folder, _ = built
    assert gdsread.Extraction(folder / "gds" / f"{name}.gds").labels() == ports


@pytest.mark.parametrize("name", ["pair_p", "pair_n", "string"])
def test_geometry_on_grid(built, name):
    folder, _ = built
    assert gdsread.off_grid_points(folder / "gds" / f"{name}.gds") == 0


def test_record_written_beside_layout(built):
    folder, _ = built
    record = json.loads((folder / "gds" / "pair_n.json").read_text())
    assert record["cell"] == "pair_n" and len(record["units"]) == 12


@pytest.mark.parametrize("change,message", [
    ({"w": 1.003}, "off the 5 nm grid"),
    ({"w": 0.255}, "not a multiple of 10 nm"),
    ({"l": 0.1}, "under the kit"),
    ({"model": "nokit_nmos"}, "unknown device"),
    ({"groups": 0}, "at least one"),
    ({"nets_b": {"d": "DB", "g": "GA", "s": "SB"}}, "different nets"),
    ({"nets_a": {"d": "DA", "g": "GA"}}, "needs nets"),
    ({"w": None}, "missing"),
    ({"nets_a": {"d": "DA", "g": "GA", "s": "VSS"}}, "substrate net"),
])
def test_pair_bad_parameters(tmp_path, change, message):
    arguments = {"name": "bad", "model": "sg13_lv_nmos", "w": 1.0, "l": 0.2,
                 "nets_a": A_NETS, "nets_b": B_NETS, "build": tmp_path} | change
    with pytest.raises(LayoutError, match=message):
        ccpair.draw(**arguments)
    assert not (tmp_path / "gds" / "bad.gds").exists()


# Tapped string

@pytest.fixture(scope="module")
def bodies(built):
    folder, _ = built
    return gdsread.string_bodies(folder / "gds" / "string.gds")


def test_string_units_identical_with_dummies(built, bodies):
    folder, _ = built
    # 2 + 2 + 4 + 9 = 17 units and a dummy at each end
    assert len(bodies) == 19
    assert {(body.width_nm, body.length_nm) for body in bodies} == {(1000, 500)}
    for dummy in (bodies[0], bodies[-1]):
        assert dummy.bottom == dummy.top == "VSS", dummy
    sizes = set(re.findall(r"rppd (w=\S+ l=\S+)", (folder / "netlist" / "string.spice").read_text()))
    assert sizes == {"w=1u l=0.5u"}


def test_string_units_step_by_one_pitch(bodies):
    # Units 1 um wide and 1 um apart, dummies included
    assert len(bodies) == 19
    assert len({body.y_nm for body in bodies}) == 1
    steps = [right.x_nm - left.x_nm for left, right in zip(bodies, bodies[1:])]
    print(f"string steps: {sorted(set(steps))} nm")
    assert steps == [2000] * 18


def test_string_ring_reaches_vss_through_contacts(built):
    folder, _ = built
    found = gdsread.ties(folder / "gds" / "string.gds")
    print(f"string: {len(found)} ties, {sum(tie.contacts for tie in found)} contacts")
    assert [(tie.kind, tie.net, tie.metal) for tie in found] == [("p", "VSS", {"VSS"})]


def test_string_taps_follow_segments(built, bodies):
    # Segments 2, 2, 4 and 9 from the centre put the taps T4 to T1 at 2, 4, 8 and 17 units
    expected = {"C": 0, "T4": 2, "T3": 4, "T2": 8, "T1": 17}
    nets, left = gdsread.chain(bodies, "C")
    assert left == [bodies[0], bodies[-1]]
    assert {net: index for index, net in enumerate(nets) if not net.startswith("$")} == expected

    # The netlist is written apart from the drawing, so read it too
    folder, _ = built
    lines = re.findall(r"^XR\d+ (\S+) (\S+) ", (folder / "netlist" / "string.spice").read_text(), re.M)
    chain = [lines[0][0]] + [end for _, end in lines]
    assert {net: index for index, net in enumerate(chain) if not net.startswith("n")} == expected


def test_tap_names_count_from_the_outer_end():
    assert rstring.tap_names([2, 2, 4, 9]) == ["T4", "T3", "T2", "T1"]
    assert rstring.tap_names([5]) == ["T1"]


@pytest.mark.parametrize("change,message", [
    ({"segments": [1, 0, 2]}, "whole number of units"),
    ({"segments": []}, "whole number of units"),
    ({"segments": [1, 1.5]}, "whole number of units"),
    ({"w": 0.4}, "at least 0.5 um"),
    ({"l": 1.002}, "off the 5 nm grid"),
    ({"device": "nokit_res"}, "unknown device"),
])
def test_string_bad_parameters(tmp_path, change, message):
    arguments = {"name": "bad", "w": 1.0, "l": 1.0, "segments": [1, 1, 2], "build": tmp_path} | change
    with pytest.raises(LayoutError, match=message):
        rstring.draw(**arguments)


# Kit layer

def test_grid_and_finger_rules():
    assert pdk.to_nm(0.655) == 655
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        pdk.to_nm(0.6551)
    assert pdk.finger_nm(0.29) == 290
    with pytest.raises(LayoutError, match="not a multiple of 10 nm"):
        pdk.finger_nm(0.295)
    assert pdk.finger_nm(0.305) == 305
    with pytest.raises(LayoutError, match="must be a number"):
        pdk.to_nm("1u")


def test_unknown_kit_device_and_missing_kit(monkeypatch):
    layout = pdk.new_layout()
    with pytest.raises(LayoutError, match="unknown device nokit"):
        pdk.device(layout, "nokit")
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(LayoutError, match="no SG13G2 KLayout library"):
        pdk.kit_python_path()


def test_extent_of_an_undrawn_layer_raises():
    layout = pdk.new_layout()
    unit = pdk.device(layout, "sg13_lv_nmos", w=1.0, l=0.13, ng=1)
    assert pdk.extent(unit, "Activ").width() == 810
    with pytest.raises(LayoutError, match="draws nothing on NWell"):
        pdk.extent(unit, "NWell")


# Reading a GDS back

def test_garbled_or_empty_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a gds")
    with pytest.raises(ValueError, match="cannot be read"):
        gdsread.pair_gates(garbled)

    layout = pdk.new_layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(ValueError, match="no MOS gate"):
        gdsread.pair_gates(tmp_path / "empty.gds")
    with pytest.raises(ValueError, match="no rppd body"):
        gdsread.string_bodies(tmp_path / "empty.gds")
    with pytest.raises(ValueError, match="cannot be read"):
        gdsread.pair_gates(tmp_path / "absent.gds")
    for reader in (gdsread.ties, gdsread.wells):
        with pytest.raises(ValueError, match="cannot be read"):
            reader(garbled)


def test_tie_reading_sees_bare_contacts_and_wells(tmp_path):
    # Draw an n tie in a labelled well and a p tie whose contacts have no Metal1
    layout = pdk.new_layout()
    cell = layout.create_cell("ties")
    pdk.tie(cell, "n", 0, 0, 1000, 1000)
    pdk.port(cell, "Metal1", "NW", db.Box(200, 200, 800, 800))
    pdk.rect(cell, "Activ", 3000, 0, 4000, 1000)
    pdk.rect(cell, "pSD", 2970, -30, 4030, 1030)
    pdk.rect(cell, "Cont", 3420, 420, 3580, 580)
    pdk.rect(cell, "Activ", 6000, 0, 7000, 1000)
    pdk.rect(cell, "pSD", 5970, -30, 7030, 1030)
    layout.write(str(tmp_path / "ties.gds"))

    found = sorted(gdsread.ties(tmp_path / "ties.gds"), key=lambda tie: tie.x_nm)
    print(f"ties read back: {found}")
    assert [(tie.kind, tie.contacts, tie.metal) for tie in found] == [
        ("n", 9, {"NW"}), ("p", 1, {None}), ("p", 0, set())]
    assert found[0].net == "NW"
    assert found[1].net.startswith("$") and found[2].net.startswith("$") and found[1].net != found[2].net
    wells = gdsread.wells(tmp_path / "ties.gds")
    assert [(well.net, well.gates, well.ties) for well in wells] == [("NW", (), (found[0],))]
