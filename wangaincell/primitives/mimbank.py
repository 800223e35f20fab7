"""Switched MIM bank."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import pdk
from ..netlist import Subckt
from ..pdk import LayoutError

PLATE_GAP = 1000
BAR_HALF = 1000
TRACK_PITCH = 1000
TRACK_HALF = 145
FIRST_TRACK = 500
SWITCH_X = 500
SWITCH_ABOVE_TRACKS = 1000
TIE_GAP = 530
TIE_NM = 1000
SPINE_GAP = 900
SPINE_PITCH = 600
SPINE_HALF = 150
PORT_NM = 500

# A lone via pad on Metal2 to Metal4 must reach the 0.144 um2 minimum area
STACK_PAD = (390, 390)

# Largest MIM of one device (MIM.g)
MAX_MIM_UM2 = 5625


@dataclass(frozen=True)
class Group:
    name: str
    units: int
    switch: tuple | None
    letter: str


def _groups(groups, common, substrate):
    if not isinstance(groups, (list, tuple)) or not groups:
        raise LayoutError(f"a mimbank needs a list of groups, got {groups!r}")
    if not all(isinstance(spec, dict) for spec in groups):
        raise LayoutError(f"each group is a dict of name, units, switch and letter, got {groups!r}")
    given = [spec.get("letter") for spec in groups if spec.get("letter") is not None]
    spare = [letter for letter in pdk.GROUP_LETTERS if letter not in given]

    parsed = []
    for spec in groups:
        unknown = set(spec) - {"name", "units", "switch", "letter"}
        if unknown:
            raise LayoutError(f"group {spec.get('name')!r} has unknown keys {sorted(unknown)}")
        name, units, switch = spec.get("name"), spec.get("units"), spec.get("switch")
        if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
            raise LayoutError(f"group name {name!r} is not a net name")
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise LayoutError(f"group {name} needs a whole number of units, at least one, got {units!r}")
        if switch is not None:
            if not isinstance(switch, (list, tuple)) or len(switch) != 2:
                raise LayoutError(f"the switch of group {name} is (w, l) in um, got {switch!r}")
            width = pdk.finger_nm(switch[0], f"switch width of group {name}")
            length = pdk.to_nm(switch[1], f"switch length of group {name}")
            if width < 150:
                raise LayoutError(f"switch width {switch[0]} um of group {name} is under the kit's 0.15 um")
            if length < 130:
                raise LayoutError(f"switch length {switch[1]} um of group {name} is under the kit's 0.13 um")
            switch = (width, length)
        letter = spec.get("letter")
        if letter is None:
            if not spare:
                raise LayoutError(f"no letter is left for group {name}")
            letter = spare.pop(0)
        if not isinstance(letter, str) or len(letter) != 1 or letter not in pdk.GROUP_LETTERS:
            raise LayoutError(f"letter {letter!r} of group {name} must be one capital other than D")
        parsed.append(Group(name, units, switch, letter))

    for what, values in (("name", [group.name for group in parsed]), ("letter", [group.letter for group in parsed])):
        twice = sorted({value for value in values if values.count(value) > 1})
        if twice:
            raise LayoutError(f"group {what} given twice: {', '.join(twice)}")
    clash = {common, substrate} & {group.name for group in parsed}
    if clash:
        raise LayoutError(f"group {', '.join(sorted(clash))} has the name of a port")
    return parsed


def _shape(count):
    """Rows and columns of the squarest full array, never more rows than columns."""
    rows = max(d for d in range(1, math.isqrt(count) + 1) if count % d == 0)
    return rows, count // rows


def _placement(groups, rows, columns, pitch_x, pitch_y):
    """Group index at each (row, column).

    Groups of several units take places in point-symmetric pairs from the centre out, the smallest
    group first, so each has its centroid at the centre of the array. An odd group needs the centre
    place. Single units take what is left, the outermost places.
    """
    def distance(place):
        return math.hypot((place[1] - (columns - 1) / 2) * pitch_x, (place[0] - (rows - 1) / 2) * pitch_y)

    places = sorted(((row, column) for row in range(rows) for column in range(columns)),
                    key=lambda place: (distance(place), place))
    middle = (rows // 2, columns // 2) if rows % 2 and columns % 2 else None
    pairs = [(place, (rows - 1 - place[0], columns - 1 - place[1])) for place in places
             if place < (rows - 1 - place[0], columns - 1 - place[1])]

    matched = sorted((index for index, group in enumerate(groups) if group.units > 1),
                     key=lambda index: (groups[index].units, index))
    odd = [groups[index].name for index in matched if groups[index].units % 2]
    if len(odd) > 1 or (odd and middle is None):
        raise LayoutError(f"groups {', '.join(odd)} have an odd number of units, which cannot share a centroid "
                          f"in a {rows} by {columns} array")

    assigned = {}
    for index in matched:
        count = groups[index].units
        if count % 2:
            assigned[middle] = index
            count -= 1
        for _ in range(count // 2):
            for place in pairs.pop(0):
                assigned[place] = index

    left = [place for pair in reversed(pairs) for place in pair]
    if middle is not None and middle not in assigned:
        left.append(middle)
    singles = [index for index, group in enumerate(groups) if group.units == 1]
    for index, place in zip(singles, left):
        assigned[place] = index
    return assigned


def _centroids(groups, assigned, pitch_x, pitch_y):
    sums = {}
    for (row, column), index in assigned.items():
        entry = sums.setdefault(index, [0, 0, 0])
        entry[0] += column * pitch_x
        entry[1] += row * pitch_y
        entry[2] += 1
    return {groups[index].name: (x / count, y / count) for index, (x, y, count) in sums.items()
            if groups[index].units > 1}


def _unit_names(groups, assigned):
    """Cap name, switch name and plate net of every place, numbered as gaincell6 numbers them."""
    names = {}
    switched = 0
    for index, group in enumerate(groups):
        places = sorted(place for place, owner in assigned.items() if owner == index)
        for count, place in enumerate(places, 1):
            if group.switch is None:
                label = group.name if group.units == 1 else f"{group.name}_{count}"
                names[place] = (label, None, None)
            else:
                switched += 1
                names[place] = (f"CC{switched}", f"SC{switched}", f"p{switched}")
    return names


def _boxes(cell, name):
    region = db.Region(cell.begin_shapes_rec(pdk.layer(cell.layout(), name))).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def draw(name, w, l, groups, common="D3", substrate="VSS", build="build"):
    """Draw the bank, write build/gds/NAME.gds and build/netlist/NAME.spice, return the record.

    Every unit is a cap_cmim of w by l um with its top plate on the common net. groups lists each
    group as {"name", "units", "switch", "letter"}: a group with a switch (w, l) in um gives each unit
    its own sg13_lv_nmos from the bottom plate to the substrate net, gated by the group's name; a
    group without one has its bottom plates on the substrate net.
    """
    if not isinstance(name, str) or not name:
        raise LayoutError(f"cell name {name!r} is empty")
    if not all(isinstance(net, str) and net for net in (common, substrate)) or common == substrate:
        raise LayoutError(f"common and substrate must be two different net names, got {common!r} and {substrate!r}")
    width, length = pdk.to_nm(w, "unit width"), pdk.to_nm(l, "unit length")
    if width <= 0 or length <= 0:
        raise LayoutError(f"a unit must have a positive size, got {w} x {l} um")
    if width * length > MAX_MIM_UM2 * 10**6:
        raise LayoutError(f"a unit of {w} x {l} um is over the kit's {MAX_MIM_UM2} um2 for one MIM (MIM.g)")
    parsed = _groups(groups, common, substrate)
    switched = [group for group in parsed if group.switch is not None]
    total = sum(group.units for group in parsed)

    # Measure the kit cells before anything is drawn
    layout = pdk.new_layout()
    cap = pdk.device(layout, "cap_cmim", w=width / 1000, l=length / 1000)
    mim, plate = pdk.extent(cap, "MIM"), pdk.extent(cap, "Metal5")
    switches = {group.switch: pdk.device(layout, "sg13_lv_nmos", w=group.switch[0] / 1000,
                                         l=group.switch[1] / 1000, ng=1) for group in switched}
    pitch_x, pitch_y = plate.width() + PLATE_GAP, plate.height() + PLATE_GAP

    # Plan the tracks under each row, the substrate net lowest
    nets = [substrate] + [group.name for group in switched]
    track = {net: mim.bottom + FIRST_TRACK + TRACK_PITCH * k for k, net in enumerate(nets)}
    switch_y = max(track.values()) + SWITCH_ABOVE_TRACKS
    switch_x = mim.left + SWITCH_X
    stack_x = pdk.snap((plate.left + mim.left) / 2)

    # Fit each kind of switch and its tie under the plate, in the unit's own coordinates
    kinds = {None: {"plate_y": switch_y + 150, "tie_x": switch_x + 1400}}
    for size, cell in switches.items():
        active, poly = pdk.extent(cell, "Activ"), pdk.extent(cell, "GatPoly")
        metal = _boxes(cell, "Metal1")
        drain, source = metal[0], metal[-1]
        plate_y = switch_y + drain.center().y
        kind = {"cell": cell, "poly": poly, "drain": drain, "source": source, "plate_y": plate_y,
                "tie_x": switch_x + active.right + TIE_GAP}
        top_edge = max(switch_y + active.top, switch_y + poly.top, plate_y + TIE_NM // 2)
        if kind["tie_x"] + TIE_NM > plate.right or top_edge > plate.top:
            raise LayoutError(f"a switch of {size[0] / 1000} x {size[1] / 1000} um and its tie do not fit "
                              f"under a unit of {w} x {l} um")
        kinds[size] = kind
    if kinds[None]["tie_x"] + TIE_NM > plate.right or kinds[None]["plate_y"] + TIE_NM // 2 > plate.top:
        raise LayoutError(f"a unit of {w} x {l} um is too small to cover its tie and tracks")

    # Place the groups of several units on a common centroid
    rows, columns = _shape(total)
    assigned = _placement(parsed, rows, columns, pitch_x, pitch_y)
    centroids = _centroids(parsed, assigned, pitch_x, pitch_y)
    if centroids:
        xs = [x for x, _ in centroids.values()]
        ys = [y for _, y in centroids.values()]
        if max(xs) - min(xs) > pdk.GRID_NM or max(ys) - min(ys) > pdk.GRID_NM:
            raise LayoutError(f"group centroids do not coincide: {centroids}")
    names = _unit_names(parsed, assigned)
    labels = [label for label, _, _ in names.values()] + [switch for _, switch, _ in names.values() if switch]
    plates = [net for _, _, net in names.values() if net]
    for what, values in (("instance", labels), ("net", nets + [common] + plates)):
        twice = sorted({value for value in values if values.count(value) > 1})
        if twice:
            raise LayoutError(f"{what} name given twice: {', '.join(twice)}")

    top = layout.create_cell(name)
    netlist = Subckt(name, [common] + sorted(group.name for group in switched) + [substrate],
                     f"switched MIM bank {name}")
    record = {"cell": name, "grid_nm": pdk.GRID_NM, "rows": [], "units": [],
              "match": [sorted(centroids)] if len(centroids) > 1 else [], "end_dummies": False}
    spines = {net: plate.left - SPINE_GAP - SPINE_PITCH * k for k, net in enumerate(nets)}
    left = min(spines.values()) - 300
    right = (columns - 1) * pitch_x + plate.right

    for row in range(rows):
        record["rows"].append("".join(parsed[assigned[(row, column)]].letter for column in range(columns)))
        y0 = row * pitch_y
        for net in nets:
            pdk.rect(top, "Metal2", left, y0 + track[net] - TRACK_HALF, right, y0 + track[net] + TRACK_HALF)

        for column in range(columns):
            x0 = column * pitch_x
            group = parsed[assigned[(row, column)]]
            label = names[(row, column)][0]
            kind = kinds[group.switch]
            pdk.place(top, cap, x0, y0, name=label)
            record["units"].append({"name": label, "group": group.name, "row": row, "index": column,
                                    "x_nm": x0 + mim.center().x, "y_nm": y0 + mim.center().y})

            # Join the top plates on a TopMetal1 grid through each centre
            centre_x, centre_y = x0 + mim.center().x, y0 + mim.center().y
            pdk.rect(top, "TopMetal1", centre_x - pitch_x / 2, centre_y - BAR_HALF,
                     centre_x + pitch_x / 2, centre_y + BAR_HALF)
            pdk.rect(top, "TopMetal1", centre_x - BAR_HALF, centre_y - pitch_y / 2,
                     centre_x + BAR_HALF, centre_y + pitch_y / 2)

            # Tie the substrate beside the switch
            plate_y = y0 + kind["plate_y"]
            tie_x = x0 + kind["tie_x"]
            pdk.tie(top, "p", tie_x, plate_y - TIE_NM // 2, tie_x + TIE_NM, plate_y + TIE_NM // 2)
            tie_centre = tie_x + TIE_NM // 2
            pdk.rect(top, "Metal1", tie_centre - 100, y0 + track[substrate], tie_centre + 100, plate_y - TIE_NM // 2 + 20)
            pdk.via(top, 1, tie_centre, y0 + track[substrate])

            if group.switch is None:
                # Take the bottom plate down to the substrate track
                for lower in (4, 3):
                    pdk.via(top, lower, x0 + stack_x, plate_y, STACK_PAD)
                pdk.rect(top, "Metal3", x0 + stack_x - 150, y0 + track[substrate], x0 + stack_x + 150, plate_y)
                pdk.via(top, 2, x0 + stack_x, y0 + track[substrate], (290, 290))
                continue

            # Place the switch with its gate contact below the channel
            switch_left = x0 + switch_x
            pdk.place(top, kind["cell"], switch_left, y0 + switch_y)
            poly = kind["poly"]
            gate_x = switch_left + poly.center().x
            half_pad = max(150, group.switch[1] // 2)
            base = y0 + switch_y
            pdk.rect(top, "GatPoly", gate_x - half_pad, base - 510, gate_x + half_pad, base - 175)
            if poly.bottom > -175:
                pdk.rect(top, "GatPoly", switch_left + poly.left, base - 175, switch_left + poly.right, base + poly.bottom)
            pdk.rect(top, "Cont", gate_x - 80, base - 440, gate_x + 80, base - 280)
            pdk.rect(top, "Metal1", gate_x - 130, base - 490, gate_x + 130, base - 230)

            # Take the gate down to its track
            pdk.rect(top, "Metal1", gate_x - 100, y0 + track[group.name], gate_x + 100, base - 490)
            pdk.via(top, 1, gate_x, y0 + track[group.name])

            # Take the drain up to the bottom plate and the source over to the tie
            pdk.rect(top, "Metal1", x0 + stack_x, plate_y - 80, switch_left + kind["drain"].right, plate_y + 80)
            for lower in (1, 2, 3, 4):
                pdk.via(top, lower, x0 + stack_x, plate_y, STACK_PAD)
            pdk.rect(top, "Metal1", switch_left + kind["source"].left, plate_y - 80, tie_x + 20, plate_y + 80)

    # Join each net's tracks across the rows
    bottom = plate.bottom - PORT_NM
    for net, x in spines.items():
        last = (rows - 1) * pitch_y + track[net]
        pdk.rect(top, "Metal3", x - SPINE_HALF, bottom, x + SPINE_HALF, last + TRACK_HALF)
        for row in range(rows):
            pdk.via(top, 2, x, row * pitch_y + track[net], (290, 290))
        pdk.port(top, "Metal3", net, db.Box(x - SPINE_HALF, bottom, x + SPINE_HALF, bottom + PORT_NM))

    # Label the common node on the left stub of the first unit
    stub_left = pdk.snap(mim.center().x - pitch_x / 2)
    pdk.port(top, "TopMetal1", common, db.Box(stub_left, mim.center().y - BAR_HALF, stub_left + 2 * PORT_NM,
                                              mim.center().y + BAR_HALF))

    # Write the netlist in unit order, each switch after its cap
    for index, group in enumerate(parsed):
        for place in sorted(place for place, owner in assigned.items() if owner == index):
            label, switch, plate_net = names[place]
            netlist.cap(label, common, plate_net or substrate, width / 1000, length / 1000)
            if switch:
                netlist.mos(switch, plate_net, group.name, substrate, substrate, "sg13_lv_nmos",
                            group.switch[0] / 1000, group.switch[1] / 1000)

    build = Path(build)
    record["letters"] = {group.letter: group.name for group in parsed}
    record["switches"] = {group.name: None if group.switch is None else [group.switch[0] / 1000, group.switch[1] / 1000]
                          for group in parsed}
    record["w_um"], record["l_um"] = width / 1000, length / 1000
    pdk.write(layout, top, build / "gds" / f"{name}.gds", record)
    netlist.write(build / "netlist" / f"{name}.spice")
    return record
