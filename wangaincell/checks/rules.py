"""Latch-up and wide-metal spacing rules."""

import argparse
import math
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from wangaincell import pdk

# First record of every GDS file (HEADER)
GDS_MAGIC = b"\x00\x06\x00\x02"

# LU.b of the kit: max. space from any portion of N+Activ inside PWell to a pSD-PWell tie
LU_B = "LU.b"
LU_B_UM = 20.0

# Sides of the polygon that stands for a circle in the latch-up reach. It is drawn around the
# circle with its corners rounded outward, so it reaches up to 1.8 nm too far at 20 um.
CIRCLE_SIDES = 512


@dataclass(frozen=True)
class SpacingRule:
    """Space to a metal line wider than wider_um over a parallel run of more than run_um."""

    name: str
    metal: str
    space_um: float
    wider_um: float
    run_um: float
    exempt: str = None


# Kit values from sg13g2_tech_default.json of the kit's KLayout deck
SPACING_RULES = (
    # M1.e and M1.f of table 5.16
    SpacingRule("M1.e", "Metal1", 0.22, 0.3, 1.0),
    SpacingRule("M1.f", "Metal1", 0.6, 10.0, 10.0),
    # Mn.e and Mn.f of table 5.17, which the kit deck runs on Metal2 to Metal5
    *(SpacingRule(f"M{n}.{letter}", f"Metal{n}", space, wider, run)
      for n in range(2, 6)
      for letter, space, wider, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))),
    # TM2.bR of table 5.25, a recommended rule that the kit deck runs by default. Its note 1
    # exempts IND, and the deck drops IND from the wide lines only.
    SpacingRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, exempt="IND"),
)

RULE_NAMES = (LU_B,) + tuple(rule.name for rule in SPACING_RULES)


class RuleError(Exception):
    """The rules cannot be measured on this input."""


@dataclass(frozen=True)
class Result:
    rule: str
    passed: bool
    text: str
    figure_um: float = None
    where_um: tuple = None
    violations: int = 0


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def load(path, cell_name=None):
    """Layout and cell to check, refusing anything that is not a readable GDS."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no GDS file at {path}")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_MAGIC:
            raise RuleError(f"{path} is not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} cannot be read as GDS: {error}") from None

    if cell_name is None:
        tops = layout.top_cells()
        if not tops:
            raise RuleError(f"{path} has no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise RuleError(f"{path} has {len(tops)} top cells ({names}), name one")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"{path} has no cell {cell_name}")
    return layout, cell


class Shapes:
    """Merged shapes of one cell and everything below it, per layer name."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.drawn = set()

    def __getitem__(self, name):
        if name not in pdk.LAYERS:
            raise RuleError(f"layer {name} is missing from pdk.LAYERS")
        index = self.layout.find_layer(*pdk.LAYERS[name])
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        if not region.is_empty():
            self.drawn.add(name)
        return region

    def to_dbu(self, value_um):
        return int(round(value_um / self.dbu))

    def to_um(self, value_dbu):
        return round(value_dbu * self.dbu, 6)

    def point_um(self, box):
        center = box.center()
        return (self.to_um(center.x), self.to_um(center.y))


def circle(radius):
    """Polygon around a circle of the radius, flat sides facing x and y, corners rounded outward."""
    outer = radius / math.cos(math.pi / CIRCLE_SIDES)
    points = []
    for k in range(CIRCLE_SIDES):
        angle = (k + 0.5) * 2 * math.pi / CIRCLE_SIDES
        x, y = outer * math.cos(angle), outer * math.sin(angle)
        points.append(db.Point(math.copysign(math.ceil(abs(x) - 1e-6), x),
                               math.copysign(math.ceil(abs(y) - 1e-6), y)))
    return db.Polygon(points)


def reach(pieces, radius):
    """Area within radius of the convex pieces of the ties.

    Each convex piece is grown on its own, because KLayout grows a merged polygon with holes
    some hundred times slower.
    """
    disk = circle(radius)
    covered = db.Region()
    for piece in pieces:
        covered.insert(piece.minkowski_sum(disk, False) if radius > 0 else piece)
    return covered.merged()


def latchup(shapes):
    """LU.b: farthest point of N+ Activ outside an n-well from a substrate tie.

    The layers follow the kit deck: N+ Activ is Activ not under pSD or nSD.block, PWell is
    everything outside NWell and PWell.block less a 1-dbu seam inside each DigiSub edge, and a
    substrate tie is Activ under pSD in PWell. The rule text asks for any portion of the N+
    Activ, so every point is measured here, along a straight line. The kit deck grows the ties
    in octagons and only flags N+ areas that have no point within 20 um at all, so it passes an
    area that sticks out past 20 um.
    """
    activ = shapes["Activ"]
    psd = shapes["pSD"]
    digisub = shapes["DigiSub"]
    outside_pwell = shapes["NWell"] + shapes["PWell.block"] + (digisub - digisub.sized(-1))
    nplus = ((activ - psd - shapes["nSD.block"]) - outside_pwell).merged()
    ties = ((activ & psd) - outside_pwell).merged()

    if nplus.is_empty():
        return Result(LU_B, True, "no N+ Activ outside an n-well, nothing to check")
    if ties.is_empty():
        areas = nplus.count()
        return Result(LU_B, False, f"{plural(areas, 'N+ area')} outside an n-well and no "
                                   f"substrate tie", violations=areas)

    # Find the least reach that covers every N+ point, to 1 dbu
    pieces = list(ties.decompose_convex_to_region().each())
    limit = shapes.to_dbu(LU_B_UM)
    if (nplus - reach(pieces, limit)).is_empty():
        low, high = 0, limit
    else:
        box = nplus.bbox() + ties.bbox()
        low, high = limit, int(math.ceil(math.hypot(box.width(), box.height()))) + 1
        if not (nplus - reach(pieces, high)).is_empty():
            raise RuleError("latch-up reach search did not converge")
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(pieces, middle)).is_empty():
            high = middle
        else:
            low = middle

    # Measure candidate points exactly, because the polygon circle reaches too far off the axes.
    # The corners of a band wide enough to hold the farthest point find it where it is a corner
    # of the N+, and the corners and centres of the sliver left 1 dbu short find it elsewhere.
    overreach = math.ceil(high * (1 / math.cos(math.pi / CIRCLE_SIDES) - 1) + math.sqrt(2))
    band = nplus - reach(pieces, max(high - 2 - overreach, 0))
    sliver = nplus - reach(pieces, low)
    candidates = [point for polygon in band.each() for point in polygon.each_point_hull()]
    for polygon in sliver.each():
        candidates += list(polygon.each_point_hull())
        if polygon.inside(polygon.bbox().center()):
            candidates.append(polygon.bbox().center())
    edges = [edge.to_dtype(shapes.dbu) for edge in ties.edges().each()]
    distance, where = max((min(edge.euclidian_distance(point) for edge in edges), point)
                          for point in (point.to_dtype(shapes.dbu) for point in candidates))
    passed = distance <= LU_B_UM + 1e-9
    text = (f"farthest N+ point {distance:.3f} um from a substrate tie at "
            f"({where.x:.3f}, {where.y:.3f}), limit {LU_B_UM:g} um")
    return Result(LU_B, passed, text, round(distance, 6), (round(where.x, 6), round(where.y, 6)),
                  0 if passed else 1)


def spacing(shapes, rule):
    """Least space to a line wider than the rule's width over a run longer than its run.

    The wide lines are the metal opened by half the width, as in the kit deck, so a line of
    exactly the width is not wide. The run must be at least 1 dbu over the rule's run, as the
    deck's projection_limits(run + 0.001 um) asks.
    """
    metal = shapes[rule.metal]
    if metal.is_empty():
        return Result(rule.name, True, f"no {rule.metal} drawn, nothing to check")
    source = metal - shapes[rule.exempt] if rule.exempt else metal
    half = shapes.to_dbu(rule.wider_um / 2)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return Result(rule.name, True, f"no {rule.metal} wider than {rule.wider_um:g} um, "
                                       f"nothing to check")

    limit = shapes.to_dbu(rule.space_um)
    run = shapes.to_dbu(rule.run_um) + 1

    def pairs(distance):
        toward_wide = metal.separation_check(wide, distance, False, db.Region.Projection, None,
                                             run, None)

        # Measure wide against wide on its own, because in the check above the edge of a wide
        # line shields every pair whose other line is wide too (the kit deck misses them alike).
        # Drop a pair whose gap overlaps a pair found above. This counts a line that is wide
        # only in part once, and leaves out two wide lines with a reported line between them.
        taken = toward_wide.polygons()
        both_wide = [pair for pair in wide.space_check(distance, False, db.Region.Projection,
                                                       None, run, None).each()
                     if (db.Region(pair.polygon(0)) & taken).is_empty()]
        return toward_wide + db.EdgePairs(both_wide)

    # Measure out to twice the limit so that a passing layout shows its margin
    violations = pairs(limit)
    nearby = list(pairs(2 * limit).each())
    if not nearby:
        if not violations.is_empty():
            raise RuleError(f"{rule.name}: pairs under the limit but none within twice it")
        return Result(rule.name, True, f"no pair with a run over {rule.run_um:g} um within "
                                       f"{2 * rule.space_um:g} um of a line wider than "
                                       f"{rule.wider_um:g} um")
    nearest = min(nearby, key=lambda pair: (pair.distance(), pair.bbox().left, pair.bbox().bottom))
    count = violations.count()
    if (nearest.distance() < limit) != (count > 0):
        raise RuleError(f"{rule.name}: least space {nearest.distance()} dbu disagrees with "
                        f"{count} violations")
    where = shapes.point_um(nearest.bbox())
    figure = shapes.to_um(nearest.distance())
    text = (f"least space {figure:.3f} um at ({where[0]:.3f}, {where[1]:.3f}), "
            f"limit {rule.space_um:g} um")
    if count:
        text += f", {plural(count, 'pair')} under it"
    return Result(rule.name, count == 0, text, figure, where, count)


def check(path, cell_name=None):
    """Results of every rule on one cell of a GDS, in RULE_NAMES order."""
    layout, cell = load(path, cell_name)
    shapes = Shapes(layout, cell)
    results = [latchup(shapes)] + [spacing(shapes, rule) for rule in SPACING_RULES]

    # A cell with neither Activ nor any of the metals is most likely the wrong file or layer map
    measured = ["Activ"] + list(dict.fromkeys(rule.metal for rule in SPACING_RULES))
    if not shapes.drawn & set(measured):
        raise RuleError(f"cell {cell.name} draws nothing on {', '.join(measured)}")
    return cell.name, results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules "
                                                 "of SG13G2 on a GDS.",
                                     epilog="Exit status: 0 when every rule is met, 1 on a "
                                            "violation, 2 when the rules cannot be measured.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", nargs="?", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    print(f"rules: reading {args.gds}", flush=True)
    try:
        name, results = check(args.gds, args.cell)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2
    except Exception:
        # Keep a crash apart from a violation, which also exits with 1
        traceback.print_exc()
        print("rules: error: the measurement crashed", file=sys.stderr)
        return 2

    print(f"rules: cell {name}")
    for result in results:
        print(f"{result.rule:<7} {'pass' if result.passed else 'FAIL'}  {result.text}")
    failed = [result.rule for result in results if not result.passed]
    if failed:
        print(f"rules: {len(failed)} of {len(results)} rules violated: {' '.join(failed)}")
        return 1
    print(f"rules: all {len(results)} rules met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
