# wangaincell

wangaincell is a Python library of matched layout primitives for IHP SG13G2 at 1.2 V, and the
digitally stepped IF gain cell `gaincell6` that is built from them. The cell is a gm-boosted
degenerated pair whose gain is set in 6 dB steps from -12 dB to +12 dB by a tapped rppd string,
after "Design of a 2.5V 300MHz 80dB CMOS VGA Using a New Variable Degeneration Resistor".

## Commands

You need the tools of this machine on your PATH: `signoff`, ngspice, Magic, Netgen and KLayout, and
the kit in `$PDK_ROOT/ihp-sg13g2`. Both commands below install the Python package and its
dependencies (klayout, numpy, scipy and pytest, all from PyPI) on first use.

| Command | What it does |
|---|---|
| `make signoff` | Builds every layout and netlist from source and runs `signoff run signoff/gaincell6.toml` |
| `make test` | Runs the project's own tests |

`make build` builds the layouts and netlists alone, and `make design` prints the design tables.
`.ci/run` runs `make test`, then `make signoff`, and prints the open list.

## Sign-off

The project's sign-off is the `signoff` command of this machine, which the project needs and does
not contain. It runs the kit's DRC deck, LVS with Magic and Netgen, extraction, and the benches of
the specification. Its last line is the verdict, and only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is on the open list `signoff/pending`, which
holds every row of the specification not yet met and every part of the plan not yet built.

The specification is `signoff/gaincell6.limits.toml`, a copy of the locked file. Never edit it.

## Layout

| Path | Contents |
|---|---|
| `wangaincell/design.py` | Gain equation, string segments, minimum supply, window of node S and V_CM per corner |
| `wangaincell/pdk.py` | SG13G2 layers, the 5 nm grid, SG13_dev PCells, ties, vias and port labels |
| `wangaincell/primitives/` | Generators of the primitives |
| `wangaincell/build.py` | Builds the cells that the sign-off configuration lists |
| `signoff/` | Sign-off configuration, the locked limits, the open list |
| `doc/design_review.rst` | Findings of the design reviews and what covers each |
| `tests/` | Tests of the project's own code |

Each generator writes `build/gds/CELL.gds`, `build/netlist/CELL.spice` and a record of its matched
units in `build/gds/CELL.json`, all from the same parameters. The netlist is written by separate
code from the drawing, so LVS compares two independent views.

## Primitives

| Primitive | Contents | Signed-off instance |
|---|---|---|
| `ccpair` | Two devices as ABBA and BAAB rows with one dummy at each end of each row, a p+ ring | `ccpair_m3`, the follower pair M3/M4: PMOS, four units of 4 um by 0.5 um each, every unit in an n-well on its own source |
| `rstring` | Identical rppd units in series with taps, one dummy unit at each end, a p+ ring | `rstring_half`, one half of the degeneration string: 32 units of 1 um by 0.65 um (238 ohm, as `python -m wangaincell.design` prints it), segments 2, 2, 4, 8 and 16 units from the centre |

A bad parameter raises `LayoutError` before anything is drawn: a dimension off the 5 nm grid, a
finger under 0.3 um that is not a multiple of 10 nm, a segment of no units, or an unknown device.

```python
from wangaincell.primitives import ccpair, rstring

ccpair.draw("pair", "sg13_lv_nmos", 2.0, 0.3,
            {"d": "DA", "g": "GA", "s": "S"}, {"d": "DB", "g": "GB", "s": "S"})
rstring.draw("string", 1.0, 0.65, [2, 2, 4, 8, 16])
```

NMOS pairs sit on the substrate and their dummies are tied to VSS. PMOS pairs give each unit its
own n-well tied to its source, as the follower pair needs, and tie the dummies to VDD. A PMOS pair
in one shared well is not drawn yet. A net that has both a gate track and a channel track, such as
VDD in a pair of top current sources whose dummies sit on their sources, has its two tracks joined
through its Metal3 column, so it is one net with one label.

## Design equations

`python -m wangaincell.design` prints the string of one half, the minimum supply of equations (5),
(8) and (9) of the paper, the window of node S at each locked corner, and the margin of each code's
swing with S resting at the one V_CM that every corner shares. That V_CM is the centre of the input
window common to all corners, whose lower end is the larger of the window's floor and ICMR- of
equation (10). Where two corners set a limit within 1 uV of each other, both are named. The gain uses
equation (7) of the paper with the R_c/A term, times the copy ratio. The device voltages in
`design.py` are starting estimates until the ac bench measures them.
