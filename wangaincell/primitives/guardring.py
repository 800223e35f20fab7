"""Guard rings."""

from pathlib import Path

import klayout.db as db

from .. import pdk
from ..netlist import Subckt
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


def draw(name, box, rings=("p", "n"), clearance=1.0, width=1.0, nets=None, build="build"):
    """Draw closed tie rings around box, write build/gds/NAME.gds and build/netlist/NAME.spice, return the record.

    rings lists the kinds from the inside out: "p" is p+ Activ in pSD on the substrate net, "n" is
    n+ Activ in an NWell ring on the well net. Every layer of the innermost ring, its implant or
    well included, stays clearance um outside box.
    """
    kinds = _kinds(rings)
    area = _box(box)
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
    top = layout.create_cell(name)
    netlist = Subckt(name, [names[kind] for kind in kinds], f"guard rings of {name}, {' '.join(kinds)} from the inside")
    record = {"cell": name, "grid_nm": pdk.GRID_NM, "rows": [], "units": [], "match": [], "end_dummies": False,
              "box_nm": [area.left, area.bottom, area.right, area.top], "clearance_nm": gap, "width_nm": ring_width,
              "rings": []}

    # Draw the rings and label each on its Metal1 corner
    for kind, (inner, outer) in zip(kinds, boxes):
        ring = pdk.tie_ring(top, kind, outer.left, outer.bottom, outer.right, outer.top, ring_width)
        corner = db.Box(ring.left + METAL_INSET, ring.bottom + METAL_INSET,
                        ring.left + ring_width - METAL_INSET, ring.bottom + ring_width - METAL_INSET)
        pdk.port(top, "Metal1", names[kind], corner)
        record["rings"].append({"kind": kind, "net": names[kind],
                                "inner_nm": [inner.left, inner.bottom, inner.right, inner.top],
                                "outer_nm": [outer.left, outer.bottom, outer.right, outer.top]})

    build = Path(build)
    pdk.write(layout, top, build / "gds" / f"{name}.gds", record)
    netlist.write(build / "netlist" / f"{name}.spice")
    return record
