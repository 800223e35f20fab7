"""Cascode current mirror."""

import re
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from .. import pdk
from ..netlist import Subckt
from ..pdk import LayoutError

TRACK_PITCH = 500
TRACK_HALF = 145
TRACK_CLEARANCE = 600
GATE_TRACK = 900
UNIT_GAP = 400
TIE_NM = 1000
RING_CLEARANCE = 1500

# Substrate ring around the n-well of a PMOS mirror
WELL_ENCLOSURE = 310
WELL_TO_RING = 1000

GROUP_KEYS = ("name", "cascode", "units", "node", "drain")
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")


def pattern(counts):
    """Letters of one row without its dummies, the same backwards as forwards.

    Each group puts half of its units in each half of the row, spread evenly among the other
    groups. A group with an odd count puts its last unit in the centre, so at most one group may
    have an odd count.
    """
    if not counts or len(counts) > len(pdk.GROUP_LETTERS):
        raise LayoutError(f"a mirror takes 1 to {len(pdk.GROUP_LETTERS)} groups, got {len(counts)}")
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise LayoutError(f"unit counts {list(counts)} have {len(odd)} odd counts, so no symmetric row "
                          "puts every centroid on the same point; at most one count may be odd")

    # Spread each group's half evenly over the half row
    half_count = sum(count // 2 for count in counts)
    slots = sorted((Fraction((2 * k + 1) * half_count, 2 * (count // 2)), index)
                   for index, count in enumerate(counts) for k in range(count // 2))
    half = [pdk.GROUP_LETTERS[index] for _, index in slots]
    centre = [pdk.GROUP_LETTERS[odd[0]]] if odd else []
    return "".join(half + centre + half[::-1])


def _net(value, what):
    if not isinstance(value, str) or not NAME.match(value):
        raise LayoutError(f"{what} must be a plain net name, got {value!r}")
    return value


def _groups(groups):
    """Checked copies of the group entries."""
    if not isinstance(groups, (list, tuple)) or not groups:
        raise LayoutError(f"a mirror needs a list of at least one group, got {groups!r}")
    checked = []
    for entry in groups:
        if not isinstance(entry, dict) or set(entry) != set(GROUP_KEYS):
            raise LayoutError(f"a group needs exactly the keys {', '.join(GROUP_KEYS)}, got {entry!r}")
        units = entry["units"]
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise LayoutError(f"group {entry['name']!r} needs a whole number of units, at least one, got {units!r}")
        for key in ("name", "cascode"):
            if not isinstance(entry[key], str) or not NAME.match(entry[key]) or entry[key] == "dummy":
                raise LayoutError(f"group {key} {entry[key]!r} must be a plain name other than dummy")
        checked.append({"name": entry["name"], "cascode": entry["cascode"], "units": units,
                        "node": _net(entry["node"], f"node of group {entry['name']}"),
                        "drain": _net(entry["drain"], f"drain of group {entry['name']}")})

    names = [entry[key] for entry in checked for key in ("name", "cascode")]
    if len(set(names)) != len(names):
        raise LayoutError(f"group names must differ, got {names}")
    for key in ("node", "drain"):
        nets = [entry[key] for entry in checked]
        if len(set(nets)) != len(nets):
            raise LayoutError(f"every group needs its own {key} net, got {nets}")
    return checked


def draw(name, model, w, l, groups, gate, cascode_gate, source, cascode_w=None, cascode_l=None,
         substrate="VSS", well="VDD", build="build"):
    """Draw the mirror, write build/gds/NAME.gds and build/netlist/NAME.spice, return the record.

    groups lists the ratio groups, each a dict with its bottom group name, its cascode group name,
    its count of units, its internal node (bottom drain to cascode source) and its drain. The
    bottom row takes w by l units and the cascode row cascode_w by cascode_l units (by default
    the bottom size). A drain on the gate or cascode gate net is joined to that gate's track.

    NMOS units sit on the substrate, inside a ring of substrate ties. PMOS units share one n-well
    on the net well, inside a ring of well ties, with a ring of substrate ties around the well.
    The dummies are tied to the ring inside, and so is the source track where it is on that net.
    """
    if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
        raise LayoutError(f"unknown device {model}; a mirror takes sg13_lv_nmos or sg13_lv_pmos")
    pmos = model == "sg13_lv_pmos"

    # Check the sizes of both rows
    sizes = []
    rows = ((w, l, "bottom"), (w if cascode_w is None else cascode_w, l if cascode_l is None else cascode_l, "cascode"))
    for width_um, length_um, what in rows:
        width, length = pdk.finger_nm(width_um, f"{what} finger width"), pdk.to_nm(length_um, f"{what} gate length")
        if length < 130:
            raise LayoutError(f"{what} gate length {length_um} um is under the kit's 0.13 um")
        sizes.append((width, length))

    # Check the nets
    entries = _groups(groups)
    gate = _net(gate, "gate")
    cascode_gate = _net(cascode_gate, "cascode gate")
    source = _net(source, "source")
    substrate = _net(substrate, "substrate")
    bulk = _net(well, "well") if pmos else substrate
    if pmos and bulk == substrate:
        raise LayoutError(f"the n-well of a PMOS mirror cannot be on the substrate net {substrate}")
    if pmos and source == substrate:
        raise LayoutError(f"PMOS sources cannot be on the substrate net {substrate}")
    if len({gate, cascode_gate, source}) != 3:
        raise LayoutError(f"gate {gate}, cascode gate {cascode_gate} and source {source} must be three nets")
    if {bulk, substrate} & {gate, cascode_gate}:
        raise LayoutError(f"a gate on the bulk {bulk} or substrate {substrate} would turn the mirror off")
    nodes = [entry["node"] for entry in entries]
    drains = [entry["drain"] for entry in entries]
    shared = set(nodes) & {gate, cascode_gate, source, bulk, substrate, *drains}
    if shared:
        raise LayoutError(f"internal nodes {sorted(shared)} must not be on another net of the mirror")
    if {source, bulk, substrate} & set(drains):
        raise LayoutError(f"a drain on the source {source}, bulk {bulk} or substrate {substrate} is not a mirror")
    order = pattern([entry["units"] for entry in entries])

    layout = pdk.new_layout()
    top = layout.create_cell(name)
    cells = [pdk.device(layout, model, w=width / 1000, l=length / 1000, ng=1) for width, length in sizes]
    actives = [pdk.extent(cell, "Activ") for cell in cells]
    polys = [pdk.extent(cell, "GatPoly") for cell in cells]

    # Line up the right-hand stripes of both rows, so that one strap joins them
    span = max(active.width() for active in actives)
    offsets = [span - active.width() for active in actives]
    pitch = span + UNIT_GAP
    gate_x = [offset + (poly.left + poly.right) // 2 for offset, poly in zip(offsets, polys)]
    left_x = [offset + 150 for offset in offsets]
    strap_x = span - 150

    # Stack the channel tracks between the rows, source lowest and drains highest
    channel_nets = [source] + nodes + drains
    channel_track = {net: sizes[0][0] + TRACK_CLEARANCE + TRACK_PITCH * k for k, net in enumerate(channel_nets)}
    base = max(channel_track.values()) + TRACK_CLEARANCE + sizes[1][0]
    gate_track = {gate: -GATE_TRACK, cascode_gate: base + GATE_TRACK}

    def to_y(row, local):
        return local if row == 0 else base - local

    sequence = "D" + order + "D"
    row_width = len(sequence) * pitch - UNIT_GAP
    joined = [net for net in gate_track if net in channel_track]
    join_columns = [-(700 + 600 * k) for k in range(len(joined))]
    left = min(join_columns + [0]) - 500
    right = row_width + 500
    outer_left, outer_right = left - RING_CLEARANCE, right + RING_CLEARANCE
    ring_bottom = gate_track[gate] - 700 - TIE_NM
    ring_top = gate_track[cascode_gate] + 700 + TIE_NM

    ports = list(dict.fromkeys([gate, cascode_gate, *drains, source, bulk, substrate]))
    netlist = Subckt(name, ports, f"cascode current mirror {name}")
    letters = {pdk.GROUP_LETTERS[index]: entry for index, entry in enumerate(entries)}
    record = {"cell": name, "grid_nm": pdk.GRID_NM, "rows": [sequence, sequence], "units": [],
              "match": [[entry[key] for entry in entries] for key in ("name", "cascode")] if len(entries) > 1 else [],
              "end_dummies": True,
              "letters": [{letter: entry[key] for letter, entry in letters.items()} for key in ("name", "cascode")]}
    counts = {}

    for row, (width, length) in enumerate(sizes):
        for index, letter in enumerate(sequence):
            x = index * pitch
            unit_x = x + offsets[row]
            centre = x + gate_x[row]
            entry = letters.get(letter)
            group = entry[("name", "cascode")[row]] if entry else "dummy"
            counts[group] = counts.get(group, 0) + 1
            label = f"{group}_{counts[group]}" if entry else f"MD{counts[group]}"
            pdk.place(top, cells[row], unit_x, to_y(row, 0), mirror=row == 1, name=label)
            record["units"].append({"name": label, "group": group, "row": row, "index": index,
                                    "x_nm": centre, "y_nm": to_y(row, width // 2)})

            # Contact the gate outside the channel, away from the tracks
            half_pad = max(150, length // 2)
            pdk.rect(top, "GatPoly", centre - half_pad, to_y(row, -510), centre + half_pad, to_y(row, -175))
            pdk.rect(top, "Cont", centre - 80, to_y(row, -440), centre + 80, to_y(row, -280))
            pdk.rect(top, "Metal1", centre - 130, to_y(row, -490), centre + 130, to_y(row, -230))

            if entry is None:
                # Tie every terminal of a dummy together and out to the ring
                edge = ring_bottom + TIE_NM // 2 if row == 0 else base - (ring_top - TIE_NM // 2)
                pdk.rect(top, "Metal1", unit_x + 70, to_y(row, edge), unit_x + actives[row].width() - 70,
                         to_y(row, width))
                netlist.mos(label, bulk, bulk, bulk, bulk, model, width / 1000, length / 1000)
                continue

            # Take the gate to its track
            net = gate if row == 0 else cascode_gate
            track = gate_track[net]
            pdk.rect(top, "Metal1", centre - 100, to_y(row, -490), centre + 100, track)
            pdk.via(top, 1, centre, track)

            # Take the left stripe to the source track (bottom row) or drain track (cascode row)
            net = source if row == 0 else entry["drain"]
            xs = x + left_x[row]
            pdk.rect(top, "Metal1", xs - 80, to_y(row, width), xs + 80, channel_track[net])
            pdk.via(top, 1, xs, channel_track[net])

            if row == 0:
                netlist.mos(label, entry["node"], gate, source, bulk, model, width / 1000, length / 1000)
            else:
                netlist.mos(label, entry["drain"], cascode_gate, entry["node"], bulk, model,
                            width / 1000, length / 1000)

    # Fill the pSD gaps between PMOS units, which are narrower than the kit's 0.31 um
    if pmos:
        for row, (width, _) in enumerate(sizes):
            pdk.rect(top, "pSD", offsets[row] - 180, to_y(row, -300),
                     row_width - span + offsets[row] + actives[row].width() + 180, to_y(row, width + 300))

    # Strap each bottom drain to the cascode source above it
    for index, letter in enumerate(sequence):
        if letter == "D":
            continue
        xs = index * pitch + strap_x
        pdk.rect(top, "Metal1", xs - 80, sizes[0][0], xs + 80, to_y(1, sizes[1][0]))
        pdk.via(top, 1, xs, channel_track[letters[letter]["node"]])

    # Run the tracks across the array, and a source track on the bulk net on to the ring
    tracks = {}
    for plan in (gate_track, channel_track):
        for net, y in plan.items():
            start, end = left, right
            if net == bulk:
                start, end = outer_left + TIE_NM // 2, outer_right - TIE_NM // 2
                pdk.via(top, 1, start, y)
                pdk.via(top, 1, end, y)
            area = pdk.rect(top, "Metal2", start - 150, y - TRACK_HALF, end + 150, y + TRACK_HALF)
            tracks.setdefault(net, area)

    # Join a drain track to the gate track of the same net
    for column, net in zip(join_columns, joined):
        ys = (gate_track[net], channel_track[net])
        for y in ys:
            pdk.via(top, 2, column, y, (290, 290))
        pdk.rect(top, "Metal3", column - 150, min(ys) - TRACK_HALF, column + 150, max(ys) + TRACK_HALF)

    # Draw the ring of bulk ties, and for PMOS the well and a substrate ring around it
    rings = [(bulk, pdk.tie_ring(top, "n" if pmos else "p", outer_left, ring_bottom, outer_right, ring_top, TIE_NM))]
    if pmos:
        pdk.rect(top, "NWell", outer_left, ring_bottom, outer_right, ring_top)
        grow = WELL_ENCLOSURE + WELL_TO_RING + TIE_NM
        rings.append((substrate, pdk.tie_ring(top, "p", outer_left - grow, ring_bottom - grow, outer_right + grow,
                                              ring_top + grow, TIE_NM)))

    # Label the ports
    for net, area in tracks.items():
        if net in ports and net != bulk:
            pdk.port(top, "Metal2", net, db.Box(right - 600, area.bottom, right - 100, area.top))
    for net, ring in rings:
        pdk.port(top, "Metal1", net, db.Box(ring.left + 200, ring.bottom + 200, ring.left + 800, ring.bottom + 800))

    build = Path(build)
    record["model"] = model
    record["w_um"], record["l_um"] = sizes[0][0] / 1000, sizes[0][1] / 1000
    record["cascode_w_um"], record["cascode_l_um"] = sizes[1][0] / 1000, sizes[1][1] / 1000
    pdk.write(layout, top, build / "gds" / f"{name}.gds", record)
    netlist.write(build / "netlist" / f"{name}.spice")
    return record
