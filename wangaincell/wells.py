"""N-well junctions."""

import argparse
import ast
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import pdk
from .design import printouts
from .budget import BudgetError, element_lines, names_held, node_positions

PROGRAM = "python -m wangaincell.wells"
SUPPLIES = ("VDD", "VSS")
GROUND = "VSS"
JUNCTION = "ddnwpsub"
PREFIX = "XNW"
PMOS = "sg13_lv_pmos"

SCHEMATIC = Path("cells/gaincell6.spice")
SUBCKT = "gc6_half"
OUT = Path("build/wells")
OP_CORNER = "tt"

# Act.b of the kit: least space between two Activ shapes, here p+ Activ of neighbouring
# units inside one n-well
ACTIV_SPACE_NM = 210

# Merged floor of the plan by instance name. Each well lists (instance, units) and every
# unit of a PMOS whose bulk is off the supplies must be named exactly once.
MERGED = {
    "gc6_half": (
        ("M3 row 1", (("XM3", 3),)),
        ("M3 row 2", (("XM3", 3),)),
        ("M3 row 3", (("XM3", 2),)),
        ("switches on S", (("XSW1", 1), ("XBY2", 1), ("XBY3", 1), ("XBY4", 4))),
        ("SW2", (("XSW2", 1),)),
        ("SW3", (("XSW3", 1),)),
        ("SW4", (("XSW4", 1),)),
    ),
}
GROUPINGS = ("unit", "merged")

# The isolbox form holds the same ddnwpsub with the inner p-well tied to the n-well, which
# shorts its inner diode. signoff's schematic reader knows isolbox as a kit device but not
# ddnwpsub. The shorted diode is given the well's own size, so that no area in it is negative.
ISOLBOX = "isolbox"
FORMS = (ISOLBOX, JUNCTION)

# Layers that carry a well's tie up to its label, from the n+ tie to TopMetal2
EXTRA_LAYERS = {"TopVia2": (133, 0), "TopMetal2.text": (134, 25)}
STACK = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
LABELLED = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


class WellError(ValueError):
    pass


@dataclass(frozen=True)
class Well:
    net: str
    area_um2: float
    perimeter_um: float
    source: str


@dataclass(frozen=True)
class Junction:
    """Depletion terms of ddnwpsub at xd = 0: (C per um2 or um, grading, built-in voltage)."""
    area: tuple
    edge: tuple
    corner: tuple
    corner_um: float
    path: Path


@dataclass(frozen=True)
class Terms:
    area: float
    edge: float
    corner: float

    @property
    def total(self):
        return self.area + self.edge + self.corner


# Junction model

def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WellError("PDK_ROOT is not set, so the kit's diodes.lib cannot be found")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


_CALLS = {"sqrt": math.sqrt, "ln": math.log, "exp": math.exp}
_OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
              ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


def _evaluate(text, xds):
    """Value of a model expression in xds, with only arithmetic, sqrt, ln and exp."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id == "xds":
            return xds
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in _CALLS
                and len(node.args) == 1 and not node.keywords):
            return _CALLS[node.func.id](walk(node.args[0]))
        raise ValueError(f"unsupported part {ast.dump(node)}")

    try:
        value = walk(ast.parse(text.strip("'\""), mode="eval"))
    except (SyntaxError, ValueError, TypeError, ZeroDivisionError, OverflowError) as error:
        raise WellError(f"cannot evaluate {text!r}: {error}") from None
    if not isinstance(value, float) or not math.isfinite(value):
        raise WellError(f"{text!r} is not finite at xds = {xds}")
    return value


def _logical(lines):
    """Lines with continuations joined and comments dropped."""
    joined = []
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise WellError(f"continuation {text!r} follows no line")
            joined[-1] += " " + text[1:]
        else:
            joined.append(text)
    return joined


_PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|[^\s']+)")


def read_junction(path=None):
    """Area, edge and corner terms of the kit's ddnwpsub, read from diodes.lib."""
    path = models_folder() / "diodes.lib" if path is None else Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise WellError(f"{path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WellError(f"{path} cannot be read: {error}") from None

    # Find the subcircuit
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", JUNCTION]]
    if len(starts) != 1:
        raise WellError(f"{path} has {len(starts)} definitions of {JUNCTION}, not one")
    ends = [index for index in range(starts[0], len(lines)) if lines[index].lower().split()[:1] == [".ends"]]
    if not ends:
        raise WellError(f"{path}: {JUNCTION} has no .ends")
    body = _logical(lines[starts[0] + 1:ends[0]])

    # Diodes and their models; the .if branch at xd = 0 takes douteredge0
    models, diodes = {}, []
    for text in body:
        words = text.split()
        if words[0].lower() == ".model":
            if len(words) < 3:
                raise WellError(f"{path}: cannot parse {text!r}")
            models[words[1].lower()] = {key.lower(): value for key, value in _PARAMETER.findall(text)}
        elif words[0].lower().startswith("d"):
            if len(words) < 4:
                raise WellError(f"{path}: cannot parse {text!r}")
            diodes.append((words[0].lower(), words[3].lower(), {key.lower(): value for key, value in _PARAMETER.findall(text)}))

    def model(name, *keys):
        if name not in models:
            raise WellError(f"{path}: {JUNCTION} has no model {name}")
        lacking = [key for key in keys if key not in models[name]]
        if lacking:
            raise WellError(f"{path}: model {name} lacks {', '.join(lacking)}")
        return tuple(_evaluate(models[name][key], 0.0) for key in keys)

    def diode(name):
        found = [parameters for element, _, parameters in diodes if element == name]
        if len(found) != 1:
            raise WellError(f"{path}: {JUNCTION} has {len(found)} lines of {name}, not one")
        return found[0]

    # Every diode but the two capacitance terms must carry no charge of its own
    used = {model_name for _, model_name, _ in diodes}
    for name in sorted(used - {"doutcaparea_mod", "doutcapcorner_mod"}):
        if name not in models:
            raise WellError(f"{path}: {JUNCTION} uses model {name}, which it does not define")
        charged = [key for key in ("cj", "cj0", "cjo", "cjsw", "tt") if key in models[name]]
        if charged:
            raise WellError(f"{path}: model {name} of {JUNCTION} has {', '.join(charged)}, a term this script leaves out")

    # Area and edge scale with ab and pb, the corner with a fixed length
    area_diode = diode("doutcaparea")
    if area_diode.get("area") != "mf*abus" or area_diode.get("pj") != "mf*pbs":
        raise WellError(f"{path}: doutcaparea is no longer area=mf*abus pj=mf*pbs")
    corner_diode = diode("doutcapcorner")
    corner_length = re.fullmatch(r"mf\*([0-9.]+(?:e[-+]?\d+)?)", corner_diode.get("pj", ""))
    if corner_length is None:
        raise WellError(f"{path}: doutcapcorner has no pj=mf*LENGTH")
    if "cj" in models.get("doutcapcorner_mod", {}):
        raise WellError(f"{path}: doutcapcorner_mod has an area term, which this script leaves out")

    cj, mj, vj, cjsw, mjsw, php = model("doutcaparea_mod", "cj", "mj", "vj", "cjsw", "mjsw", "php")
    corner = model("doutcapcorner_mod", "cjsw", "mjsw", "php")

    # Model values are per um2 and per um, because abus and pbs are in um
    junction = Junction((cj, mj, vj), (cjsw, mjsw, php), corner, float(corner_length.group(1)), path)
    for name, term in (("area", junction.area), ("edge", junction.edge), ("corner", junction.corner)):
        if not all(value > 0 for value in term):
            raise WellError(f"{path}: the {name} term of {JUNCTION} is not positive at xd = 0: {term}")
    return junction


def capacitance(junction, area_um2, perimeter_um, bias_v):
    """Small-signal capacitance of one well, in F, at a reverse bias, by term."""
    if not isinstance(bias_v, (int, float)) or isinstance(bias_v, bool) or not math.isfinite(bias_v):
        raise WellError(f"reverse bias {bias_v!r} is not a number")
    if bias_v < 0:
        raise WellError(f"reverse bias {bias_v} V is forward; the depletion terms hold for 0 V or more")
    if area_um2 <= 0 or perimeter_um <= 0:
        raise WellError(f"a well needs a positive area and perimeter, got {area_um2} um2 and {perimeter_um} um")

    def depletion(term, size):
        value, grading, built_in = term
        return value * size * (1 + bias_v / built_in) ** -grading

    return Terms(depletion(junction.area, area_um2), depletion(junction.edge, perimeter_um),
                 depletion(junction.corner, junction.corner_um))


def sides(area_um2, perimeter_um):
    """l and w of the rectangle with this area and perimeter, l the longer."""
    half = perimeter_um / 4
    spread = half * half - area_um2
    if spread < -1e-9 * max(area_um2, 1.0):
        raise WellError(f"no rectangle has {area_um2} um2 inside {perimeter_um} um")
    root = math.sqrt(max(spread, 0.0))
    return half + root, half - root


# Wells of a written layout

def _interior(polygon):
    for piece in polygon.decompose_trapezoids():
        centre = piece.bbox().center()
        if polygon.inside(centre):
            return centre
    raise WellError(f"no point found inside {polygon}")


def _layer(layout, name):
    numbers = EXTRA_LAYERS.get(name) or pdk.LAYERS[name]
    return layout.layer(*numbers)


def gds_wells(path, cell=None):
    """Every n-well of a written cell with the labelled net that its n+ tie reaches."""
    path = Path(path)
    if not path.is_file():
        raise WellError(f"{path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WellError(f"{path} cannot be read as GDS: {error}") from None
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise WellError(f"{path} has {len(tops)} top cells; name the cell")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise WellError(f"{path} has no cell {cell}")

    # Keep the top cell's own labels, then flatten so that every net is a net of the top cell
    labels = []
    for metal in LABELLED:
        for shape in top.shapes(_layer(layout, f"{metal}.text")).each():
            if shape.is_text():
                labels.append((metal, shape.text.string, db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)))
    top.flatten(-1, True)

    nwell_index = _layer(layout, "NWell")
    if db.Region(top.shapes(nwell_index)).is_empty():
        raise WellError(f"{path}: cell {top.name} has no NWell")

    # Connect each well to its n+ tie and the tie up the metal stack
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {name: l2n.make_layer(_layer(layout, name), name) for name in ("NWell", "Activ", "pSD", *STACK)}
    nwell = drawn["NWell"]
    ties = (drawn["Activ"] & nwell) - drawn["pSD"]
    l2n.register(ties, "n_ties")
    for region in (nwell, ties, *(drawn[name] for name in STACK)):
        l2n.connect(region)
    l2n.connect(nwell, ties)
    l2n.connect(ties, drawn["Cont"])
    for low, high in zip(STACK, STACK[1:]):
        l2n.connect(drawn[low], drawn[high])
    l2n.extract_netlist()

    # Name the nets from the labels
    names = {}
    for metal, text, point in labels:
        net = l2n.probe_net(drawn[metal], point)
        if net is not None:
            names.setdefault(net.cluster_id, set()).add(text)

    dbu = layout.dbu
    flat = {name: db.Region(top.shapes(_layer(layout, name))) for name in ("NWell", "Activ", "pSD")}
    tie_shapes = (flat["Activ"] & flat["NWell"]) - flat["pSD"]
    wells = []
    for polygon in flat["NWell"].merged().each():
        centre = polygon.bbox().center()
        where = f"{path.name} {top.name} at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"
        if (tie_shapes & db.Region(polygon)).is_empty():
            raise WellError(f"the well {where} has no n+ tie")
        net = l2n.probe_net(nwell, _interior(polygon))
        held = names.get(net.cluster_id) if net is not None else None
        if not held:
            raise WellError(f"the tie of the well {where} reaches no labelled net")
        if len(held) > 1:
            raise WellError(f"the well {where} is on a net labelled {' and '.join(sorted(held))}")
        wells.append(Well(next(iter(held)), polygon.area() * dbu * dbu, polygon.perimeter() * dbu, where))
    return wells


# Wells of a schematic

@dataclass(frozen=True)
class Device:
    name: str
    bulk: str
    w: float
    l: float
    ng: int
    m: int


_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _number(text, what):
    match = _NUMBER.fullmatch(text)
    if match is None:
        raise WellError(f"{what} {text!r} is not a number")
    return float(match.group(1)) * _SCALE.get((match.group(2) or "").lower(), 1.0)


def find_subckt(lines, name):
    """Indices of the .subckt and .ends lines of one subcircuit."""
    starts = [index for index, line in enumerate(lines)
              if [word.lower() for word in line.split()[:2]] == [".subckt", name.lower()]]
    if len(starts) != 1:
        what = "no" if not starts else f"{len(starts)} definitions of"
        raise WellError(f"the netlist has {what} subcircuit {name}")
    for index in range(starts[0] + 1, len(lines)):
        if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends":
            return starts[0], index
    raise WellError(f"subcircuit {name} has no .ends")


def _elements(lines, start, end):
    try:
        return [(words, [word[3] for word in words]) for words in element_lines(lines, start + 1, end)]
    except BudgetError as error:
        raise WellError(str(error)) from None


def well_devices(text, subckt=SUBCKT):
    """PMOS devices of a subcircuit, split into those with their bulk on a signal net and the rest."""
    lines = text.splitlines()
    start, end = find_subckt(lines, subckt)
    signal, supply = [], []
    for _, tokens in _elements(lines, start, end):
        if tokens[0][0].upper() != "X":
            continue
        bare = [token for token in tokens if "=" not in token]
        if bare[-1].lower() != PMOS:
            continue
        nodes = node_positions(tokens)
        if len(nodes) != 4:
            raise WellError(f"{subckt}: {tokens[0]} has {len(nodes)} nodes, a {PMOS} needs 4")
        parameters = {}
        for token in tokens:
            if "=" in token:
                key, value = token.split("=", 1)
                parameters[key.lower()] = value
        for key in ("w", "l"):
            if key not in parameters:
                raise WellError(f"{subckt}: {tokens[0]} has no {key}")
        w = _number(parameters["w"], f"{subckt}: w of {tokens[0]}") * 1e6
        l = _number(parameters["l"], f"{subckt}: l of {tokens[0]}") * 1e6
        counts = {}
        for key in ("ng", "m"):
            value = _number(parameters.get(key, "1"), f"{subckt}: {key} of {tokens[0]}")
            if value != int(value) or value < 1:
                raise WellError(f"{subckt}: {key} of {tokens[0]} must be a whole number of at least 1, got {value:g}")
            counts[key] = int(value)
        device = Device(tokens[0], tokens[nodes[3]], w, l, counts["ng"], counts["m"])
        (supply if device.bulk.upper() in SUPPLIES else signal).append(device)
    return signal, supply


class Units:
    """NWell of one kit pmos at each size, drawn once."""

    def __init__(self):
        self.layout = pdk.new_layout()
        self.cells = {}

    def unit(self, device):
        key = (device.w, device.l, device.ng)
        if key not in self.cells:
            try:
                cell = pdk.device(self.layout, PMOS, w=device.w, l=device.l, ng=device.ng)
                well = db.Region(cell.begin_shapes_rec(pdk.layer(self.layout, "NWell"))).merged()
                activ = pdk.extent(cell, "Activ")
            except pdk.LayoutError as error:
                raise WellError(f"{device.name}: {error}") from None
            if well.count() != 1:
                raise WellError(f"the kit's pmos at w={device.w:g} l={device.l:g} ng={device.ng} draws "
                                f"{well.count()} NWell shapes, not one")
            self.cells[key] = (well, activ)
        return self.cells[key]


def _size(device):
    return f"{PMOS} w={device.w:g}u l={device.l:g}u ng={device.ng}"


def row_well(units, members):
    """NWell of units in one row, Activ bottoms aligned and Act.b apart, gaps between wells filled."""
    well, placed, x = db.Region(), [], 0
    for device in members:
        unit, activ = units.unit(device)
        moved = unit.moved(x - activ.left, -activ.bottom)
        well += moved
        placed.append(moved.bbox())
        x += activ.width() + ACTIV_SPACE_NM
    for left, right in zip(placed, placed[1:]):
        bottom, top = max(left.bottom, right.bottom), min(left.top, right.top)
        if right.left > left.right and top > bottom:
            well.insert(db.Box(left.right, bottom, right.left, top))
    well.merge()
    if well.count() != 1:
        raise WellError(f"a row of {len(members)} units does not make one well")
    return well


def schematic_wells(text, grouping, subckt=SUBCKT, units=None):
    """Wells of a subcircuit by the kit's PCells at its sizes, and its PMOS with a bulk on a supply."""
    if grouping not in GROUPINGS:
        raise WellError(f"unknown grouping {grouping!r}; known: {', '.join(GROUPINGS)}")
    signal, supply = well_devices(text, subckt)
    units = units or Units()
    dbu = units.layout.dbu

    def well(net, members, source):
        region = row_well(units, members)
        return Well(net, region.area() * dbu * dbu, region.perimeter() * dbu, source)

    wells = []
    if grouping == "unit":
        for device in signal:
            for index in range(device.m):
                wells.append(well(device.bulk, [device], f"{device.name} unit {index + 1} of {device.m} ({_size(device)}), "
                                                          "its own well as the kit draws it"))
        return wells, supply

    if subckt not in MERGED:
        raise WellError(f"the merged grouping names no wells of {subckt}")
    by_name = {device.name.upper(): device for device in signal}
    named = {}
    for _, members in MERGED[subckt]:
        for name, count in members:
            named[name.upper()] = named.get(name.upper(), 0) + count
    unnamed = [device.name for device in signal if device.name.upper() not in named]
    if unnamed:
        raise WellError(f"the merged grouping of {subckt} does not name {', '.join(unnamed)}")
    absent = [name for name in named if name not in by_name]
    if absent:
        raise WellError(f"the merged grouping of {subckt} names {', '.join(absent)}, which {subckt} "
                        "has not as a PMOS with its bulk off the supplies")
    for name, count in named.items():
        if by_name[name].m != count:
            raise WellError(f"the merged grouping of {subckt} places {count} units of {by_name[name].name}, "
                            f"which has m={by_name[name].m}")

    taken = {name: 0 for name in named}
    for label, members in MERGED[subckt]:
        devices, parts = [], []
        for name, count in members:
            device = by_name[name.upper()]
            first = taken[name.upper()]
            taken[name.upper()] += count
            devices += [device] * count
            which = f"unit {first + 1}" if count == 1 else f"units {first + 1} to {first + count}"
            parts.append(f"{device.name} {which} of {device.m}")
        nets = {device.bulk for device in devices}
        if len(nets) != 1:
            raise WellError(f"the merged well {label!r} of {subckt} joins bulks on {', '.join(sorted(nets))}")
        sizes = sorted({_size(device) for device in devices})
        row = (f"one row at Act.b {ACTIV_SPACE_NM / 1000:g} um" if len(devices) > 1
               else "its own well as the kit draws it")
        wells.append(well(devices[0].bulk, devices, f"{label}: {', '.join(parts)} ({'; '.join(sizes)}), {row}"))
    return wells, supply


# Bench copy

def _spice(value, scale, suffix):
    return f"{value / scale:.10g}{suffix}"


def instance_line(name, well, form=ISOLBOX):
    """One junction instance from the well's net to ground, with its source as a comment."""
    if form not in FORMS:
        raise WellError(f"unknown form {form!r}; known: {', '.join(FORMS)}")
    length, width = sides(well.area_um2, well.perimeter_um)
    area, perimeter = _spice(well.area_um2, 1, "p"), _spice(well.perimeter_um, 1, "u")
    size = f"l={length:.6f}u w={width:.6f}u ab={area} pb={perimeter}"
    if form == JUNCTION:
        return f"{name} {well.net} {GROUND} {JUNCTION} {size} $ {well.source}"
    return f"{name} {well.net} {well.net} {GROUND} {form} {size} aw={area} pw={perimeter} $ {well.source}"


def well_copy(text, subckt, wells, header, form=ISOLBOX):
    """The netlist with one junction per well on a signal net ahead of the subcircuit's .ends."""
    lines = text.splitlines()
    start, end = find_subckt(lines, subckt)
    elements = _elements(lines, start, end)
    held = names_held(lines, start, elements)
    if GROUND.upper() not in held:
        raise WellError(f"{subckt} has no net {GROUND}")

    signal = [well for well in wells if well.net.upper() not in SUPPLIES]
    missing = sorted({well.net for well in signal if well.net.upper() not in held})
    if missing:
        raise WellError(f"{subckt} has no net {', '.join(missing)}")
    names = [f"{PREFIX}{index + 1}" for index in range(len(signal))]
    taken = [(name, held[name.upper()]) for name in names if name.upper() in held]
    if taken:
        listed = " and ".join(f"the {kind} {name}" for name, kind in taken)
        raise WellError(f"{subckt} already holds {listed}, {'names' if len(taken) > 1 else 'a name'} "
                        "that the well copy adds")

    added = [f"* n-well junctions by the kit's {form}, for the benches only"]
    added += [instance_line(name, well, form) for name, well in zip(names, signal)]
    lines[end:end] = added
    return "\n".join([header, *lines]) + "\n", list(zip(names, signal))


def write_text(path, text):
    """Write in one step, so that a failed write leaves no part of the file."""
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(path.name + ".new")
        partial.write_text(text)
        partial.replace(path)
    except OSError as error:
        raise WellError(f"cannot write {path}: {error}") from None


# Printout

def rest_bias(path=None):
    """S at rest at the typical corner, the mean of the op printout's codes, and where it came from."""
    path = printouts.PROJECT_ROOT / printouts.OP_FILE if path is None else Path(path)
    try:
        points = printouts.read_op(path, printouts.load_corners())[OP_CORNER]
    except ValueError as error:
        raise WellError(str(error)) from None
    values = [point["v_s"] for point in points.values()]
    return sum(values) / len(values), f"v_s at {OP_CORNER}, mean of codes {min(points)} to {max(points)} of {path.name}"


def print_wells(found, junction, bias, added=None):
    """One line per well and one per net, capacitance at one reverse bias."""
    added = {id(well): name for name, well in (added or [])}
    totals = {}
    for well in found:
        terms = capacitance(junction, well.area_um2, well.perimeter_um, bias)
        name = added.get(id(well))
        if well.net.upper() in SUPPLIES:
            what = "on a supply, no instance"
        elif name:
            length, width = sides(well.area_um2, well.perimeter_um)
            what = f"{name} l={length:.3f}u w={width:.3f}u"
        else:
            what = "signal net"
        print(f"wells: {well.net}: {well.area_um2:.4f} um2, {well.perimeter_um:.4f} um, "
              f"{terms.total * 1e15:.2f} fF (area {terms.area * 1e15:.2f}, edge {terms.edge * 1e15:.2f}, "
              f"corner {terms.corner * 1e15:.2f}), {what}; from {well.source}", flush=True)
        count, area, perimeter, farads = totals.get(well.net, (0, 0.0, 0.0, 0.0))
        totals[well.net] = (count + 1, area + well.area_um2, perimeter + well.perimeter_um, farads + terms.total)
    for net, (count, area, perimeter, farads) in totals.items():
        print(f"wells: net {net}: {count} well{'s' * (count != 1)}, {area:.4f} um2, {perimeter:.4f} um, "
              f"{farads * 1e15:.2f} fF", flush=True)
    return totals


def _bias(arguments):
    if arguments.bias is not None:
        return arguments.bias, "given"
    return rest_bias(arguments.op)


def run_gds(arguments):
    junction = read_junction()
    bias, origin = _bias(arguments)
    wells = gds_wells(arguments.gds, arguments.cell)
    named = f" cell {arguments.cell}" if arguments.cell else ""
    print(f"wells: {arguments.gds}{named}: {len(wells)} wells, {JUNCTION} of {junction.path.name} "
          f"at {bias:.4f} V ({origin})", flush=True)
    added = None
    if arguments.netlist is not None:
        if arguments.out is None:
            raise WellError("--netlist needs --out")
        text = _read(arguments.netlist)
        subckt = arguments.subckt or arguments.cell or Path(arguments.gds).stem
        header = f"* written by {PROGRAM} gds {arguments.gds} --form {arguments.form} from {arguments.netlist}; do not edit"
        copy, added = well_copy(text, subckt, wells, header, arguments.form)
    print_wells(wells, junction, bias, added)
    if added is not None:
        write_text(arguments.out, copy)
        print(f"wells: wrote {arguments.out}", flush=True)


def _read(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise WellError(f"{path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WellError(f"{path} cannot be read: {error}") from None


def run_schematic(arguments):
    junction = read_junction()
    bias, origin = _bias(arguments)
    text = _read(arguments.schematic)
    wells, supply = schematic_wells(text, arguments.grouping, arguments.subckt)
    out = arguments.out or OUT / f"{Path(arguments.schematic).stem}.{arguments.grouping}.{arguments.form}.spice"
    header = (f"* written by {PROGRAM} schematic --grouping {arguments.grouping} --form {arguments.form} "
              f"from {arguments.schematic}; do not edit")
    copy, added = well_copy(text, arguments.subckt, wells, header, arguments.form)
    print(f"wells: {arguments.subckt} of {arguments.schematic}, grouping {arguments.grouping}, {len(wells)} wells, "
          f"{JUNCTION} of {junction.path.name} at {bias:.4f} V ({origin})", flush=True)
    for device in supply:
        print(f"wells: {device.name} ({device.m} unit{'s' * (device.m != 1)}) has its bulk on {device.bulk}, "
              "no instance", flush=True)
    print_wells(wells, junction, bias, added)
    write_text(out, copy)
    print(f"wells: wrote {out}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Measure n-wells and write bench copies with "
                                                               f"the kit's {JUNCTION} for each well.")
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--bias", type=float, help="reverse bias in V (default: S at rest at tt, from the op printout)")
    common.add_argument("--op", type=Path, help="op printout (default benches/op.txt)")
    common.add_argument("--form", choices=FORMS, default=ISOLBOX,
                        help=f"kit subcircuit of each junction (default {ISOLBOX}, which signoff sim takes; "
                             f"{JUNCTION} for plain ngspice)")
    modes = parser.add_subparsers(dest="mode", required=True)
    gds = modes.add_parser("gds", parents=[common], help="wells of a built cell")
    gds.add_argument("gds", type=Path)
    gds.add_argument("cell", nargs="?")
    gds.add_argument("--netlist", type=Path, help="netlist to copy with the wells added")
    gds.add_argument("--subckt", help="subcircuit of the netlist (default the cell)")
    gds.add_argument("--out", type=Path, help="copy to write")
    schematic = modes.add_parser("schematic", parents=[common], help="wells of the kit's PCells at the schematic's sizes")
    schematic.add_argument("--grouping", choices=GROUPINGS, required=True)
    schematic.add_argument("--schematic", type=Path, default=SCHEMATIC)
    schematic.add_argument("--subckt", default=SUBCKT)
    schematic.add_argument("--out", type=Path, help=f"copy to write (default {OUT}/NAME.GROUPING.FORM.spice)")
    arguments = parser.parse_args(argv)
    try:
        (run_gds if arguments.mode == "gds" else run_schematic)(arguments)
    except (WellError, pdk.LayoutError) as error:
        print(f"wells: {error}", file=sys.stderr, flush=True)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
