"""Guard rings."""

from pathlib import Path

import klayout.db as db

from .. import pdk
from ..netlist import Subckt, read_subckt
from ..pdk import LayoutError

KINDS = ("p", "n")
NETS = {"p": "VSS", "n": "VDD"}

# NWell to a p+ substrate tie (NW.f)
NWELL_TO_PTAP = 240

# Narrowest opening inside the innermost ring on any layer: NW.b, which also covers pSD.b and pSD.l
MIN_OPENING = 620

METAL_INSET = 20


def cell_box(path):
    """Bounding box (left, bottom, right, top) in um of the one top cell of a written GDS."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read as GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, not one")
    box = tops[0].bbox()
    if box.empty():
        raise LayoutError(f"{path} draws nothing")
    return tuple(round(value * layout.dbu, 6) for value in (box.left, box.bottom, box.right, box.top))


def ring_gap(inner, outer):
    """Activ to Activ between neighbouring rings, one of each kind."""
    if {inner, outer} != set(KINDS):
        raise LayoutError(f"neighbouring rings must be one p and one n, got {inner} and {outer}")
    return pdk.NWELL_OVER_TIE + NWELL_TO_PTAP


def _kinds(rings):
    if isinstance(rings, str) or not isinstance(rings, (list, tuple)) or not rings:
        raise LayoutError(f"rings must be a list of ring kinds from the inside out, got {rings!r}")
    for kind in rings:
        if kind not in KINDS:
            raise LayoutError(f"unknown ring kind {kind!r}; known: {', '.join(KINDS)}")
    if len(set(rings)) != len(rings):
        raise LayoutError(f"each kind of ring is drawn once at most, got {list(rings)}")
    if "p" not in rings:
        raise LayoutError("a guard ring cell needs a p ring, which ties the substrate (LU.b)")
    return list(rings)


def _box(box):
    if isinstance(box, str) or not isinstance(box, (list, tuple)) or len(box) != 4:
        raise LayoutError(f"box must be (left, bottom, right, top) in um, got {box!r}")
    left, bottom, right, top = (pdk.to_nm(value, f"box {side}")
                                for value, side in zip(box, ("left", "bottom", "right", "top")))
    if right <= left or top <= bottom:
        raise LayoutError(f"box {tuple(box)} is empty or inverted")
    return db.Box(left, bottom, right, top)


def _nets(nets, kinds):
    nets = dict(NETS if nets is None else nets)
    names = []
    for kind in kinds:
        name = nets.get(kind)
        if not isinstance(name, str) or not name:
            raise LayoutError(f"the {kind} ring needs a net name, got {name!r}")
        names.append(name)
    if len(set(names)) != len(names):
        raise LayoutError(f"every ring needs its own net, got {names}")
    return dict(zip(kinds, names))


def _inside(inside, name, build):
    """GDS, box in um and .subckt of a cell written earlier in the same build folder."""
    if not isinstance(inside, str) or not inside:
        raise LayoutError(f"inside must name a cell written in the build folder, got {inside!r}")
    if inside == name:
        raise LayoutError(f"{name} cannot enclose itself")
    gds = build / "gds" / f"{inside}.gds"
    spice = build / "netlist" / f"{inside}.spice"
    for path in (gds, spice):
        if not path.is_file():
            raise LayoutError(f"no written cell {inside}: {path} is missing")
    box = cell_box(gds)
    try:
        subckt = read_subckt(spice, inside)
    except ValueError as error:
        raise LayoutError(str(error)) from None
    return gds, box, subckt


def _read(layout, gds, subckt, name):
    """Read the cell inside into the new layout, before the ring cell exists."""
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != subckt.name:
        raise LayoutError(f"{gds} must hold one top cell {subckt.name}, got {[cell.name for cell in tops]}")
    if layout.has_cell(name):
        raise LayoutError(f"{gds} already holds a cell named {name}")
    if abs(layout.dbu - pdk.DBU_UM) > 1e-12:
        raise LayoutError(f"{gds} is drawn in {layout.dbu} um units, not {pdk.DBU_UM}")
    return tops[0]


def _enclose(top, child, subckt, gds):
    """Place the cell inside at the origin and repeat its pins and labels in top."""
    layout = top.layout()
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))

    # Copy pins and labels up, so that every port is labelled in the top cell
    found = set()
    for metal in pdk.METALS:
        for purpose in (".pin", ".text"):
            index = pdk.layer(layout, metal + purpose)
            for shape in child.shapes(index).each():
                top.shapes(index).insert(shape)
                if shape.is_text():
                    found.add(shape.text.string)
    missing = [port for port in subckt.ports if port not in found]
    if missing:
        raise LayoutError(f"{gds} labels no {', '.join(missing)} on metal in its top cell")


def draw(name, box=None, rings=("p", "n"), clearance=1.0, width=1.0, nets=None, inside=None, build="build"):
    """Draw closed tie rings around box, write build/gds/NAME.gds and build/netlist/NAME.spice, return the record.

    rings lists the kinds from the inside out: "p" is p+ Activ in pSD on the substrate net, "n" is
    n+ Activ in an NWell ring on the well net. Every layer of the innermost ring, its implant or
    well included, stays clearance um outside box.

    inside names a cell already written in build. Its top cell is placed at the origin, box defaults
    to its extent, and the netlist instantiates its .subckt once, with its ports ahead of the ring nets.
    """
    kinds = _kinds(rings)
    build = Path(build)
    if inside is not None:
        gds, extent, subckt = _inside(inside, name, build)
        box = extent if box is None else box
    if box is None:
        raise LayoutError("a guard ring needs a box or a cell inside")
    area = _box(box)
    if inside is not None and not _box(extent).inside(area):
        raise LayoutError(f"{inside} spans {extent} um, which box {tuple(box)} does not hold")
    gap = pdk.to_nm(clearance, "clearance")
    if gap < 0:
        raise LayoutError(f"clearance must not be negative, got {clearance} um")
    ring_width = pdk.to_nm(width, "ring width")
    if ring_width < pdk.TIE_MIN_NM:
        raise LayoutError(f"a ring {width} um wide is too narrow for a contact; "
                          f"it needs {pdk.TIE_MIN_NM / 1000} um")
    opening = area.enlarged(gap, gap)
    if min(opening.width(), opening.height()) < MIN_OPENING:
        raise LayoutError(f"the opening inside the rings, {opening.width() / 1000} by "
                          f"{opening.height() / 1000} um, is under {MIN_OPENING / 1000} um")
    names = _nets(nets, kinds)

    # Place each ring outside the last
    boxes = []
    inner = opening.enlarged(pdk.tie_grow(kinds[0]), pdk.tie_grow(kinds[0]))
    for index, kind in enumerate(kinds):
        if index:
            step = ring_gap(kinds[index - 1], kind)
            inner = boxes[-1][1].enlarged(step, step)
        boxes.append((inner, inner.enlarged(ring_width, ring_width)))

    layout = pdk.new_layout()
    if inside is not None:
        child = _read(layout, gds, subckt, name)
    top = layout.create_cell(name)
    ring_nets = [names[kind] for kind in kinds]
    record = {"cell": name, "grid_nm": pdk.GRID_NM, "rows": [], "units": [], "match": [], "end_dummies": False,
              "box_nm": [area.left, area.bottom, area.right, area.top], "clearance_nm": gap, "width_nm": ring_width,
              "rings": [], "inside": inside}

    # Netlist of the rings alone, or of the cell inside with the ring nets after its ports
    title = f"guard rings of {name}, {' '.join(kinds)} from the inside"
    if inside is None:
        netlist = Subckt(name, ring_nets, title)
    else:
        _enclose(top, child, subckt, gds)
        ports = list(subckt.ports) + [net for net in ring_nets if net not in subckt.ports]
        netlist = Subckt(name, ports, f"{title}, around {inside}")
        netlist.use(subckt)
        netlist.instance(inside, subckt, subckt.ports)

    # Draw the rings and label each on its Metal1 corner
    for kind, (inner, outer) in zip(kinds, boxes):
        ring = pdk.tie_ring(top, kind, outer.left, outer.bottom, outer.right, outer.top, ring_width)
        corner = db.Box(ring.left + METAL_INSET, ring.bottom + METAL_INSET,
                        ring.left + ring_width - METAL_INSET, ring.bottom + ring_width - METAL_INSET)
        pdk.port(top, "Metal1", names[kind], corner)
        record["rings"].append({"kind": kind, "net": names[kind],
                                "inner_nm": [inner.left, inner.bottom, inner.right, inner.top],
                                "outer_nm": [outer.left, outer.bottom, outer.right, outer.top]})

    pdk.write(layout, top, build / "gds" / f"{name}.gds", record)
    netlist.write(build / "netlist" / f"{name}.spice")
    return record
