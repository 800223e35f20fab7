# wangaincell

wangaincell is a Python library of matched layout primitives for IHP SG13G2 at 1.2 V, and the
digitally stepped IF gain cell `gaincell6` that is built from them. The cell is a gm-boosted
degenerated pair whose gain is set in 6 dB steps from -12 dB to +12 dB by a tapped rppd string,
after "Design of a 2.5V 300MHz 80dB CMOS VGA Using a New Variable Degeneration Resistor".

## Commands

You need the tools of this machine on your PATH: `signoff`, ngspice, Magic, Netgen and KLayout, and
the kit in `$PDK_ROOT/ihp-sg13g2`, and a `python3` of 3.11 or later that can make a virtual
environment. Both commands below create `build/venv` from that `python3` on first use and install the
package and its dependencies there (klayout, numpy, scipy and pytest, all from PyPI), so a system
Python that refuses package installs is left alone. Every Python step of the Makefile runs in that
environment.

| Command | What it does |
|---|---|
| `make signoff` | Builds every layout and netlist from source and runs `signoff run signoff/gaincell6.toml` |
| `make test` | Runs the project's own tests |

`make build` builds the layouts and netlists alone, and `make design` prints the design tables.
`make op` runs the op bench on the schematic at every corner and code and saves its printout to
`benches/op.txt`, `make loop` saves the loop bench's to `benches/loop.txt`, and `make gain` saves
the ac bench's at the typical corner to `benches/ac_tt.txt`. The design package reads all three,
so run them after every change of the schematic. `make common` writes `benches/common.inc` from
it. `make budget` runs the ac, step, hd3 and both cascade benches on the well copy of the
schematic, which holds the wiring budget and the n-well junctions (see Gain cell). `make review` (or `make review-R1` and so on) runs the design-review runs R1, R4, R10,
S1, T2 and T4, each on a copy of the schematic in `build/review/` against the schematic itself,
and `doc/design_review.rst` gives each result.
`python -m wangaincell.wells gds build/gds/CELL.gds` lists the n-wells of a built cell with the
net that each well's tie reaches, and `python -m wangaincell.wells schematic --grouping unit` (or
`merged`) writes a copy of the schematic to `build/wells/` with one kit junction (`isolbox`, with
its inner p-well tied to the n-well) from each well of `gc6_half` on a signal net to VSS, because
neither the transistor models nor the kit's extraction carry that junction (see Wells below).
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
| `cells/gaincell6.spice` | Hand-written schematic of the gain cell |
| `benches/` | ngspice decks (op, ac, step, hd3, psrr, offset, cascade, cascade_step) and the loop bench, the generated `common.inc`, the op printout `op.txt` |
| `wangaincell/design/` | Gain equation, string segments, attenuator and minimum supply (`equations.py`), the bench printouts and the locked limits (`printouts.py`), window of node S per corner (`window.py`), bench constants and printed tables (`report.py`) |
| `wangaincell/budget.py` | Writes the wiring-budget copy of the schematic to `build/budget/`, run by `make budget` through `signoff/budget.toml` |
| `wangaincell/wells.py` | N-wells of a built GDS or of the kit's PCells at the schematic's sizes, and bench copies with the kit's junction for each well |
| `wangaincell/pdk.py` | SG13G2 layers, the 5 nm grid, SG13_dev PCells, ties, vias and port labels |
| `wangaincell/primitives/` | Generators of the primitives |
| `wangaincell/checks/` | The matching checker and the kit rule script |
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
| `mirror` | Cascode current mirror: a row of bottom units under a row of cascode units, each row symmetric by ratio group with one dummy at each end, a p+ ring (PMOS: one n-well in an n+ ring inside a p+ ring) | `mirror_m1`, the pair device M1 (4 units) and its copy M1a (2 units) of 5 um by 0.35 um, with cascodes M1C and M1aC of 5 um by 0.5 um, dummies on VSS |
| `mimbank` | Identical cap_cmim units in a full, regular array. Each unit of a switched group has its own NMOS switch from its bottom plate to VSS, groups of several units share one centroid, and a p+ tie sits under every unit | `mimbank_d3`, the compensation bank at D3 of one half: 14 switched units of 7 um by 7 um, CB1 of 8 and CB2 of 4 units with 0.15 um by 0.2 um switches, CB3 of 1 with a 0.15 um by 0.26 um switch and CB4 of 1 with a 0.3 um by 0.13 um switch |
| `guardring` | Closed tie rings around a box or around a cell already built, from the inside out: p+ in pSD on VSS, n+ in an NWell ring on VDD | `guardring_string`, the degeneration string `rstring_half` inside a p+ ring and an n-well ring, each 1 um wide, 1 um clear of the string; ports C, T1 to T4, VSS, VDD |
| `rstring` | Identical rppd units in series with taps, one dummy unit at each end, a p+ ring | `rstring_half`, one half of the degeneration string: units of 1 um by 0.5 um (199 ohm), segments from the centre as `python -m wangaincell.design` prints them, taps T1 (node S) to T4 |

A bad parameter raises `LayoutError` before anything is drawn: a dimension off the 5 nm grid, a
finger under 0.3 um that is not a multiple of 10 nm, a segment of no units, an unknown device, a
MIM unit too small to cover its switch or over 5625 um² (MIM.g), or groups that cannot share a
centroid.

```python
from wangaincell.primitives import ccpair, rstring

ccpair.draw("pair", "sg13_lv_nmos", 2.0, 0.3,
            {"d": "DA", "g": "GA", "s": "S"}, {"d": "DB", "g": "GB", "s": "S"})
rstring.draw("string", 1.0, 0.5, [2, 2, 4, 9])
```

NMOS pairs sit on the substrate and their dummies are tied to VSS. PMOS pairs give each unit its
own n-well tied to its source, as the follower pair needs, and tie the dummies to VDD. A PMOS pair
in one shared well is not drawn yet. A net that has both a gate track and a channel track, such as
VDD in a pair of top current sources whose dummies sit on their sources, has its two tracks joined
through its Metal3 column, so it is one net with one label.

A mirror takes a list of ratio groups, each with its own count of units, internal node and drain.
Both rows use the same pattern, which reads the same backwards as forwards, so the centroids of
every group in a row fall on one point. Each group puts half of its units in each half of the
row, spread evenly among the others, and a group with an odd count puts one unit in the centre.
Counts 4 and 2 give DABAABAD. Counts with more than one odd number have no such row and raise
`LayoutError`, although some of them (3, 3 and 1, for one) could be placed by a row that is not
symmetric. Each bottom drain is strapped to the cascode source above it, and the sources run to
the tie ring when they are on the bulk net. A drain on the gate net, as in a diode-connected
group, is joined to the gate track through a Metal3 column. Only `mirror_m1` is signed off; the
PMOS and diode forms are drawn and read back by the tests, but no configuration signs them off.

```python
from wangaincell.primitives import mirror

mirror.draw("mirror", "sg13_lv_nmos", 5.0, 0.35,
            [{"name": "M1", "cascode": "M1C", "units": 4, "node": "Y1", "drain": "MD"},
             {"name": "M1A", "cascode": "M1AC", "units": 2, "node": "Y1A", "drain": "G7"}],
            "D3", "VBC", "VSS", cascode_l=0.5)
```

A bank joins the top plates of its units (the kit's PLUS, on TopMetal1) on the common net, D3 in
`mimbank_d3`, through a TopMetal1 grid. The bottom plate on Metal5, which has the larger
capacitance to the substrate, is the one that is switched or tied to VSS. Each switch sits under
its own bottom plate with a substrate tie, and its gate reaches a Metal2 track of its group in
every row. Groups of several units take point-symmetric pairs of places from the centre out, the
smallest group first, and single units take the outermost places that are left. `mimbank_d3`
therefore has two rows of seven, CB2 on the four centre places, CB1 on the eight places beside
them, and CB3 and CB4 in opposite corners. A group with an odd number of units, more than one, needs the centre place of an array
with an odd number of rows and columns. The array is the squarest one that the unit count fills.
The bank has no dummy units, so edge and centre units see different surroundings (0.94 fF against
0.98 fF from D3 to a plate in the netlist that `signoff run signoff/gaincell6.toml` extracts).

You list the rings of `guardring.draw` from the inside out and give the clearance from the box to
every layer of the innermost ring. With `inside="CELL"` the cell already written to `build/gds`
and `build/netlist` is placed at the origin with its port labels repeated in the ring cell, and
the box defaults to the cell's extent. Its netlist holds the cell's .subckt followed by the ring
cell's, which instantiates the cell once. The ports are the cell's ports followed by any ring net
that it does not already have. Name the p ring's net as the cell names its substrate, because the
string's own p+ ring and the outer p+ ring meet only through the substrate and are extracted as
one net. A ring drawn without `inside` contains no devices, so LVS has nothing to compare in it,
and only the ring around a cell is signed off.

```python
from wangaincell.primitives import guardring

guardring.draw("guardring_string", rings=("p", "n"), clearance=1.0, inside="rstring_half")
```

## Gain cell

`cells/gaincell6.spice` holds the schematic of `gaincell6`. Each half has the follower M3 on
its own source MIB1, the cascoded sink MIB2 at D3, the pair device M1 with its cascode M1C and its
own source MIT at MD, the half-size copy M1a with M1aC, the PMOS mirror M7 to M8 (2.04 to 1) and
the load R_L of eight rppd units. The string of each half runs from node S (tap T1) to the shared
centre, with PMOS select switches from MD to each tap and PMOS bypass switches from S to T2, T3
and T4. Each switch sits in an n-well of its own, tied to its tap (select) or to S (bypass),
because with the well on VDD the body effect left too little overdrive and SW1 saturated at the
code-1 swing. The t1 switch is on unless SEL2, SEL3 or SEL4 is high, so code 0, code 1 and an
empty code all close the loop. The compensation bank at D3 has one switch to VSS per cap_cmim
unit (see Compensation below). The code-0 attenuator sits between each input pin and the gate of M3, with R_A and R_B of
ten rppd units each and C_A and C_B compensated with the gate of M3 counted. All bias comes from
IBIAS.

MIB2 must sink what MIB1 supplies, or the difference crosses the on switches. Its reference is a
replica of one unit of the stack at node S: one MIB1 unit feeds one MIB2C unit over one MIB2
unit, and MIB2's diode connection runs through the follower MF, so that the PMOS unit sees about
the drain voltage of MIB1. A cap_cmim at N1 sets the dominant pole of that loop. The gate of
MIB2C follows V_GS1 through a replica of M1, and the gates of M1C and M1aC follow a replica of
M1C. CBP, two cap_cmim of 63 um by 63 um (about 12 pF) from VBP to VDD, holds the
PMOS bias line to the supply at the ripple frequencies, which the psrr row needs.

| Pin | Kind | Description |
|---|---|---|
| INP, INN | analog in | Differential input, at the output common mode of a cell like this one |
| OUTP, OUTN | analog out | Differential output into 0.2 pF each |
| IBIAS | analog in | 10 uA sunk into the cell |
| SEL0 to SEL4 | digital in | One-hot code lines at VDD levels; SEL1 is not used inside, because the t1 switch follows SEL2 to SEL4 |
| VDD, VSS | supply | 1.2 V ± 10 %; VSS is the substrate |

The benches drive the inputs from ideal voltage sources at the cell's own output common mode,
which the averaging element `gc6_cmfollow` of `benches/common.inc` sets, and each prints that
common mode. Only the cascade benches drive the cell from a second gaincell6.

| Bench | Prints |
|---|---|
| op | Device voltages, V_DS − V_dsat of every device of half P and of the bias (`sat_`), the same of half P at the negative and positive peak of the hd3 swing (`neg_`, `pos_`), DC current and on-resistance of each switch (`i_`, `r_`), the DC and the signal copy ratio (`k_copy`, `k_copy_ss`), M8's output conductance, and A by hand from g_m3 and the conductances at D3 (`a_hand`) |
| ac | Gain error at 10 MHz, −3 dB bandwidth, peaking, supply current, and the flatness of the attenuator from 100 kHz to 100 MHz (`att_flat_db`) |
| step | Overshoot of the common mode of S after a 10 mV input common-mode step and of the differential output after a 20 mV step, against the last 20 ns of a record that runs 200 ns past the step at code 0 and 50 ns at codes 1 to 4, on a fixed 50 ps step |
| hd3 | Third and second harmonic of the differential output against the fundamental, with the input set for vout_pp at the code's nominal gain, from a record of four whole periods of fin after 50 ns of settling, by ngspice's fft with a rectangular window; the fundamental in mVpp |
| psrr | Differential gain and the gain from a ripple on VDD to the differential output at fripple, and their quotient `psrr_db`, for one mismatch sample |
| offset | DC differential gain from a sweep of ±2 mV, the differential output at zero input, and `vos_mv`, the input that explains it, for one mismatch sample |
| cascade | Gain error of the cell at 10 MHz from its own input pins, while a second gaincell6 at code 2 drives it from the driver's own output common mode; the driver's gain at 10 MHz and its peaking (`driver_peaking_db`), its largest gain from 100 kHz to 10 GHz less that gain, and the common mode at the cell's input |
| cascade_step | Overshoot of the common mode of S after a 10 mV common-mode step inserted between such a driver and the cell, one series source in each line, measured as the step bench does on its 50 ps step, with no differential step and a record that ends 45 ns after the step |
| loop | A = g_m3·r_3 with the gates of M1 and M1a open for signals (`a_follower`), the return ratio of the loop broken there, differential and common mode, and that of the bias follower MF broken at its gate, each with crossover and phase margin |

The loop bench is a command bench (`benches/loop.py`), because it opens the loop in a copy of the
cell that `benches/open_loop.py` writes from the netlist that signoff gives. It works on the
schematic only, since the copy needs the subcircuit `gc6_half`.

The rows measured on the schematic (`signoff sim signoff/gaincell6.toml BENCH --schematic`) and
on its well copy (`make budget WELLS=unit` and `make budget WELLS=merged`, wiring budget and wells
together) stand as follows. The cell has no layout yet, so no row is
signed off, and every row stays in `signoff/pending`. The sizing attempts behind these figures are
in `doc/attempts/schematic.rst`. The time of one run of each bench, and the CI time that the locked rows
take, are in `doc/benches.rst`.

| Row | Bench | Worst on the schematic | Worst on the well copy, unit / merged | Limit |
|---|---|---|---|---|
| gain_error | ac | +0.557 dB at slow_cold code 0, −0.404 dB at slow_hot code 4 | +0.536 / +0.532 dB at fast_cold code 2, −0.459 / −0.460 dB at slow_hot code 4 | ±0.6 dB |
| bandwidth | ac | 252.0 MHz at slow_hot code 0 | 311.8 / 299.7 MHz at slow_hot code 4 | at least 250 MHz |
| peaking | ac | 0.047 dB at fast_cold code 1 | 4.62 / 2.42 dB at fast_cold code 1 (missed at codes 0 to 3) | at most 1 dB |
| peaking_light_load | ac | 0.734 dB at fast_cold code 1 | 5.82 / 3.60 dB at fast_cold code 1 (missed at every code) | at most 1 dB |
| supply_current | ac | 0.945 mA at fast_cold | 0.945 mA | at most 2 mA |
| cm_overshoot | step | 17.67 % at fast_hot code 4 from an ideal source; missed at code 4 behind a driving gaincell6 (cascade_cm_overshoot) | 21.73 / 20.48 % at fast_hot code 4 | at most 20 % |
| dm_overshoot | step | 4.42 % at fast_cold code 3 from an ideal source | 48.66 / 26.08 % at fast_cold code 1 | at most 20 % |
| psrr | psrr | 35.94 dB at slow_cold, worst of 30 samples; 35.72 dB, worst of 300 | not run | at least 35 dB |
| offset_sigma | offset | 3.048 mV at fast_cold, sigma of 30 samples (`signoff run`) | not run | at most 5 mV |
| hd3 | hd3 | −46.62 dBc at fast_hot code 0 | −45.92 / −46.43 dBc at fast_hot code 0 | at most −40 dBc |
| cascade_gain_error | cascade | +0.557 dB at slow_cold code 0, −0.404 dB at slow_hot code 4 | as gain_error | ±0.6 dB |
| cascade_peaking | cascade | 1.542 dB at fast_cold code 1 (missed at fast_cold codes 1 to 3) | 6.58 / 4.47 dB at fast_cold code 1 | at most 1 dB |
| cascade_cm_overshoot | cascade_step | 25.74 % at fast_hot code 4 (missed at code 4 at every corner) | 30.56 / 28.89 % at fast_hot code 4 | at most 20 % |

### Compensation

The loop M3, D3, M1, S has its dominant pole at D3, and each code takes its own bank units there:

| Code | Units at D3 | Switch of each unit |
|---|---|---|
| 0, 1 | CB1 (8) and CB4 (1) | 0.15 um by 0.2 um, CB4 0.3 um by 0.13 um |
| 2 | CB2 (4) | 0.15 um by 0.2 um |
| 3 | CB3 (1) and CT3, a 4 um unit | 0.15 um by 0.26 um, CT3 0.15 um by 0.2 um |
| 4 | none | |

Code 4 has the smallest R_c, and its bandwidth falls fastest with capacitance at D3 (one fixed
7 um unit cost it 60 MHz at slow_hot), so it runs on the devices at D3 alone. CB4 takes the CB1
line. One 7 um unit more at code 3 costs 70 MHz there and one less leaves 1.07 dB of light-load
peaking, so code 3 takes the small unit CT3, which lies outside `mimbank_d3`. At codes 0 to 2 the
capacitance at S and MD forms a zero with R_c that lifts the gain near 250 MHz, and at the fast
corners, where the loop is fastest, the lift shows as peaking, so those codes need the most
damping. The small switches put a few kilohms in series with each unit (about 3.3 kohm at
fast_cold and 6.8 kohm at slow_hot for 0.15 um by 0.2 um), which damps the peak. The price is a
gentle droop in the band at slow_hot, where the zero of unit and switch falls near the
crossover: the gain at code 0 is 1 dB down at 94 MHz, against 118 MHz with the 0.13 um switches
of before. Flatness is not a row of the specification. Do not lengthen the switches further: with
0.35 um to 0.4 um the droop reaches about 2.6 dB below the -3 dB point (slow_hot, code 1), as
`doc/attempts/schematic.rst` records. The large devices of each half and the PMOS units of the
bias are two-finger units (`ng=2`), which share one drain and so carry about half the drain
capacitance of single fingers; M1, M1a and their cascodes stay single fingers as `mirror_m1` draws
them.

### Wiring budget and wells

The layout will add wiring at D3, S, MD, the taps and the outputs, and resistance in the string
path. `python -m wangaincell.budget` writes a bench-only copy of the schematic with 20 fF to VSS
on D3, S, MD, T2, T3, T4 and OUT of each half, 5 fF on the gate of M3, and 3 ohm between the
string centre and the first unit of each half. The added elements are CWD3, CWS, CWMD, CWT2,
CWT3, CWT4, CWOUT, CWG and RWCEN, and the first unit moves to a new net CENR. A schematic whose
gc6_half already holds one of these names, as an element, a net or a port, or as a global net, is
refused with the names it holds.

Every M3 unit, SW1 and the bypass switches have their n-wells on S, and SW2 to SW4 on the taps.
The n-well to substrate junction is in neither the transistor models nor the kit's extraction, so
`python -m wangaincell.wells` adds the kit's isolation-box junction for each well, from its net to
VSS, with its area and perimeter. Before the blocks exist the wells are those of the kit's PCell at
each device's size, grouped by `--grouping unit` (one well a device unit) or `merged` (M3 of a half
in three wells of 3, 3 and 2 units, the switches on S in one well, each tap switch in its own).
Each printed line names the well's source and its capacitance at S's rest voltage at tt.

`make budget` writes the wiring copy to `build/budget/wiring.spice`, adds the wells to it in
`build/budget/gaincell6.spice` (`WELLS=unit`, the default, or `WELLS=merged`), and runs the ac,
step, hd3, cascade and cascade_step benches on that well copy through `signoff/budget.toml`, which
includes the same locked limits. It prints every run and signoff's table of worst values, and
keeps the printout in `build/budget/budget.WELLS.txt`. The well copy is never signed off. Its rows
are in the table above and in `doc/attempts/node_s.rst`.

## Design equations

`python -m wangaincell.design` prints the design tables of the gain cell from three printouts of
benches run on the schematic. Each value that the equations take is measured at the corner and code
where it is used, and the printout fails when a printout is missing or cannot be read, so run the
three targets below after every change of the schematic or its benches.

| Printout | Written by | One line per | Read for |
|---|---|---|---|
| `benches/op.txt` | `make op` | corner and code | g_m1, g_m3, k_copy, g_src, switch on-resistances, device voltages, margins, switch currents |
| `benches/loop.txt` | `make loop` | corner | A, the a_follower of the loop bench |
| `benches/ac_tt.txt` | `make gain` | code, at tt with 0.2 pF on each output | g10, against which the equation is compared |

Each target runs `signoff sim` on the schematic and then `python -m wangaincell.printout BENCH
FOLDER`, which reads the `run.log` or `command.log` of every run folder under FOLDER and prints every
figure of the run on one line, corners in the locked order and then runs by their parameter values
(`--only cload=2e-13` keeps the runs of one value). The stdout of `signoff sim` is not used, because
it cuts each line after about 25 figures. The collector exits with status 1 when FOLDER holds no run
folder, when a run prints no figure, when any log of a run holds an ngspice error or a failed
measure, when a folder name does not start with a locked corner, or when a run prints one figure
twice with different values.

The gain is equation (7) of the paper with its R_c/A term, times the copy ratio k_copy, plus the
bypass term R_byp/(g_m1·r_3) and the current g_src·v_S of the output conductance of MIB1 and MIT.
A is the gain g_m3·r_3 of the follower with the gates of M1 and M1a open for signals, and r_3 is
taken as A/g_m3. Note that `vd3_per_vgs3` of the op printout is the closed-loop gain from the
gate-source voltage of M3 to D3, which is not A. R_byp at codes 2 to 4 is the on-resistance of that
code's bypass switch in parallel with the string outside its tap. Two terms lie outside the paper:
the attenuator ratio R_B/(R_A + R_B) ahead of the gate at code 0, and the output conductance of M8
beside R_L. k_copy is the copy ratio for signals (`k_copy_ss`, from the transconductances of the two
mirrors), divided by 1 + R_L·g_ds8 to fold in the output conductance of M8. The DC ratio `k_copy`
is 0.7 to 2.8 % higher, and with it and R_L alone the equation stood 0.39 to 0.50 dB above the
bench at tt.

The printout holds, in order:

- A, r_3, g_m1, g_m3, k_copy and g_src at each corner, with the least rest margin (V_DS - V_dsat)
  over every code and every device of half P and of the bias, and the largest DC current through a
  switch that is on (the select switch of the code, sw1 at codes 0 and 1, and the bypass switch at
  codes 2 to 4), each with the devices and codes that set it
- the string of one half designed from the tt values, and the gain of every code at tt by the
  equation, for that string and for the drawn one, beside g10 of the ac bench
- the drawn attenuator of code 0, with the gate capacitance that compensates it
- the minimum supply of equations (5), (8) and (9), with the select and bypass switches of tt at
  code 4
- the window of node S at each locked corner, the margin of each code's swing with S resting at the
  one V_CM that every corner shares, and the room at S's operating point at code 1

V_CM is the centre of the input window common to all corners, whose lower end is the larger of the
window's floor and ICMR- of equation (10). Where two corners set a limit within 1 uV of each other,
both are named, and margins within 1 uV or currents within 1 pA of the extreme are named together.

The build draws `rstring_half` from `half_string_units()`, the string of `gc6_half` in the
schematic, 2, 2, 4 and 9 units from the centre, and a test holds it to the string that the equation
designs from the tt values, which is the same. At tt the equation (`python -m wangaincell.design`
on the committed printouts) and the ac bench (`benches/ac_tt.txt`) agree as follows:

| Code | Equation, drawn string | Bench g10 | Equation less bench |
|---|---|---|---|
| 0 | -11.792 dB | -11.768 dB | -0.024 dB |
| 1 | -5.771 dB | -5.869 dB | +0.097 dB |
| 2 | +0.381 dB | +0.379 dB | +0.002 dB |
| 3 | +6.110 dB | +6.137 dB | -0.027 dB |
| 4 | +11.918 dB | +11.856 dB | +0.062 dB |

The tests hold the equation to the bench within 0.1 dB at code 1, which has neither a bypass switch
nor the attenuator, so that only g_m1, A, R_c, k_copy and g_src enter. Every code now agrees within
0.1 dB, code 1 by the least margin.

## Matching checker

`python -m wangaincell.checks.matching build/gds/CELL.gds CELL` reads a built primitive and judges
its matched units. Each generator writes the name of every matched unit into the GDS as property 1
of its instance, and its record (`build/gds/CELL.json`) says which group, row and place each name
belongs to and which groups must share a centroid. The checker takes the position of each unit
from the drawn GDS, at the centre of its gate, PolyRes body or MIM plate, and takes only the group
membership from the record. It prints the centroid of each group, the distance between each set of
centroids that must coincide, and the end dummies, pitch and step spread of each row. `make
matching` runs it on every primitive with matched units.

| Fails when | Limit |
|---|---|
| Two centroids that must coincide lie apart by more than | 5 nm (one grid step) |
| The steps between neighbouring units of a row differ by more than | 5 nm |
| The units of a row differ in height by more than | 5 nm |
| An end dummy that the record lists is not drawn, or not at the end of its row | |
| A unit of the record is not drawn, or a named unit is drawn that the record lacks | |

The step spread is there because a group's centroid moves by only the shift divided by its unit
count, so one unit of a four-unit group moved by two grid steps moves the centroid by half a step.
The shifted unit shows as two steps that differ by four grid steps. Exit status 1 means a failure,
and 2 means that the inputs could not be judged (a missing or garbled GDS or record, an unknown
cell, a cell with no named units, or a unit with no device layer).

## Rule measurements

`python -m wangaincell.checks.rules GDS [CELL]` measures LU.b and the wide-metal spacing rules of
the kit on one cell of a GDS. It prints the worst figure of each rule and where it lies. The
exit status is 0 when every rule is met, 1 on a violation and 2 when the rules cannot be
measured. It runs beside the sign-off, which it neither calls nor replaces, and the tests run it
on every built cell.

| Rule | Layer | Limit | Applies to |
|---|---|---|---|
| LU.b | N+ Activ outside NWell | at most 20 um to a substrate tie | every point of the N+ |
| M1.e | Metal1 | 0.22 um | a line wider than 0.3 um over a run of more than 1 um |
| M2.e to M5.e | Metal2 to Metal5 | 0.24 um | a line wider than 0.39 um over a run of more than 1 um |
| M1.f to M5.f | Metal1 to Metal5 | 0.6 um | a line wider than 10 um over a run of more than 10 um |
| TM2.bR | TopMetal2 | 5 um | a line wider than 5 um outside IND over a run of more than 50 um |

Note that the kit's own deck is looser on LU.b. It flags only N+ areas that have no point within
20 um of a tie, and it grows the ties in octagons, so it passes N+ that the script fails. Six
cases of `tests/test_rules.py` show this and stand as listed misses.

The kit deck also misses every space rule pair in which both lines are wide, because it checks
all metal against the wide lines and the wide line's own edge shields such a pair. The script
measures the wide lines against each other as well and counts each such pair once. Five cases
show this and stand as listed misses.
