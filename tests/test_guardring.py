"""Guard rings."""

import json
import re

import klayout.db as db
import pytest

from wangaincell import build, netlist, pdk
from wangaincell.pdk import LayoutError
from wangaincell.primitives import guardring, rstring

import gdsread


PORTS = ("C", "T1", "T2", "T3", "T4", "VSS", "VDD")


def layer_region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*pdk.LAYERS[name]))).merged()


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def ring_layers(layout, inside=None):
    """Merged p+ Activ, n+ Activ in NWell, NWell and Metal1 of a written ring cell.

    With inside, a box in dbu, only the shapes that reach out of it are kept, which leaves the
    guard rings and drops the cell they enclose.
    """
    activ, implant, well = (layer_region(layout, name) for name in ("Activ", "pSD", "NWell"))
    found = {"p": activ & implant, "n": (activ - implant) & well, "NWell": well, "Metal1": layer_region(layout, "Metal1")}
    if inside is None:
        return found
    return {name: db.Region([polygon for polygon in region.each() if not polygon.bbox().inside(inside)])
            for name, region in found.items()}


def hole(region):
    """The one hole of a region that is one polygon with exactly one hole, or None."""
    polygons = list(region.each())
    if len(polygons) != 1 or polygons[0].holes() != 1:
        return None
    return db.Region(db.Polygon(list(polygons[0].each_point_hole(0))))


def body(written):
    """Lines between the .subckt line of a read-back cell and its .ends."""
    lines = written.text.splitlines()
    start = max(index for index, line in enumerate(lines) if line.startswith(f".subckt {written.name} "))
    return lines[start + 1:-1]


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
    folder, string = built
    return ring_layers(read(folder / "gds" / "guardring_string.gds"), string)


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
    assert extraction.labels() == set(PORTS)
    assert extraction.label_nets("VDD") == 1

    # The string's own p+ ring and the outer one meet only through the substrate, which this reading leaves out
    assert extraction.label_nets("VSS") == 2

    # Probe each ring at the middle of its bottom side
    dbu = extraction.layout.dbu
    for kind, net in (("p", "VSS"), ("n", "VDD")):
        ring = layers[kind]
        bottom = (ring.bbox().bottom + hole(ring).bbox().bottom) / 2
        point = (ring.bbox().center().x * dbu, bottom * dbu)
        print(f"{kind} ring at {point} um")
        assert extraction.net(extraction.diffusion, *point) == net
        assert extraction.net(extraction.l2n.layer_by_name("Metal1"), *point) == net


def test_rings_reach_their_nets_through_contacts(built):
    folder, _ = built
    found = gdsread.ties(folder / "gds" / "guardring_string.gds")
    print(f"guardring_string: {len(found)} ties, {sum(tie.contacts for tie in found)} contacts")

    # The string's p+ ring, the outer p+ ring and the n+ ring
    assert sorted((tie.kind, tie.net, tie.metal) for tie in found) == [
        ("n", "VDD", {"VDD"}), ("p", "VSS", {"VSS"}), ("p", "VSS", {"VSS"})]


def test_labels_sit_on_metal_in_the_top_cell(built, layers):
    _, string = built
    layout = read(built[0] / "gds" / "guardring_string.gds")
    found = {}
    for metal in pdk.METALS:
        for shape in layout.top_cell().shapes(layout.layer(*pdk.LAYERS[f"{metal}.text"])).each():
            found.setdefault(shape.text.string, []).append((metal, shape.text.trans.disp))
    print(found)
    assert set(found) == set(PORTS)

    # Every label lies on a pin shape of its own metal
    for name, spots in found.items():
        for metal, point in spots:
            spot = db.Region(db.Box(point, point).enlarged(1, 1))
            assert not (spot & layer_region(layout, f"{metal}.pin")).is_empty(), name
            assert not (spot & layer_region(layout, metal)).is_empty(), name

    # VDD on the n ring, VSS on the outer p ring and again on the string's own ring
    assert len(found["VDD"]) == 1
    assert not (db.Region(db.Box(found["VDD"][0][1], found["VDD"][0][1]).enlarged(1, 1)) & layers["n"]).is_empty()
    outer = [point for _, point in found["VSS"] if not string.contains(point)]
    inner = [point for _, point in found["VSS"] if string.contains(point)]
    assert len(outer) == 1 and len(inner) == 1
    assert not (db.Region(db.Box(outer[0], outer[0]).enlarged(1, 1)) & layers["p"]).is_empty()
    for name in ("C", "T1", "T2", "T3", "T4"):
        assert [metal for metal, _ in found[name]] == ["Metal2"], name
        assert all(string.contains(point) for _, point in found[name]), name


# The string inside, read back from the GDS

def test_string_bodies_lie_inside_the_innermost_ring(built):
    folder, _ = built
    path = folder / "gds" / "guardring_string.gds"
    bodies = gdsread.string_bodies(path)
    print(f"{len(bodies)} rppd bodies from x = {bodies[0].x_nm} to {bodies[-1].x_nm} nm")
    assert len(bodies) == 19
    assert {(body.width_nm, body.length_nm) for body in bodies} == {(1000, 500)}

    # Rank the p+ rings from the inside out by their outline
    layout = read(path)
    rings = sorted(ring_layers(layout)["p"].each(), key=lambda polygon: polygon.bbox().area())
    print(f"p+ rings: {[polygon.bbox() for polygon in rings]}")
    assert len(rings) == 2 and all(polygon.holes() == 1 for polygon in rings)
    innermost = hole(db.Region(rings[0]))
    for body in bodies:
        box = db.Box(body.x_nm - body.width_nm // 2, body.y_nm - body.length_nm // 2,
                     body.x_nm + body.width_nm // 2, body.y_nm + body.length_nm // 2)
        assert encloses(innermost, box), body
    assert encloses(hole(db.Region(rings[1])), rings[0].bbox())


def test_string_inside_keeps_its_taps(built):
    bodies = gdsread.string_bodies(built[0] / "gds" / "guardring_string.gds")
    nets, left = gdsread.chain(bodies, "C")
    assert left == [bodies[0], bodies[-1]]
    assert {net: index for index, net in enumerate(nets) if not net.startswith("$")} == \
        {"C": 0, "T4": 2, "T3": 4, "T2": 8, "T1": 17}


def test_string_is_placed_once_at_the_origin(built):
    layout = read(built[0] / "gds" / "guardring_string.gds")
    top = layout.top_cell()
    placed = [(layout.cell(instance.cell_index).name, instance.trans) for instance in top.each_inst()]
    print(placed)
    assert [(name, str(trans)) for name, trans in placed] == [("rstring_half", "r0 0,0")]
    assert top.name == "guardring_string"


def test_netlist_holds_the_string_and_one_instance(built):
    folder, _ = built
    text = (folder / "netlist" / "guardring_string.spice").read_text()
    print(text)
    string = netlist.read_subckt(folder / "netlist" / "rstring_half.spice", "rstring_half")
    ring = netlist.read_subckt(folder / "netlist" / "guardring_string.spice", "guardring_string")
    assert ring.ports == PORTS
    assert string.text in text
    assert text.index(".subckt rstring_half ") < text.index(".subckt guardring_string ")
    assert len(re.findall(r"^XR(D)?\d+ .* rppd ", string.text, re.M)) == 19

    # One instance of the string on its own port names, without m=
    assert body(ring) == ["Xrstring_half C T1 T2 T3 T4 VSS rstring_half"]
    assert text.count(".subckt") == 2


def test_geometry_on_grid(built):
    assert gdsread.off_grid_points(built[0] / "gds" / "guardring_string.gds") == 0


def test_record_has_no_matched_units(built):
    record = json.loads((built[0] / "gds" / "guardring_string.json").read_text())
    assert (record["units"], record["match"], record["end_dummies"], record["rows"]) == ([], [], False, [])
    assert [ring["kind"] for ring in record["rings"]] == ["p", "n"]
    assert record["inside"] == "rstring_half"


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
    found = ring_layers(read(path), string)[ring]
    print(f"{ring} after the cut: {found.count()} polygons, holes {[polygon.holes() for polygon in found.each()]}")
    assert hole(found) is None
    assert not encloses(hole(found), string.enlarged(1000, 1000))

    # The other rings stay closed
    for other in closed:
        assert hole(ring_layers(read(path), string)[other]) is not None, other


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


def test_ring_alone_has_its_nets_as_ports_and_no_devices(tmp_path):
    guardring.draw("ring", (0, 0, 5, 3), ("p", "n"), clearance=0.5, build=tmp_path)
    text = (tmp_path / "netlist" / "ring.spice").read_text()
    print(text)
    assert re.search(r"^\.subckt ring VSS VDD$", text, re.M)
    assert re.search(r"^\.ends ring$", text, re.M)
    ring = netlist.read_subckt(tmp_path / "netlist" / "ring.spice", "ring")
    assert ring.ports == ("VSS", "VDD")
    assert body(ring) == []
    assert text.count(".subckt") == 1
    layout = read(tmp_path / "gds" / "ring.gds")
    assert list(layout.top_cell().each_inst()) == []


# Rings around a small string written in the same folder

@pytest.fixture
def small(tmp_path):
    rstring.draw("small", 1.0, 0.5, [1, 2], centre="M", substrate="GND", build=tmp_path)
    return tmp_path


def test_ring_around_a_cell_takes_its_box_and_ports(small):
    box = guardring.cell_box(small / "gds" / "small.gds")
    guardring.draw("ringed", rings=("p", "n"), clearance=0.5, nets={"p": "GND", "n": "VDD"}, inside="small",
                   build=small)
    ring = netlist.read_subckt(small / "netlist" / "ringed.spice", "ringed")
    print(ring.text)
    assert ring.ports == ("M", "T1", "T2", "GND", "VDD")
    assert body(ring) == ["Xsmall M T1 T2 GND small"]

    # The innermost ring opens 0.5 um plus its pSD outside the string as read back
    drawn = layer_region(read(small / "gds" / "ringed.gds"), "Activ")
    edges = db.Box(*(round(value * 1000) for value in box))
    outer = [polygon for polygon in drawn.each() if polygon.holes() == 1 and not polygon.bbox().inside(edges)]
    assert len(outer) == 2
    innermost = min(outer, key=lambda polygon: polygon.bbox().area())
    assert hole(db.Region(innermost)).bbox() == edges.enlarged(530, 530)


def test_ring_around_a_ringed_cell_keeps_every_subckt(small):
    guardring.draw("ringed", rings=("p", "n"), clearance=0.5, nets={"p": "GND", "n": "VDD"}, inside="small",
                   build=small)
    guardring.draw("twice", rings=("p", "n"), clearance=0.5, nets={"p": "GND", "n": "VDD"}, inside="ringed",
                   build=small)
    text = (small / "netlist" / "twice.spice").read_text()
    print(text)
    defined = re.findall(r"^\.subckt (\S+) ", text, re.M)
    assert defined == ["small", "ringed", "twice"]
    assert re.findall(r"^X\S+ .* (ringed|small)$", text, re.M) == ["small", "ringed"]
    assert netlist.read_subckt(small / "netlist" / "twice.spice", "twice").ports == ("M", "T1", "T2", "GND", "VDD")


def test_ring_with_a_given_box_keeps_it(small):
    guardring.draw("ringed", (-5, -8, 15, 8), ("p",), clearance=0.5, nets={"p": "GND"}, inside="small",
                   build=small)
    ring = netlist.read_subckt(small / "netlist" / "ringed.spice", "ringed")
    assert ring.ports == ("M", "T1", "T2", "GND")
    found = ring_layers(read(small / "gds" / "ringed.gds"))["p"]
    largest = max(found.each(), key=lambda polygon: polygon.bbox().area())
    assert hole(db.Region(largest)).bbox() == db.Box(-5530, -8530, 15530, 8530)


@pytest.mark.parametrize("inside,remove,message", [
    ("missing", None, "no written cell missing"),
    ("small", "netlist", "no written cell small"),
    ("small", "gds", "no written cell small"),
    ("ringed", None, "cannot enclose itself"),
    ("", None, "must name a cell"),
])
def test_ring_around_a_missing_cell_is_refused(small, inside, remove, message):
    if remove == "netlist":
        (small / "netlist" / "small.spice").unlink()
    if remove == "gds":
        (small / "gds" / "small.gds").unlink()
    with pytest.raises(LayoutError, match=message):
        guardring.draw("ringed", rings=("p", "n"), inside=inside, build=small)
    assert not (small / "gds" / "ringed.gds").exists()
    assert not (small / "netlist" / "ringed.spice").exists()


def test_ring_around_a_cell_refuses_a_box_that_cuts_it(small):
    with pytest.raises(LayoutError, match="does not hold"):
        guardring.draw("ringed", (0, 0, 5, 3), ("p",), nets={"p": "GND"}, inside="small", build=small)
    assert not (small / "gds" / "ringed.gds").exists()


def test_ring_around_a_cell_without_its_subckt_is_refused(small):
    path = small / "netlist" / "small.spice"
    path.write_text(path.read_text().replace(".subckt small ", ".subckt other "))
    with pytest.raises(LayoutError, match="0 .subckt small"):
        guardring.draw("ringed", rings=("p",), nets={"p": "GND"}, inside="small", build=small)


def test_ring_around_a_cell_with_an_unlabelled_port_is_refused(small):
    path = small / "netlist" / "small.spice"
    path.write_text(path.read_text().replace(" T2 GND\n", " T2 EXTRA GND\n"))
    with pytest.raises(LayoutError, match="labels no EXTRA"):
        guardring.draw("ringed", rings=("p",), nets={"p": "GND"}, inside="small", build=small)
    assert not (small / "gds" / "ringed.gds").exists()


# Reading a .subckt back

def test_read_subckt_joins_continuation_lines(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* cell\n.subckt cell A B\n+ C VSS w=1\nR1 A B 1k\n.ends cell\n")
    found = netlist.read_subckt(path, "cell")
    assert found.ports == ("A", "B", "C", "VSS")
    assert found.text.endswith(".ends cell\n")


@pytest.mark.parametrize("text,message", [
    ("* none\n", "0 .subckt cell"),
    (".subckt cell A\n.ends\n.subckt cell A\n.ends\n", "2 .subckt cell"),
    (".subckt cell A\nR1 A 0 1k\n", "no .ends"),
    (".subckt cell A A\n.ends\n", "distinct ports"),
])
def test_read_subckt_refuses_a_broken_netlist(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        netlist.read_subckt(path, "cell")


def test_instance_needs_its_subckt_and_every_port(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A B\n.ends cell\n")
    cell = netlist.read_subckt(path, "cell")
    top = netlist.Subckt("top", ["A", "B"])
    with pytest.raises(ValueError, match="before its .subckt"):
        top.instance("cell", cell, ["A", "B"])
    top.use(cell)
    with pytest.raises(ValueError, match="2 ports, got 1"):
        top.instance("cell", cell, ["A"])
    top.instance("cell", cell, ["A", "B"])
    assert top.text().endswith(".subckt cell A B\n.ends cell\n.subckt top A B\nXcell A B cell\n.ends top\n")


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
    ({"box": None}, "needs a box or a cell inside"),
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
