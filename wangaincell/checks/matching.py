"""Centroid and dummy checker."""

import argparse
import json
import math
import sys
from pathlib import Path

import klayout.db as db

from ..pdk import GRID_NM, LAYERS, UNIT_PROPERTY

# Shapes that place a device: a MOS gate, an rppd body or a MIM plate
GATE_LAYERS = (LAYERS["Activ"], LAYERS["GatPoly"])
RESISTOR_LAYER = LAYERS["PolyRes"]
MIM_LAYER = LAYERS["MIM"]

DUMMY = "dummy"


class MatchingError(ValueError):
    """An input that the checker cannot judge."""


def _region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def device_box(layout, cell):
    """Box of the shape that places a device in cell: its gate, resistor body or MIM plate."""
    gate = _region(layout, cell, GATE_LAYERS[0]) & _region(layout, cell, GATE_LAYERS[1])
    for region in (gate, _region(layout, cell, RESISTOR_LAYER), _region(layout, cell, MIM_LAYER)):
        if not region.is_empty():
            return region.bbox()
    return None


def read_units(path, cell_name):
    """Centre of each named unit in the drawn cell, in nm, from its instance in the GDS."""
    path = Path(path)
    if not path.is_file():
        raise MatchingError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MatchingError(f"{path} cannot be read as GDS: {error}") from None
    if abs(layout.dbu * 1000 - 1) > 1e-9:
        raise MatchingError(f"{path} has a database unit of {layout.dbu} um, not 0.001 um")
    cell = layout.cell(cell_name)
    if cell is None:
        raise MatchingError(f"{path} has no cell {cell_name}")

    units = {}
    for instance in cell.each_inst():
        name = instance.property(UNIT_PROPERTY)
        if name is None:
            continue
        if instance.is_regular_array():
            raise MatchingError(f"unit {name} is placed as an array")
        if name in units:
            raise MatchingError(f"unit {name} is placed twice in {cell_name}")
        box = device_box(layout, instance.cell)
        if box is None:
            raise MatchingError(f"unit {name} ({instance.cell.name}) draws no gate, PolyRes body or MIM plate; "
                                "a device layer is missing")
        drawn = box.transformed(instance.trans)
        units[str(name)] = ((drawn.left + drawn.right) / 2, (drawn.bottom + drawn.top) / 2)
    if not units:
        raise MatchingError(f"{cell_name} in {path} has no named units; the cell is empty or drawn without names")
    return units


def read_record(path):
    """The generator's record: which unit belongs to which group, row and place in the row."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise MatchingError(f"{path}: no such record") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MatchingError(f"{path} is not a readable record: {error}") from None
    try:
        units = [(str(unit["name"]), str(unit["group"]), int(unit["row"]), int(unit["index"]))
                 for unit in record["units"]]
        match = [[str(group) for group in groups] for groups in record["match"]]
        end_dummies = record["end_dummies"]
        grid = record.get("grid_nm", GRID_NM)
    except (KeyError, TypeError, ValueError) as error:
        raise MatchingError(f"{path} lacks a field of the record: {error!r}") from None
    if not isinstance(end_dummies, bool):
        raise MatchingError(f"{path}: end_dummies must be true or false")
    if grid != GRID_NM:
        raise MatchingError(f"{path} is drawn on a {grid} nm grid, not {GRID_NM} nm")
    if not units:
        raise MatchingError(f"{path} lists no units")
    names = [unit[0] for unit in units]
    if len(set(names)) != len(names):
        raise MatchingError(f"{path} lists a unit twice")
    places = [(unit[2], unit[3]) for unit in units]
    if len(set(places)) != len(places):
        raise MatchingError(f"{path} puts two units on the same place of a row")
    groups = {unit[1] for unit in units}
    for groups_in_set in match:
        if len(groups_in_set) < 2 or any(group not in groups or group == DUMMY for group in groups_in_set):
            raise MatchingError(f"{path}: match set {groups_in_set} needs two or more groups of the record")
    return {"units": units, "match": match, "end_dummies": end_dummies}


def check(units, record):
    """Judge the drawn units against the record; returns (lines, failures)."""
    lines, failures = [], []
    known = {unit[0] for unit in record["units"]}
    for name in sorted(set(units) - known):
        failures.append(f"unit {name} is drawn but not in the record")

    # Units of the record that are not drawn
    for name, group, row, index in record["units"]:
        if name not in units:
            kind = "dummy" if group == DUMMY else f"unit of group {group}"
            failures.append(f"{kind} {name} (row {row}, place {index}) is not drawn")

    # Centroid of each group
    centroids = {}
    groups = sorted({unit[1] for unit in record["units"]} - {DUMMY})
    for group in groups:
        points = [units[name] for name, member, _, _ in record["units"] if member == group and name in units]
        if not points:
            continue
        centroids[group] = (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))
        x, y = centroids[group]
        lines.append(f"group {group}: {len(points)} unit{'' if len(points) == 1 else 's'}, centroid at ({x / 1000:.4f}, {y / 1000:.4f}) um")

    # Centroids that must coincide
    worst = 0.0
    for groups_in_set in record["match"]:
        present = [group for group in groups_in_set if group in centroids]
        if len(present) < len(groups_in_set):
            failures.append(f"match {' '.join(groups_in_set)}: a group has no drawn unit")
            continue
        gap = max(math.dist(centroids[a], centroids[b]) for a in present for b in present)
        worst = max(worst, gap)
        lines.append(f"match {' '.join(groups_in_set)}: centroids {gap:.1f} nm apart")
        if gap > GRID_NM:
            failures.append(f"centroids of {' and '.join(groups_in_set)} lie {gap:.1f} nm apart, "
                            f"more than one {GRID_NM} nm grid step")
    if record["match"]:
        lines.append(f"largest distance between centroids that must coincide: {worst:.1f} nm")

    # Rows: end dummies, one pitch and one height
    rows = sorted({unit[2] for unit in record["units"]})
    for row in rows:
        members = sorted((index, name, group) for name, group, r, index in record["units"] if r == row)
        pattern = " ".join("D" if group == DUMMY else group for _, _, group in members)
        drawn = [(index, name, group) for index, name, group in members if name in units]
        ends = []
        for side, (index, name, group) in (("left", members[0]), ("right", members[-1])):
            if group != DUMMY:
                if record["end_dummies"]:
                    failures.append(f"row {row} has no dummy at its {side} end in the record")
                continue
            if name not in units:
                if record["end_dummies"]:
                    failures.append(f"row {row}: {side} end dummy {name} is missing")
                continue
            others = [units[other][0] for _, other, _ in drawn if other != name]
            outside = all(x > units[name][0] for x in others) if side == "left" else \
                all(x < units[name][0] for x in others)
            if not outside:
                failures.append(f"row {row}: {side} end dummy {name} is not at the end of its row")
            ends.append(name)
        text = f"row {row}: {pattern}, end dummies {' '.join(ends) if ends else 'none'}"

        xs = [units[name][0] for _, name, _ in drawn]
        ys = [units[name][1] for _, name, _ in drawn]
        steps = [b - a for a, b in zip(xs, xs[1:])]
        if steps:
            spread = max(steps) - min(steps)
            text += f", pitch {steps[0] / 1000:.3f} um, step spread {spread:.1f} nm"
            if min(steps) <= 0:
                failures.append(f"row {row}: units are not drawn in the order of the record")
            elif spread > GRID_NM:
                failures.append(f"row {row}: steps between units differ by {spread:.1f} nm, "
                                f"more than one {GRID_NM} nm grid step")
        if ys and max(ys) - min(ys) > GRID_NM:
            failures.append(f"row {row}: units lie {max(ys) - min(ys):.1f} nm apart in y, "
                            f"more than one {GRID_NM} nm grid step")
        lines.append(text)
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the centroids and dummies of a drawn primitive.")
    parser.add_argument("gds", help="built GDS file")
    parser.add_argument("cell", help="cell to check")
    parser.add_argument("--record", help="generator's record (default: the GDS path with .json)")
    args = parser.parse_args(argv)

    gds = Path(args.gds)
    print(f"matching {args.cell} in {gds}", flush=True)
    try:
        record = read_record(Path(args.record) if args.record else gds.with_suffix(".json"))
        units = read_units(gds, args.cell)
    except MatchingError as error:
        print(f"ERROR {args.cell}: {error}")
        return 2
    lines, failures = check(units, record)
    for line in lines:
        print(f"  {line}")
    for failure in failures:
        print(f"  FAIL {failure}")
    print(f"{'FAIL' if failures else 'PASS'} {args.cell}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
