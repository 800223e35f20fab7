"""Primitive generators."""

import json
import re

import klayout.db as db
import pytest

from wangaincell import pdk
from wangaincell.pdk import LayoutError
from wangaincell.primitives import ccpair, rstring

A_NETS = {"d": "DA", "g": "GA", "s": "SA"}
B_NETS = {"d": "DB", "g": "GB", "s": "SB"}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    print(f"drawing primitives in {folder}")
    records = {
        "pmos": ccpair.draw("pair_p", "sg13_lv_pmos", 2.0, 0.5, A_NETS, B_NETS, build=folder),
        "nmos": ccpair.draw("pair_n", "sg13_lv_nmos", 1.0, 0.13,
                            {"d": "DA", "g": "GA", "s": "S"}, {"d": "DB", "g": "GB", "s": "S"}, build=folder),
        "string": rstring.draw("string", 1.0, 0.65, [2, 2, 4, 8, 16], build=folder),
    }
    return folder, records


def read(folder, name):
    layout = db.Layout()
    layout.read(str(folder / "gds" / f"{name}.gds"))
    return layout


def centroid(units, group):
    members = [unit for unit in units if unit["group"] == group]
    return (sum(unit["x_nm"] for unit in members) / len(members),
            sum(unit["y_nm"] for unit in members) / len(members))


# Common-centroid pair

@pytest.mark.parametrize("kind", ["pmos", "nmos"])
def test_pair_rows_have_end_dummies(built, kind):
    _, records = built
    assert records[kind]["rows"] == ["DABBAD", "DBAABD"]


@pytest.mark.parametrize("kind", ["pmos", "nmos"])
def test_pair_centroids_coincide(built, kind):
    _, records = built
    a, b = centroid(records[kind]["units"], "A"), centroid(records[kind]["units"], "B")
    print(f"{kind}: A at {a}, B at {b}")
    assert abs(a[0] - b[0]) <= pdk.GRID_NM and abs(a[1] - b[1]) <= pdk.GRID_NM


def test_pair_centroid_against_hand_calculation(built):
    # A 0.5 um gate gives 0.34 + 0.5 + 0.34 = 1.18 um of diffusion, so the pitch is the 1.0 um
    # well tie, its 0.45 um gap, 1.18 um, two 0.31 um well edges and 1.9 um between wells,
    # 5.15 um. A sits at indices 1 and 4 in row 0 and 2 and 3 in row 1, mean index 2.5.
    _, records = built
    units = records["pmos"]["units"]
    pitch = units[1]["x_nm"] - units[0]["x_nm"]
    assert pitch == 5150
    first_gate = units[0]["x_nm"]
    assert centroid(units, "A")[0] == pytest.approx(first_gate + 2.5 * pitch)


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
                                        ("string", {"C", "T0", "T1", "T2", "T3", "T4", "VSS"})])
def test_ports_are_labelled_on_metal(built, name, ports):
    folder, _ = built
    layout = read(folder, name)
    top = layout.top_cell()
    found = set()
    for metal in pdk.METALS:
        for shape in top.shapes(layout.layer(*pdk.LAYERS[f"{metal}.text"])).each():
            found.add(shape.text.string)
    assert found == ports


@pytest.mark.parametrize("name", ["pair_p", "pair_n", "string"])
def test_geometry_on_grid(built, name):
    folder, _ = built
    layout = read(folder, name)
    off = 0
    for index in layout.layer_indexes():
        for polygon in db.Region(layout.top_cell().begin_shapes_rec(index)).each():
            off += sum(1 for point in polygon.each_point_hull()
                       if point.x % pdk.GRID_NM or point.y % pdk.GRID_NM)
    assert off == 0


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

def test_string_units_identical_with_dummies(built):
    folder, records = built
    units = records["string"]["units"]
    assert units[0]["group"] == "dummy" and units[-1]["group"] == "dummy"
    assert sum(1 for unit in units if unit["group"] == "unit") == 32
    sizes = set(re.findall(r"rppd (w=\S+ l=\S+)", (folder / "netlist" / "string.spice").read_text()))
    assert sizes == {"w=1u l=0.65u"}


def test_string_taps_follow_segments(built):
    folder, _ = built
    lines = re.findall(r"^XR\d+ (\S+) (\S+) ", (folder / "netlist" / "string.spice").read_text(), re.M)
    chain = [lines[0][0]] + [end for _, end in lines]
    positions = {net: index for index, net in enumerate(chain) if not net.startswith("n")}
    assert positions == {"C": 0, "T4": 2, "T3": 4, "T2": 8, "T1": 16, "T0": 32}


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
