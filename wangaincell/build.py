"""Build every layout and netlist."""

import argparse
import sys
from pathlib import Path

from . import design
from .primitives import ccpair, guardring, rstring

# Follower pair M3/M4 of gaincell6, each unit in an n-well on its own source
M3_UNIT_W = 4.0
M3_UNIT_L = 0.5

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

    # Double guard ring with the degeneration string inside, sized from the string as written
    box = guardring.cell_box(Path(folder) / "gds" / "rstring_half.gds")
    print(f"building guardring_string around rstring_half at {box} um with {STRING_RING_CLEARANCE} um clearance",
          flush=True)
    guardring.draw("guardring_string", rings=("p", "n"), clearance=STRING_RING_CLEARANCE, inside="rstring_half",
                   build=folder)
    cells.append("guardring_string")
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build", help="output folder")
    args = parser.parse_args(argv)
    cells = build_all(args.build)
    print(f"built {len(cells)} cells in {args.build}: {' '.join(cells)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
