"""Guard rings."""

import json
import re

import klayout.db as db
import pytest

from wangaincell import build, pdk
from wangaincell.pdk import LayoutError
from wangaincell.primitives import guardring

import gdsread


def layer_region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*pdk.LAYERS[name]))).merged()


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def ring_layers(layout):
    """Merged p+ Activ, n+ Activ in NWell, NWell and Metal1 of a written ring cell."""
    activ, implant, well = (layer_region(layout, name) for name in ("Activ", "pSD", "NWell"))
    return {"p": activ & implant, "n": (activ - implant) & well, "NWell": well, "Metal1": layer_region(layout, "Metal1")}


def hole(region):
    """The one hole of a region that is one polygon with exactly one hole, or None."""
    polygons = list(region.each())
    if len(polygons) != 1 or polygons[0].holes() != 1:
        return None
    return db.Region(db.Polygon(list(polygons[0].each_point_hole(0))))


def encloses(opening, box):
    return opening is not None and (db.Region(box) - opening).is_empty()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    print(f"building every cell in {folder}")
    build.build_all(folder)
    string = read(folder / "gds" / "rstring_half.gds")
    string = string.top_cell().bbox()
    print(f"rstring_half spans {string} in dbu")
    return folder, string


@pytest.fixture(scope="module")
def layers(built):
    folder, _ = built
    return ring_layers(read(folder / "gds" / "guardring_string.gds"))


# Closed rings around the string, read back from the GDS

@pytest.mark.parametrize("name", ["p", "n", "NWell", "Metal1"])
def test_ring_is_closed_around_the_string(built, layers, name):
    _, string = built
    clear = string.enlarged(1000, 1000)
    found = layers[name]
    print(f"{name}: {found.count()} polygons, holes {[polygon.holes() for polygon in found.each()]}")
    if name == "Metal1":
        # Two separate Metal1 rings, one on each net
        parts = [db.Region(polygon) for polygon in found.each()]
        assert len(parts) == 2
        assert all(encloses(hole(part), clear) for part in parts)
    else:
        assert encloses(hole(found), clear)


def test_ring_edges_against_hand_calculation(built, layers):
    # rstring_half spans -2.53 to 39.53 um by -5.06 to 4.06 um: its ring of 1 um at 1.5 um from the
    # unit row and the tracks, and 0.03 um of pSD. The pSD of the p ring starts 1 um outside that,
    # so its Activ starts at 1.03 um and ends at 2.03 um. The NWell starts 0.24 um out (NW.f), the n
    # Activ 0.31 um further in the well, and the n ring ends at 3.58 um with its NWell at 3.89 um.
    _, string = built
    assert (string.left, string.bottom, string.right, string.top) == (-2530, -5060, 39530, 4060)
    expected = {"p": (1030, 2030), "n": (2580, 3580), "NWell": (2270, 3890)}
    for name, (inner, outer) in expected.items():
        ring = layers[name]
        opening = hole(ring).bbox()
        print(f"{name}: opening {opening}, outline {ring.bbox()}")
        assert opening == string.enlarged(inner, inner)
        assert ring.bbox() == string.enlarged(outer, outer)
    assert layer_region(read(built[0] / "gds" / "guardring_string.gds"), "pSD").bbox() == \
        string.enlarged(2060, 2060)


def test_rings_sit_on_their_own_nets(built, layers):
    folder, _ = built
    path = folder / "gds" / "guardring_string.gds"
    extraction = gdsread.Extraction(path)
    assert extraction.labels() == {"VSS", "VDD"}
    assert extraction.label_nets("VSS") == 1 and extraction.label_nets("VDD") == 1

    # Probe each ring at the middle of its bottom side
    dbu = extraction.layout.dbu
    for kind, net in (("p", "VSS"), ("n", "VDD")):
        ring = layers[kind]
        bottom = (ring.bbox().bottom + hole(ring).bbox().bottom) / 2
        point = (ring.bbox().center().x * dbu, bottom * dbu)
        print(f"{kind} ring at {point} um")
        assert extraction.net(extraction.diffusion, *point) == net
        assert extraction.net(extraction.l2n.layer_by_name("Metal1"), *point) == net


def test_labels_sit_on_metal1_over_their_ring(built, layers):
    layout = read(built[0] / "gds" / "guardring_string.gds")
    texts = layout.top_cell().shapes(layout.layer(*pdk.LAYERS["Metal1.text"]))
    found = {shape.text.string: shape.text.trans.disp for shape in texts.each()}
    assert set(found) == {"VSS", "VDD"}
    pins = layer_region(layout, "Metal1.pin")
    for kind, net in (("p", "VSS"), ("n", "VDD")):
        spot = db.Box(found[net], found[net]).enlarged(1, 1)
        assert not (db.Region(spot) & layers[kind]).is_empty(), net
        assert not (db.Region(spot) & pins).is_empty(), net


def test_netlist_has_two_ports_and_no_devices(built):
    folder, _ = built
    text = (folder / "netlist" / "guardring_string.spice").read_text()
    print(text)
    assert re.search(r"^\.subckt guardring_string VSS VDD$", text, re.M)
    assert re.search(r"^\.ends guardring_string$", text, re.M)
    body = text[text.index(".subckt"):text.index(".ends")].splitlines()[1:]
    assert body == []


def test_geometry_on_grid(built):
    layout = read(built[0] / "gds" / "guardring_string.gds")
    off = 0
    for index in layout.layer_indexes():
        for polygon in db.Region(layout.top_cell().begin_shapes_rec(index)).each():
            off += sum(1 for point in polygon.each_point_hull() if point.x % pdk.GRID_NM or point.y % pdk.GRID_NM)
    assert off == 0


def test_record_has_no_matched_units(built):
    record = json.loads((built[0] / "gds" / "guardring_string.json").read_text())
    assert (record["units"], record["match"], record["end_dummies"], record["rows"]) == ([], [], False, [])
    assert [ring["kind"] for ring in record["rings"]] == ["p", "n"]


# A cut ring is found open by the same reading

def cut(source, target, name, region):
    """Copy of a written ring with a 0.2 um slot cut across the bottom side of one layer."""
    layout = read(source)
    top = layout.top_cell()
    top.flatten(True)
    index = layout.layer(*pdk.LAYERS[name])
    inside = hole(region).bbox()
    slot = db.Box(inside.center().x - 100, region.bbox().bottom - 100, inside.center().x + 100, inside.bottom + 100)
    kept = db.Region(top.begin_shapes_rec(index)) - db.Region(slot)
    top.shapes(index).clear()
    top.shapes(index).insert(kept)
    layout.write(str(target))
    return target


# A slot in the NWell also takes the n+ Activ of the ring out of the well there
@pytest.mark.parametrize("layer_name,ring,closed", [("Activ", "p", ["n", "NWell"]), ("Activ", "n", ["p", "NWell"]),
                                                    ("NWell", "NWell", ["p"])])
def test_cut_ring_is_found_open(built, layers, tmp_path, layer_name, ring, closed):
    folder, string = built
    path = cut(folder / "gds" / "guardring_string.gds", tmp_path / "cut.gds", layer_name, layers[ring])
    found = ring_layers(read(path))[ring]
    print(f"{ring} after the cut: {found.count()} polygons, holes {[polygon.holes() for polygon in found.each()]}")
    assert hole(found) is None
    assert not encloses(hole(found), string.enlarged(1000, 1000))

    # The other rings stay closed
    for other in closed:
        assert hole(ring_layers(read(path))[other]) is not None, other


# Other orders and widths

@pytest.mark.parametrize("rings,width", [(("p",), 1.0), (("n", "p"), 0.3), (("p", "n"), 0.3), (("p", "n"), 2.0)])
def test_other_rings_are_closed(tmp_path, rings, width):
    box = (0.0, 0.0, 5.0, 3.0)
    print(f"drawing {rings} {width} um wide")
    guardring.draw("ring", box, rings, clearance=0.5, width=width, build=tmp_path)
    layers = ring_layers(read(tmp_path / "gds" / "ring.gds"))
    clear = db.Box(-500, -500, 5500, 3500)
    for kind in rings:
        assert encloses(hole(layers[kind]), clear), kind
    if "n" in rings:
        assert encloses(hole(layers["NWell"]), clear)
    else:
        assert layers["NWell"].is_empty() and layers["n"].is_empty()

    # Every layer of the innermost ring stays out of the clearance
    drawn = read(tmp_path / "gds" / "ring.gds")
    for name in ("Activ", "pSD", "NWell", "Cont", "Metal1"):
        assert (layer_region(drawn, name) & db.Region(clear)).is_empty(), name


def test_wide_ring_spaces_its_contacts_for_cnt_b1(tmp_path):
    # 2 um holds five contacts across at 0.34 um, so the ring goes to 0.36 um (0.2 um space)
    guardring.draw("wide", (0, 0, 5, 3), ("p",), clearance=0.5, width=2.0, build=tmp_path)
    contacts = sorted({polygon.bbox().left for polygon in layer_region(read(tmp_path / "gds" / "wide.gds"), "Cont")
                       .each() if polygon.bbox().top < -500})
    steps = {right - left for left, right in zip(contacts, contacts[1:])}
    print(f"contact steps {steps}")
    assert steps == {360}


# Bad parameters

@pytest.mark.parametrize("change,message", [
    ({"box": (0, 0, 5.003, 3)}, "off the 5 nm grid"),
    ({"box": (0, 0, 0, 3)}, "empty or inverted"),
    ({"box": (0, 3, 5, 0)}, "empty or inverted"),
    ({"box": (5, 0, 0, 3)}, "empty or inverted"),
    ({"box": (0, 0, 5)}, "left, bottom, right, top"),
    ({"box": (0, 0, 5, None)}, "missing"),
    ({"width": 0.295}, "too narrow for a contact"),
    ({"width": 0.2975}, "off the 5 nm grid"),
    ({"rings": ("p", "q")}, "unknown ring kind"),
    ({"rings": "pn"}, "list of ring kinds"),
    ({"rings": ()}, "list of ring kinds"),
    ({"rings": ("p", "n", "p")}, "once at most"),
    ({"rings": ("n",)}, "needs a p ring"),
    ({"clearance": -0.005}, "must not be negative"),
    ({"box": (0, 0, 0.61, 3), "clearance": 0}, "opening"),
    ({"nets": {"p": "VSS", "n": "VSS"}}, "its own net"),
    ({"nets": {"p": "VSS"}}, "needs a net name"),
])
def test_ring_bad_parameters(tmp_path, change, message):
    arguments = {"name": "bad", "box": (0, 0, 5, 3), "rings": ("p", "n"), "clearance": 0.5, "width": 1.0,
                 "build": tmp_path} | change
    with pytest.raises(LayoutError, match=message):
        guardring.draw(**arguments)
    assert not (tmp_path / "gds" / "bad.gds").exists()
    assert not (tmp_path / "netlist" / "bad.spice").exists()


def test_limits_just_inside_are_drawn(tmp_path):
    guardring.draw("edge", (0, 0, 0.62, 0.62), ("p", "n"), clearance=0, width=0.3, build=tmp_path)
    layers = ring_layers(read(tmp_path / "gds" / "edge.gds"))
    assert encloses(hole(layers["p"]), db.Box(0, 0, 620, 620))


def test_box_of_a_missing_or_garbled_gds(tmp_path):
    with pytest.raises(LayoutError, match="cannot be read"):
        guardring.cell_box(tmp_path / "none.gds")
    (tmp_path / "garbled.gds").write_bytes(b"not a layout")
    with pytest.raises(LayoutError, match="cannot be read"):
        guardring.cell_box(tmp_path / "garbled.gds")


def test_tie_ring_refuses_unknown_kind_and_narrow_width():
    layout = pdk.new_layout()
    cell = layout.create_cell("ring")
    with pytest.raises(LayoutError, match="unknown tie kind"):
        pdk.tie_ring(cell, "q", 0, 0, 5000, 5000)
    with pytest.raises(LayoutError, match="no room for a contact"):
        pdk.tie_ring(cell, "p", 0, 0, 5000, 5000, width=295)
    assert cell.bbox().empty()
