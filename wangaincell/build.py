"""Build every layout and netlist."""

import argparse
import sys
from pathlib import Path

from . import design
from .primitives import ccpair, guardring, mimbank, mirror, rstring

# Follower pair M3/M4 of gaincell6, each unit in an n-well on its own source
M3_UNIT_W = 4.0
M3_UNIT_L = 0.5

# Pair device M1 and its copy M1a of gaincell6, with their cascodes
M1_UNIT_W = 5.0
M1_UNIT_L = 0.35
M1C_UNIT_L = 0.5
M1_GROUPS = [{"name": "M1", "cascode": "M1C", "units": 4, "node": "Y1", "drain": "MD"},
             {"name": "M1A", "cascode": "M1AC", "units": 2, "node": "Y1A", "drain": "G7"}]

# Compensation bank at D3 of one half, as gc6_half lists it: CB3, CB2, CB1 and CB4, each switched
CAP_UNIT_UM = 7.0
BANK_GROUPS = [
    {"name": "CB3", "units": 1, "switch": (0.15, 0.26), "letter": "C"},
    {"name": "CB2", "units": 4, "switch": (0.15, 0.2), "letter": "B"},
    {"name": "CB1", "units": 8, "switch": (0.15, 0.2), "letter": "A"},
    {"name": "CB4", "units": 1, "switch": (0.3, 0.13), "letter": "F"},
]

# Space from the degeneration string to its guard rings, in um
STRING_RING_CLEARANCE = 1.0


def build_all(folder="build"):
    """Draw the cells that signoff/gaincell6.toml lists."""
    cells = []

    # Follower pair
    print("building ccpair_m3", flush=True)
    ccpair.draw("ccpair_m3", "sg13_lv_pmos", M3_UNIT_W, M3_UNIT_L,
                {"d": "D3P", "g": "INP", "s": "SP"}, {"d": "D3N", "g": "INN", "s": "SN"},
                dummy="VDD", build=folder)
    cells.append("ccpair_m3")

    # Degeneration string of one half, tap Tk for code k and T1 at node S
    units = design.half_string_units()
    taps = rstring.tap_names(units)
    print(f"building rstring_half with segments {units} from the centre, taps {' '.join(taps)}",
          flush=True)
    rstring.draw("rstring_half", design.UNIT_W, design.UNIT_L, units, build=folder)
    cells.append("rstring_half")

    # Pair device and its copy, with cascodes
    print("building mirror_m1", flush=True)
    mirror_m1(folder)
    cells.append("mirror_m1")

    # Compensation bank at D3
    units = sum(group["units"] for group in BANK_GROUPS)
    print(f"building mimbank_d3 with {units} units of cap_cmim {CAP_UNIT_UM:g} um by {CAP_UNIT_UM:g} um", flush=True)
    record = mimbank.draw("mimbank_d3", CAP_UNIT_UM, CAP_UNIT_UM, BANK_GROUPS, build=folder)
    print("mimbank_d3 rows from the bottom: " + " ".join(record["rows"]), flush=True)
    cells.append("mimbank_d3")

    # Double guard ring with the degeneration string inside, sized from the string as written
    box = guardring.cell_box(Path(folder) / "gds" / "rstring_half.gds")
    print(f"building guardring_string around rstring_half at {box} um with {STRING_RING_CLEARANCE} um clearance",
          flush=True)
    guardring.draw("guardring_string", rings=("p", "n"), clearance=STRING_RING_CLEARANCE, inside="rstring_half",
                   build=folder)
    cells.append("guardring_string")
    return cells


def mirror_m1(folder="build"):
    """M1 and M1a of gaincell6 with their cascodes M1C and M1aC, dummies on VSS."""
    return mirror.draw("mirror_m1", "sg13_lv_nmos", M1_UNIT_W, M1_UNIT_L, M1_GROUPS, "D3", "VBC", "VSS",
                       cascode_l=M1C_UNIT_L, build=folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build", help="output folder")
    args = parser.parse_args(argv)
    try:
        cells = build_all(args.build)
    except Exception as error:
        # One line that names the failure, ahead of the traceback, for logs read by their error lines
        print(f"build error: {type(error).__name__}: {error}", file=sys.stderr, flush=True)
        raise
    print(f"built {len(cells)} cells in {args.build}: {' '.join(cells)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
