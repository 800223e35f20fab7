"""Devices and nets read back from a written GDS."""

from dataclasses import dataclass

import klayout.db as db

from wangaincell import pdk

# Label layers of each metal
TEXTS = {metal: f"{metal}.text" for metal in pdk.METALS + ("TopMetal1",)}

# Probe this far outside a gate or resistor body, in um
STEP_UM = 0.1


@dataclass(frozen=True)
class Gate:
    x_nm: int
    y_nm: int
    width_nm: int
    length_nm: int
    gate: str
    left: str
    right: str


@dataclass(frozen=True)
class Plate:
    x_nm: int
    y_nm: int
    width_nm: int
    length_nm: int
    top: str
    bottom: str
    diffusions: int


@dataclass(frozen=True)
class Tie:
    x_nm: int
    y_nm: int
    kind: str
    net: str
    contacts: int
    metal: frozenset


@dataclass(frozen=True)
class Well:
    x_nm: int
    y_nm: int
    net: str
    gates: tuple
    ties: tuple


@dataclass(frozen=True)
class Body:
    x_nm: int
    y_nm: int
    width_nm: int
    length_nm: int
    bottom: str
    top: str


class Extraction:
    """Connectivity of one top cell, from Activ, GatPoly and NWell up to TopMetal1 and the MIM top plate.

    The substrate is not a net here, so a p tie is on the net that its own contacts reach.
    """

    def __init__(self, path):
        self.path = path
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise ValueError(f"{path} cannot be read as GDS: {error}") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path} has {len(tops)} top cells, not one")
        self.top = tops[0]
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))

        # Drawn layers, and the derived ones that carry current
        drawn = {name: self.l2n.make_layer(self._index(name), name)
                 for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3",
                              "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "MIM", "Vmim", "PolyRes",
                              "NWell", "pSD")}
        texts = {metal: self.l2n.make_text_layer(self._index(text), text) for metal, text in TEXTS.items()}
        self.gates = drawn["Activ"] & drawn["GatPoly"]
        # The kit's rppd draws no GatPoly under its body, only PolyRes
        self.bodies = drawn["PolyRes"]
        self.diffusion = drawn["Activ"] - drawn["GatPoly"]
        self.poly = drawn["GatPoly"] - drawn["PolyRes"]
        self.metal5, self.mim = drawn["Metal5"], drawn["MIM"]
        self.metal1, self.cont = drawn["Metal1"], drawn["Cont"]

        # Ties: n+ in an n-well, p+ outside every n-well
        self.nwell = drawn["NWell"]
        self.n_ties = (self.diffusion - drawn["pSD"]) & self.nwell
        self.p_ties = (self.diffusion & drawn["pSD"]) - self.nwell
        for name in ("gates", "diffusion", "poly", "n_ties", "p_ties"):
            self.l2n.register(getattr(self, name), name)

        # Connect contacts and vias up the stack; the MIM top plate reaches TopMetal1 through Vmim only
        stack = [self.diffusion, self.poly] + [drawn[name] for name in (
            "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
            "TopVia1", "TopMetal1")]
        for region in stack + [drawn["MIM"], drawn["Vmim"]]:
            self.l2n.connect(region)
        for low in (self.diffusion, self.poly):
            self.l2n.connect(low, drawn["Cont"])
        for low, high in zip(stack[2:], stack[3:]):
            self.l2n.connect(low, high)
        self.l2n.connect(drawn["MIM"], drawn["Vmim"])
        self.l2n.connect(drawn["Vmim"], drawn["TopMetal1"])
        for metal, text in texts.items():
            self.l2n.connect(drawn[metal], text)

        # Join each n-well to the n ties inside it
        for region in (self.nwell, self.n_ties):
            self.l2n.connect(region)
        self.l2n.connect(self.n_ties, self.diffusion)
        self.l2n.connect(self.n_ties, self.nwell)

        self.l2n.extract_netlist()

    def _index(self, name):
        return self.layout.layer(*pdk.LAYERS[name])

    def net(self, region, x_um, y_um):
        """Label of the net under a point, $N for an unlabelled net, None for no shape."""
        found = self.l2n.probe_net(region, db.DPoint(x_um, y_um))
        return None if found is None else found.expanded_name()

    def net_at(self, region, point):
        """Label of the net under a point given in dbu, as net() gives it."""
        found = self.l2n.probe_net(region, point)
        return None if found is None else found.expanded_name()

    def pieces(self, region, x_um, y_um, on):
        """Count of merged shapes of region on, in the net under a point of region."""
        found = self.l2n.probe_net(region, db.DPoint(x_um, y_um))
        if found is None:
            return 0
        return self.l2n.shapes_of_net(found, on, True).merged().count()

    def boxes(self, region, what):
        """Bounding boxes of the merged shapes of a region, in dbu and in um."""
        found = [(polygon.bbox(), polygon.bbox().to_dtype(self.layout.dbu)) for polygon in region.merged().each()]
        if not found:
            raise ValueError(f"{self.path} holds no {what}")
        return found

    def labels(self):
        """Every label text on a metal of the top cell."""
        names = set()
        for text in TEXTS.values():
            for shape in self.top.shapes(self._index(text)).each():
                names.add(shape.text.string)
        return names

    def label_nets(self, name):
        """Count of separate nets that carry a label of this name."""
        nets = set()
        for metal, text in TEXTS.items():
            for shape in self.top.shapes(self._index(text)).each():
                if shape.text.string == name:
                    point = shape.text.trans.disp.to_dtype(self.layout.dbu)
                    region = self.l2n.layer_by_name(metal)
                    found = self.l2n.probe_net(region, point)
                    nets.add(found.cluster_id if found is not None else None)
        return len(nets)


def pair_gates(path):
    """Every MOS gate of a written pair, with the nets of its gate and of each side."""
    return _gates(Extraction(path))


def bank_units(path):
    """Every MIM plate of a written bank with its top and bottom nets, and every MOS gate."""
    extraction = Extraction(path)
    plates = []
    for box, um in extraction.boxes(extraction.mim, "MIM plate"):
        x, y = um.center().x, um.center().y
        plates.append(Plate(box.center().x, box.center().y, box.width(), box.height(),
                            extraction.net(extraction.mim, x, y), extraction.net(extraction.metal5, x, y),
                            extraction.pieces(extraction.metal5, x, y, extraction.diffusion)))
    gates = _gates(extraction) if not extraction.gates.is_empty() else []
    return sorted(plates, key=lambda plate: (plate.y_nm, plate.x_nm)), gates


def _gates(extraction):
    return [gate for _, gate in _gate_boxes(extraction)]


def _gate_boxes(extraction):
    found = []
    for box, um in extraction.boxes(extraction.gates, "MOS gate"):
        y = um.center().y
        found.append((box, Gate(box.center().x, box.center().y, box.height(), box.width(),
                                extraction.net(extraction.poly, um.center().x, y),
                                extraction.net(extraction.diffusion, um.left - STEP_UM, y),
                                extraction.net(extraction.diffusion, um.right + STEP_UM, y))))
    return found


def _interior(polygon):
    """A point inside a Manhattan polygon, the centre of one of its pieces."""
    for piece in polygon.decompose_trapezoids():
        centre = piece.bbox().center()
        if polygon.inside(centre):
            return centre
    raise ValueError(f"no point found inside {polygon}")


def _tie_shapes(extraction):
    cuts = db.Region(list(extraction.cont.each()))
    cover = db.Region(list(extraction.metal1.each()))
    found = []
    for kind, region in (("n", extraction.n_ties), ("p", extraction.p_ties)):
        for polygon in region.merged().each():
            inner = cuts.inside(db.Region(polygon))

            # Take the net of the Metal1 over each cut, and None for a cut that Metal1 does not cover.
            # The cover is found by area because probe_net on Metal1 also reports the net of a bare cut.
            covered = inner.inside(cover)
            metal = {extraction.net_at(extraction.metal1, cut.bbox().center()) for cut in covered.each()}
            if not inner.not_inside(cover).is_empty():
                metal.add(None)
            metal = frozenset(metal)
            box = polygon.bbox()
            found.append((polygon, Tie(box.center().x, box.center().y, kind,
                                       extraction.net_at(extraction.diffusion, _interior(polygon)), inner.count(), metal)))
    return found


def ties(path):
    """Every tie of a written cell, with the net of its diffusion and of the Metal1 over each contact."""
    return [tie for _, tie in _tie_shapes(Extraction(path))]


def wells(path):
    """Every merged n-well of a written cell, with its net and the MOS gates and n ties inside it."""
    extraction = Extraction(path)
    gates = _gate_boxes(extraction) if not extraction.gates.is_empty() else []
    ties = [(polygon, tie) for polygon, tie in _tie_shapes(extraction) if tie.kind == "n"]
    found = []
    for polygon in extraction.nwell.merged().each():
        well = db.Region(polygon)
        box = polygon.bbox()
        found.append(Well(box.center().x, box.center().y, extraction.net_at(extraction.nwell, _interior(polygon)),
                          tuple(gate for area, gate in gates if (db.Region(area) - well).is_empty()),
                          tuple(tie for shape, tie in ties if (db.Region(shape) - well).is_empty())))
    return sorted(found, key=lambda well: (well.y_nm, well.x_nm))


def string_bodies(path):
    """Every rppd body of a written string, with the nets at its two heads."""
    extraction = Extraction(path)
    bodies = []
    for box, um in extraction.boxes(extraction.bodies, "rppd body"):
        x = um.center().x
        bodies.append(Body(box.center().x, box.center().y, box.width(), box.height(),
                           extraction.net(extraction.poly, x, um.bottom - STEP_UM),
                           extraction.net(extraction.poly, x, um.top + STEP_UM)))
    return sorted(bodies, key=lambda body: body.x_nm)


def rows(gates, groups):
    """Gates in rows from the bottom, each left to right, as a group letter each.

    groups maps a gate net to its letter; a gate on any other net reads '?'.
    """
    by_row = {}
    for gate in gates:
        by_row.setdefault(gate.y_nm, []).append(gate)
    return ["".join(groups.get(gate.gate, "?") for gate in sorted(row, key=lambda gate: gate.x_nm))
            for _, row in sorted(by_row.items())]


def centroid(gates, net):
    """Mean gate centre, in nm, of the gates on one gate net."""
    members = [gate for gate in gates if gate.gate == net]
    if not members:
        raise ValueError(f"no gate on net {net}")
    return (sum(gate.x_nm for gate in members) / len(members),
            sum(gate.y_nm for gate in members) / len(members))


def chain(bodies, start):
    """Nets along a series string from start, and the bodies left off it."""
    left = list(bodies)
    nets = [start]
    while True:
        step = [body for body in left if nets[-1] in (body.bottom, body.top)]
        if len(step) != 1:
            break
        body = step[0]
        left.remove(body)
        nets.append(body.top if body.bottom == nets[-1] else body.bottom)
    return nets, left


def off_grid_points(path):
    """Corners of every shape of a written GDS that lie off the 5 nm grid."""
    layout = db.Layout()
    layout.read(str(path))
    off = 0
    for index in layout.layer_indexes():
        for polygon in db.Region(layout.top_cell().begin_shapes_rec(index)).each():
            off += sum(1 for point in polygon.each_point_hull() if point.x % pdk.GRID_NM or point.y % pdk.GRID_NM)
    return off
