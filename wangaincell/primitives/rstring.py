"""Tapped rppd string."""

from pathlib import Path

import klayout.db as db

from .. import pdk
from ..netlist import Subckt
from ..pdk import LayoutError

TRACK_PITCH = 500
TRACK_HALF = 145
UNIT_GAP = 1000
TIE_NM = 1000
RING_CLEARANCE = 1500

# Contact heads of the kit's rppd, measured from the body ends
HEAD_NM = 430


def tap_names(segments):
    """Tap names from the centre outward: the far end of segment i is T(n-i), so T1 is the outer end."""
    return [f"T{len(segments) - index}" for index in range(len(segments))]


def draw(name, w, l, segments, device="rppd", centre="C", substrate="VSS", build="build"):
    """Draw the string, write build/gds/NAME.gds and build/netlist/NAME.spice, return the record.

    segments counts the units of each segment from the centre outward. The centre is the port named
    by centre, and the far end of each segment is a tap port, numbered as tap_names() gives.
    """
    if device != "rppd":
        raise LayoutError(f"unknown device {device}; an rstring is drawn in rppd")
    width, length = pdk.to_nm(w, "unit width"), pdk.to_nm(l, "unit length")
    if width < 500 or length < 500:
        raise LayoutError(f"an rppd unit must be at least 0.5 um wide and long, got {w} x {l} um")
    if not segments or any(not isinstance(count, int) or isinstance(count, bool) or count < 1 for count in segments):
        raise LayoutError(f"every segment needs a whole number of units, at least one, got {segments!r}")

    layout = pdk.new_layout()
    top = layout.create_cell(name)
    unit = pdk.device(layout, "rppd", w=width / 1000, l=length / 1000, b=0)
    pitch = width + UNIT_GAP
    total = sum(segments)
    taps = tap_names(segments)

    # Node after each unit; a tap where a segment ends
    ends, count = {}, 0
    for segment, tap in zip(segments, taps):
        count += segment
        ends[count] = tap
    nodes = [centre] + [ends.get(k, f"n{k}") for k in range(1, total + 1)]

    def head(index, upper):
        """Metal1 box of one head of unit index (0 and total+1 are the dummies)."""
        x = index * pitch
        return (x + 20, length + 130, x + width - 20, length + HEAD_NM) if upper else \
            (x + 20, -HEAD_NM, x + width - 20, -130)

    # Tracks: taps that land on the lower heads go down, the others up
    lower = [net for k, net in enumerate(nodes) if net in taps + [centre] and k % 2 == 0]
    upper = [net for k, net in enumerate(nodes) if net in taps + [centre] and k % 2 == 1]
    track = {net: -(HEAD_NM + 600 + TRACK_PITCH * k) for k, net in enumerate(lower)}
    track |= {net: length + HEAD_NM + 600 + TRACK_PITCH * k for k, net in enumerate(upper)}
    low_edge = min(track.values()) - RING_CLEARANCE
    high_edge = max([length + HEAD_NM] + list(track.values())) + RING_CLEARANCE
    row_width = (total + 2) * pitch - UNIT_GAP
    left, right = -RING_CLEARANCE, row_width + RING_CLEARANCE

    netlist = Subckt(name, [centre] + taps[::-1] + [substrate], f"tapped rppd string {name}")
    record = {"cell": name, "grid_nm": pdk.GRID_NM, "segments": list(segments), "units": [],
              "match": [], "end_dummies": True}

    for index in range(total + 2):
        dummy = index in (0, total + 1)
        label = f"RD{1 if index == 0 else 2}" if dummy else f"R{index}"
        pdk.place(top, unit, index * pitch, 0, name=label)
        record["units"].append({"name": label, "group": "dummy" if dummy else "unit", "row": 0, "index": index,
                                "x_nm": index * pitch + width // 2, "y_nm": length // 2})
        if dummy:
            # Tie both heads of a dummy to the ring
            x = index * pitch
            pdk.rect(top, "Metal1", x + 20, low_edge - TIE_NM // 2, x + width - 20, -130)
            pdk.rect(top, "Metal1", x + 20, length + 130, x + width - 20, high_edge + TIE_NM // 2)
            netlist.rppd(record["units"][-1]["name"], substrate, substrate, substrate, width / 1000, length / 1000)
            continue
        netlist.rppd(f"R{index}", nodes[index - 1], nodes[index], substrate, width / 1000, length / 1000)

    # Series links, alternately over the top and bottom heads
    for k in range(1, total):
        upper_link = k % 2 == 1
        x1, y1, _, y2 = head(k, upper_link)
        _, _, x2, _ = head(k + 1, upper_link)
        pdk.rect(top, "Metal1", x1, y1, x2, y2)

    # Taps down or up to their tracks
    for k, net in enumerate(nodes):
        if net not in track:
            continue
        upper_head = k % 2 == 1
        if k == 0:
            x = pitch + width // 2
        elif k == total:
            x = k * pitch + width // 2
        else:
            x = k * pitch + width + UNIT_GAP // 2
        box = head(max(k, 1), upper_head)
        y = box[1] if upper_head else box[3]
        pdk.rect(top, "Metal1", x - 100, y, x + 100, track[net])
        pdk.via(top, 1, x, track[net])
        area = pdk.rect(top, "Metal2", -500, track[net] - TRACK_HALF, row_width + 500, track[net] + TRACK_HALF)
        pdk.port(top, "Metal2", net, db.Box(row_width, area.bottom, row_width + 500, area.top))

    # Substrate ring
    ring = pdk.tie_ring(top, "p", left - TIE_NM, low_edge - TIE_NM, right + TIE_NM, high_edge + TIE_NM, TIE_NM)
    pdk.port(top, "Metal1", substrate, db.Box(ring.left + 200, ring.bottom + 200, ring.left + 800, ring.bottom + 800))

    build = Path(build)
    record["w_um"], record["l_um"] = width / 1000, length / 1000
    pdk.write(layout, top, build / "gds" / f"{name}.gds", record)
    netlist.write(build / "netlist" / f"{name}.spice")
    return record
