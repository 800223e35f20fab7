"""Common-centroid pair."""

from pathlib import Path

import klayout.db as db

from .. import pdk
from ..netlist import Subckt
from ..pdk import LayoutError

ROWS = ("ABBA", "BAAB")
TRACK_PITCH = 500
TRACK_HALF = 145
UNIT_GAP = 400
WELL_GAP = 1900
TIE_NM = 1000

# Well tie beside each PMOS unit whose bulk is on its own source
WELL_TIE_GAP = 450
WELL_ENCLOSURE = 310


def _nets(nets, which):
    try:
        found = {key: nets[key] for key in ("d", "g", "s")}
    except (KeyError, TypeError):
        raise LayoutError(f"device {which} needs nets d, g and s, got {nets!r}") from None
    if not all(isinstance(net, str) and net for net in found.values()):
        raise LayoutError(f"device {which} has an empty net name: {found}")
    return found


def draw(name, model, w, l, nets_a, nets_b, groups=1, dummy=None, substrate="VSS", build="build"):
    """Draw the pair, write build/gds/NAME.gds and build/netlist/NAME.spice, return the record.

    NMOS units sit on the substrate. PMOS units each get an n-well tied to their own source, as
    the follower pair of the gain cell needs, and the dummies get wells tied to the dummy net.
    """
    if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
        raise LayoutError(f"unknown device {model}; a ccpair takes sg13_lv_nmos or sg13_lv_pmos")
    if not isinstance(groups, int) or groups < 1:
        raise LayoutError(f"a ccpair needs at least one ABBA group per row, got {groups!r}")
    width, length = pdk.finger_nm(w), pdk.to_nm(l, "gate length")
    if length < 130:
        raise LayoutError(f"gate length {l} um is under the kit's 0.13 um")
    a, b = _nets(nets_a, "A"), _nets(nets_b, "B")
    if substrate in (*a.values(), *b.values()):
        raise LayoutError(f"a terminal on the substrate net {substrate} is not drawn yet; "
                          "the track would not reach the tie ring")
    pmos = model == "sg13_lv_pmos"
    dummy = dummy or ("VDD" if pmos else substrate)
    if dummy == substrate and pmos:
        raise LayoutError("PMOS dummies cannot be tied to the substrate net")

    layout = pdk.new_layout()
    top = layout.create_cell(name)
    unit = pdk.device(layout, model, w=width / 1000, l=length / 1000, ng=1)
    active = pdk.extent(unit, "Activ")
    poly = pdk.extent(unit, "GatPoly")
    device_x = TIE_NM + WELL_TIE_GAP if pmos else 0
    height = max(width, TIE_NM) if pmos else width
    span = device_x + active.width()
    pitch = span + (2 * WELL_ENCLOSURE + WELL_GAP if pmos else UNIT_GAP)
    source_x = 150
    drain_x = active.width() - 150
    gate_x = (poly.left + poly.right) // 2

    # Track plan: each row has its own tracks, joined across the rows on Metal3
    gate_nets = [a["g"], b["g"]] + ([dummy] if dummy != substrate else [])
    if a["g"] == b["g"]:
        raise LayoutError("the two gates of a ccpair must be different nets")
    channel_nets = list(dict.fromkeys([a["d"], b["d"], a["s"], b["s"]]))
    gate_track = {net: -(900 + TRACK_PITCH * k) for k, net in enumerate(gate_nets)}
    channel_track = {net: height + 600 + TRACK_PITCH * k for k, net in enumerate(channel_nets)}
    base = 2 * max(channel_track.values()) + 600

    def to_y(row, local):
        return local if row == 0 else base - local

    sequence = [["D"] + list(pattern * groups) + ["D"] for pattern in ROWS]
    row_width = len(sequence[0]) * pitch - (pitch - span)
    gate_columns = [-(700 + 600 * k) for k in range(len(gate_nets))]
    channel_columns = [row_width + 700 + 600 * k for k in range(len(channel_nets))]
    left = min(gate_columns) - 500
    right = max(channel_columns) + 500

    netlist = Subckt(name, list(dict.fromkeys([a["d"], a["g"], a["s"], b["d"], b["g"], b["s"], dummy, substrate])),
                     f"common-centroid pair {name}")
    record = {"cell": name, "grid_nm": pdk.GRID_NM, "rows": [], "units": [],
              "match": [["A", "B"]], "end_dummies": True}
    counts = {"A": 0, "B": 0, "D": 0}

    for row, order in enumerate(sequence):
        record["rows"].append("".join(order))
        for index, kind in enumerate(order):
            x = index * pitch
            nets = {"A": a, "B": b}.get(kind)
            counts[kind] += 1
            label = f"{'M' + kind if kind != 'D' else 'MD'}{counts[kind]}"
            pdk.place(top, unit, x + device_x, to_y(row, 0), mirror=row == 1, name=label)
            centre = x + device_x + gate_x

            # Gate contact below the channel
            half_pad = max(150, length // 2)
            pdk.rect(top, "GatPoly", centre - half_pad, to_y(row, -510), centre + half_pad, to_y(row, -175))
            pdk.rect(top, "Cont", centre - 80, to_y(row, -440), centre + 80, to_y(row, -280))
            pdk.rect(top, "Metal1", centre - 130, to_y(row, -490), centre + 130, to_y(row, -230))

            # Well and its tie for PMOS
            if pmos:
                pdk.tie(top, "n", x, min(to_y(row, 0), to_y(row, height)), x + TIE_NM, max(to_y(row, 0), to_y(row, height)))
                pdk.rect(top, "NWell", x - WELL_ENCLOSURE, to_y(row, -WELL_ENCLOSURE),
                         x + span + WELL_ENCLOSURE, to_y(row, height + WELL_ENCLOSURE))
                bridge = min(width, TIE_NM)
                pdk.rect(top, "Metal1", x + TIE_NM // 2, to_y(row, bridge // 5), x + device_x + source_x,
                         to_y(row, bridge - bridge // 5))

            if kind == "D":
                # Tie every terminal of a dummy together
                pdk.rect(top, "Metal1", x + (80 if pmos else device_x + 70), to_y(row, -490),
                         x + device_x + active.width() - 70, to_y(row, width))
                if dummy == substrate:
                    pdk.rect(top, "Metal1", x + device_x + 70, to_y(row, -490), x + device_x + active.width() - 70,
                             to_y(row, min(gate_track.values()) - 1200))
                else:
                    track = gate_track[dummy]
                    pdk.rect(top, "Metal1", centre - 130, to_y(row, -490), centre + 130, to_y(row, track))
                    pdk.via(top, 1, centre, to_y(row, track))
                netlist.mos(label, dummy, dummy, dummy, dummy, model, width / 1000, length / 1000)
                record["units"].append({"name": label, "group": "dummy", "row": row, "index": index,
                                        "x_nm": centre, "y_nm": to_y(row, width // 2)})
                continue

            # Gate to its track
            track = gate_track[nets["g"]]
            pdk.rect(top, "Metal1", centre - 100, to_y(row, -490), centre + 100, to_y(row, track))
            pdk.via(top, 1, centre, to_y(row, track))

            # Source and drain up to their tracks
            for stripe, net in ((source_x, nets["s"]), (drain_x, nets["d"])):
                xs = x + device_x + stripe
                pdk.rect(top, "Metal1", xs - 80, to_y(row, width), xs + 80, to_y(row, channel_track[net]))
                pdk.via(top, 1, xs, to_y(row, channel_track[net]))

            bulk = nets["s"] if pmos else substrate
            netlist.mos(label, nets["d"], nets["g"], nets["s"], bulk, model, width / 1000, length / 1000)
            record["units"].append({"name": label, "group": kind, "row": row, "index": index,
                                    "x_nm": centre, "y_nm": to_y(row, width // 2)})

    # Tracks across the rows, joined on Metal3
    tracks = {}
    for columns, plan in ((gate_columns, gate_track), (channel_columns, channel_track)):
        for column, (net, local) in zip(columns, plan.items()):
            for row in (0, 1):
                y = to_y(row, local)
                area = pdk.rect(top, "Metal2", left, y - TRACK_HALF, right, y + TRACK_HALF)
                tracks.setdefault(net, area)
                pdk.via(top, 2, column, y, (290, 290))
            pdk.rect(top, "Metal3", column - 150, min(local, to_y(1, local)) - TRACK_HALF,
                     column + 150, max(local, to_y(1, local)) + TRACK_HALF)

    # Join a net that has both kinds of track, such as dummies on the source net
    for column, net in zip(gate_columns, gate_track):
        if net in channel_track:
            for row in (0, 1):
                pdk.via(top, 2, column, to_y(row, channel_track[net]), (290, 290))

    # Substrate ring of ties
    bottom = min(gate_track.values()) - 700
    top_edge = to_y(1, min(gate_track.values()) - 700)
    outer_left, outer_right = left - 1500, right + 1500
    pdk.tie_ring(top, "p", outer_left, bottom - TIE_NM, outer_right, top_edge + TIE_NM, TIE_NM)

    # Ports
    for net, area in tracks.items():
        pdk.port(top, "Metal2", net, db.Box(right - 600, area.bottom, right - 100, area.top))
    pdk.port(top, "Metal1", substrate, db.Box(outer_left + 200, bottom - 800, outer_left + 800, bottom - 200))

    build = Path(build)
    record["model"], record["w_um"], record["l_um"] = model, width / 1000, length / 1000
    pdk.write(layout, top, build / "gds" / f"{name}.gds", record)
    netlist.write(build / "netlist" / f"{name}.spice")
    return record
