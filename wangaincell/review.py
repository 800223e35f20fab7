"""Review runs on bench copies of the schematic."""

import argparse
import json
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from functools import partial
from pathlib import Path
from typing import Callable

from . import design, printout
from .budget import BudgetError, element_lines, node_positions

SCHEMATIC = Path("cells/gaincell6.spice")
CONFIGURATION = Path("signoff/gaincell6.toml")
LIMITS = Path("signoff/gaincell6.limits.toml")
OUT = Path("build/review")
PROGRAM = "python -m wangaincell.review"
SIM_TIMEOUT_S = 3600

CELL = "gaincell6"
HALF = "gc6_half"
BIAS = "gc6_bias"
CLOAD = 0.2e-12

# Edited elements
BYPASS_SWITCHES = ("XBY2", "XBY3", "XBY4")
SOURCES = ("XMIB1", "XMIT")
BIAS_UNITS = ("XMPD", "XMPB1", "XMPB2", "XMPB3")
# The units of mimbank_d3 (XCC, XSC) and the small unit of code 3 (XCT, XST)
BANK_UNIT = re.compile(r"X(?:CC|SC|CT|ST)\d+", re.IGNORECASE)
CENTRE_CAPACITOR = re.compile(r"XCEN\d+", re.IGNORECASE)
CASCODE = "XM1C"
CASCODE_SHORT = "VSHORT_M1C"
MISSING_BYPASS = "XBY4"
SPLIT_HALF = "XHN"
HALF_WITHOUT_BYPASS = "gc6_half_no_by4"

# Claims of the findings
R1_MOVE_DB = 0.05
R10_MOVE_DB = 0.1
S1_MOVE_DB = 0.1

# A bank change smaller than both of these counts as no change of the response
BANK_BANDWIDTH_CHANGE = 0.05
BANK_PEAKING_CHANGE_DB = 0.1

_VALUE = re.compile(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)")


class ReviewError(ValueError):
    pass


def _first_words(line):
    return line.split("$")[0].split(";")[0].split()


def _replace_word(line, position, text):
    words = list(re.finditer(r"\S+", line))
    word = words[position]
    return line[:word.start()] + text + line[word.end():]


class Netlist:
    """Lines of a schematic, edited in place, with removals and insertions applied by text()."""

    def __init__(self, text):
        self.lines = text.splitlines()
        self.dropped = set()
        self.inserted = {}

    def span(self, cell):
        """Indices of the .subckt and .ends lines of one subcircuit."""
        starts = [index for index, line in enumerate(self.lines)
                  if [word.lower() for word in _first_words(line)[:2]] == [".subckt", cell.lower()]]
        if len(starts) != 1:
            what = "no" if not starts else f"{len(starts)} definitions of"
            raise ReviewError(f"the schematic has {what} subcircuit {cell}")
        for index in range(starts[0] + 1, len(self.lines)):
            if _first_words(self.lines[index])[:1] and _first_words(self.lines[index])[0].lower() == ".ends":
                return starts[0], index
        raise ReviewError(f"subcircuit {cell} has no .ends")

    def elements(self, cell):
        """Elements of one subcircuit as (words, tokens), words as budget.element_lines gives them."""
        start, end = self.span(cell)
        try:
            found = element_lines(self.lines, start + 1, end)
        except BudgetError as error:
            raise ReviewError(f"{cell}: {error}") from None
        return [(words, [word[3] for word in words]) for words in found]

    def element(self, cell, name):
        found = [element for element in self.elements(cell) if element[1][0].upper() == name.upper()]
        if len(found) != 1:
            what = "no" if not found else f"{len(found)} lines of"
            raise ReviewError(f"{cell} has {what} {name}")
        return found[0]

    def replace(self, word, text):
        index, begin, stop, _ = word
        self.lines[index] = self.lines[index][:begin] + text + self.lines[index][stop:]

    def drop(self, words):
        self.dropped.update(word[0] for word in words)

    def insert_after(self, index, lines):
        self.inserted.setdefault(index, []).extend(lines)

    def scale(self, cell, name, key, factor):
        """Multiply the parameter key of one element by factor, keeping its unit suffix."""
        words, _ = self.element(cell, name)
        found = [word for word in words if word[3].lower().startswith(key.lower() + "=")]
        if len(found) != 1:
            what = "no" if not found else f"{len(found)} times"
            raise ReviewError(f"{name} of {cell} has {what} {key}=")
        word = found[0]
        written, value = word[3].split("=", 1)
        match = _VALUE.fullmatch(value)
        if match is None:
            raise ReviewError(f"{name} of {cell} has {written}={value}, which is not a number")
        scaled = f"{float(match.group(1)) * factor:g}{match.group(2)}"
        self.replace(word, f"{written}={scaled}")
        return f"{cell} {name} {written}={value} to {written}={scaled}"

    def text(self, header):
        lines = [header]
        for index, line in enumerate(self.lines):
            if index not in self.dropped:
                lines.append(line)
            lines.extend(self.inserted.get(index, []))
        return "\n".join(lines) + "\n"


# Edits of each run

def halve_bypass(netlist):
    return [netlist.scale(HALF, name, "w", 0.5) for name in BYPASS_SWITCHES]


def remove_bank(netlist):
    units = [(words, tokens) for words, tokens in netlist.elements(HALF) if BANK_UNIT.fullmatch(tokens[0])]
    if not units:
        raise ReviewError(f"{HALF} has no bank unit (XCC, XSC, XCT or XST line)")
    for words, _ in units:
        netlist.drop(words)
    capacitors = sum(1 for _, tokens in units if tokens[0].upper().startswith("XCC"))
    return [f"{HALF} removed {capacitors} bank capacitors and {len(units) - capacitors} switches, "
            f"{units[0][1][0]} to {units[-1][1][0]}"]


def lengthen_sources(netlist):
    messages = [netlist.scale(HALF, name, "l", 2) for name in SOURCES]
    return messages + [netlist.scale(BIAS, name, "l", 2) for name in BIAS_UNITS]


def short_cascode(netlist):
    words, tokens = netlist.element(HALF, CASCODE)
    nodes = node_positions(tokens)
    if len(nodes) != 4:
        raise ReviewError(f"{CASCODE} of {HALF} has {len(nodes)} nodes, not 4")
    drain, source = tokens[nodes[0]], tokens[nodes[2]]
    if drain.upper() == source.upper():
        raise ReviewError(f"{CASCODE} of {HALF} already has its drain on its source ({drain})")
    if any(other[0].upper() == CASCODE_SHORT.upper() for _, other in netlist.elements(HALF)):
        raise ReviewError(f"{HALF} already has an element {CASCODE_SHORT}")

    # Short with a 0 V source and leave the device in place
    netlist.insert_after(words[-1][0], [f"{CASCODE_SHORT} {drain} {source} 0 $ M1C shorted, drain to source"])
    return [f"{HALF} {CASCODE_SHORT} added, 0 V from {drain} to {source}, the drain and source of {CASCODE}"]


def remove_centre(netlist):
    capacitors = [(words, tokens) for words, tokens in netlist.elements(CELL)
                  if CENTRE_CAPACITOR.fullmatch(tokens[0])]
    if not capacitors:
        raise ReviewError(f"{CELL} has no centre capacitor (XCEN line)")
    for words, _ in capacitors:
        netlist.drop(words)
    return [f"{CELL} removed {tokens[0]}" for _, tokens in capacitors]


def split_half(netlist):
    by4_words, _ = netlist.element(HALF, MISSING_BYPASS)
    words, tokens = netlist.element(CELL, SPLIT_HALF)
    positions = [position for position, token in enumerate(tokens) if "=" not in token]
    if tokens[positions[-1]].lower() != HALF.lower():
        raise ReviewError(f"{SPLIT_HALF} of {CELL} is a {tokens[positions[-1]]}, not a {HALF}")
    if any([word.lower() for word in _first_words(line)[:2]] == [".subckt", HALF_WITHOUT_BYPASS.lower()]
           for line in netlist.lines):
        raise ReviewError(f"the schematic already has a subcircuit {HALF_WITHOUT_BYPASS}")

    # Point XHN at a second half that lacks XBY4
    start, end = netlist.span(HALF)
    skipped = {word[0] for word in by4_words}
    body = [_replace_word(netlist.lines[start], 1, HALF_WITHOUT_BYPASS)]
    body += [netlist.lines[index] for index in range(start + 1, end) if index not in skipped]
    ends = netlist.lines[end]
    body.append(_replace_word(ends, 1, HALF_WITHOUT_BYPASS) if len(_first_words(ends)) > 1 else ends)
    netlist.replace(words[positions[-1]], HALF_WITHOUT_BYPASS)
    netlist.insert_after(end, ["", f"* {HALF} without {MISSING_BYPASS}, for {SPLIT_HALF} only", *body])
    return [f"{HALF_WITHOUT_BYPASS} added, {HALF} without {MISSING_BYPASS}",
            f"{CELL} {SPLIT_HALF} now a {HALF_WITHOUT_BYPASS}, XHP still a {HALF}"]


# Locked rows

def load_rows(names, path=LIMITS):
    """Bounds (min, max) of each named row of the limits file, None where a row has none."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ReviewError(f"limits file {path} not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ReviewError(f"limits file {path} cannot be read: {error}") from None
    rows = {}
    for name in names:
        found = [row for row in limits.get("spec", []) if isinstance(row, dict) and row.get("name") == name]
        if len(found) != 1:
            raise ReviewError(f"limits file {path} has {len(found)} rows {name}, not 1")
        bounds = tuple(found[0].get(key) for key in ("min", "max"))
        if bounds == (None, None):
            raise ReviewError(f"row {name} of {path} has neither min nor max")
        for bound in bounds:
            if bound is not None and (isinstance(bound, bool) or not isinstance(bound, (int, float))):
                raise ReviewError(f"row {name} of {path} has a bound {bound!r} that is not a number")
        rows[name] = bounds
    return rows


def meets(value, bounds):
    low, high = bounds
    return (low is None or value >= low) and (high is None or value <= high)


# Judgements, each giving (lines, holds, summary)

def _figure(runs, corner, code, name):
    return runs[(corner, code)][name]


def judge_gain_move(product, copy, corners, codes, rows, *, limit_db, change):
    (code,) = codes
    lines, moves = [], {}
    for corner in corners:
        before = _figure(product, corner, code, "g10")
        after = _figure(copy, corner, code, "g10")
        moves[corner] = after - before
        lines.append(f"{corner}: code {code} g10 {before:.4f} dB, {after:.4f} dB {change}, "
                     f"moved {moves[corner]:+.4f} dB")
    worst = max(corners, key=lambda corner: abs(moves[corner]))
    if abs(moves[worst]) < limit_db:
        return lines, True, (f"the code-{code} gain moves by at most {abs(moves[worst]):.4f} dB ({worst}), "
                             f"under {limit_db:g} dB at every corner")
    over = sum(1 for corner in corners if abs(moves[corner]) >= limit_db)
    return lines, False, (f"the code-{code} gain moves by {moves[worst]:+.4f} dB at {worst}, "
                          f"{limit_db:g} dB or more at {over} of {len(corners)} corners")


def judge_bank(product, copy, corners, codes, rows):
    lines, unchanged = [], []
    for corner in corners:
        for code in codes:
            bandwidth = [_figure(runs, corner, code, "bw_mhz") for runs in (product, copy)]
            peaking = [_figure(runs, corner, code, "peaking_db") for runs in (product, copy)]
            change = (bandwidth[1] - bandwidth[0]) / bandwidth[0]
            lines.append(f"{corner} code {code}: bandwidth {bandwidth[0]:.1f} MHz with the bank, "
                         f"{bandwidth[1]:.1f} MHz without ({100 * change:+.1f} %), peaking "
                         f"{peaking[0]:.3f} dB with, {peaking[1]:.3f} dB without")
            if abs(change) < BANK_BANDWIDTH_CHANGE and abs(peaking[1] - peaking[0]) < BANK_PEAKING_CHANGE_DB:
                unchanged.append(f"{corner} code {code}")
    points = len(corners) * len(codes)
    if not unchanged:
        return lines, True, (f"removing the bank moves the bandwidth by {100 * BANK_BANDWIDTH_CHANGE:g} % or "
                             f"the peaking by {BANK_PEAKING_CHANGE_DB:g} dB at all {points} codes and corners")
    return lines, False, (f"the bandwidth moves by less than {100 * BANK_BANDWIDTH_CHANGE:g} % and the peaking "
                          f"by less than {BANK_PEAKING_CHANGE_DB:g} dB at {', '.join(unchanged)} "
                          f"({len(unchanged)} of {points})")


def judge_cascode(product, copy, corners, codes, rows):
    lines, moves = [], {}
    for corner in corners:
        for code in codes:
            before = _figure(product, corner, code, "gain_error_db")
            after = _figure(copy, corner, code, "gain_error_db")
            moves[(corner, code)] = after - before
            lines.append(f"{corner}: code {code} gain_error {before:+.3f} dB, {after:+.3f} dB with M1C shorted, "
                         f"moved {moves[(corner, code)]:+.3f} dB")
    least = min(moves, key=lambda point: abs(moves[point]))
    where = f"{least[0]} code {least[1]}"
    missed = sum(1 for point in moves if not meets(copy[point]["gain_error_db"], rows["gain_error"]))
    if abs(moves[least]) >= S1_MOVE_DB:
        return lines, True, (f"with M1C shorted the gain error moves by at least {abs(moves[least]):.3f} dB at "
                             f"every corner and code ({where}), and misses the gain_error row at {missed} of "
                             f"{len(moves)} corners and codes")
    short = sum(1 for move in moves.values() if abs(move) < S1_MOVE_DB)
    return lines, False, (f"with M1C shorted the gain error moves by {moves[least]:+.3f} dB at {where}, less than "
                          f"{S1_MOVE_DB:g} dB at {short} of {len(moves)} corners and codes")


def judge_centre(product, copy, corners, codes, rows):
    lines = []
    points = [(corner, code) for corner in corners for code in codes]
    for corner, code in points:
        figures = [(runs[(corner, code)]["cm_overshoot_pct"], runs[(corner, code)]["dm_overshoot_pct"])
                   for runs in (product, copy)]
        lines.append(f"{corner}: code {code} cm_overshoot {figures[0][0]:.2f} %, {figures[1][0]:.2f} % without "
                     f"the centre capacitor, dm_overshoot {figures[0][1]:.2f} %, {figures[1][1]:.2f} %")
    worst = max(points, key=lambda point: copy[point]["cm_overshoot_pct"])
    peak = copy[worst]["cm_overshoot_pct"]
    against = product[worst]["cm_overshoot_pct"]
    where = f"{worst[0]} code {worst[1]}"
    limit = rows["cm_overshoot"][1]
    missed = [point for point in points if not meets(copy[point]["cm_overshoot_pct"], rows["cm_overshoot"])]
    if missed:
        return lines, True, (f"without the centre capacitor cm_overshoot exceeds {limit:g} % at {len(missed)} of "
                             f"{len(points)} corners and codes, {peak:.2f} % at {where} against {against:.2f} % "
                             f"on the product")
    return lines, False, (f"without the centre capacitor cm_overshoot stays within {limit:g} % at every corner and "
                          f"code, at most {peak:.2f} % at {where} against {against:.2f} % on the product")


T4_ROWS = (("gain_error", "gain_error_db", "dB"), ("bandwidth", "bw_mhz", "MHz"), ("peaking", "peaking_db", "dB"),
           ("supply_current", "idd_ma", "mA"))


def judge_missing_bypass(product, copy, corners, codes, rows):
    (code,) = codes
    lines, named = [], {}
    for corner in corners:
        parts = []
        for row, figure, unit in T4_ROWS:
            before, after = (_figure(runs, corner, code, figure) for runs in (product, copy))
            parts.append(f"{row} {before:.4g} {unit}, {after:.4g} {unit}")
            if meets(before, rows[row]) and not meets(after, rows[row]):
                named.setdefault(row, []).append(corner)
        lines.append(f"{corner}: code {code} " + ", ".join(parts) + f", the second of each without "
                                                                    f"{MISSING_BYPASS} in {SPLIT_HALF}")
    rows_named = [row for row, _, _ in T4_ROWS if row in named]
    must = ", ".join(f"{row} ({', '.join(named[row])})" for row in rows_named) or f"no code-{code} row"
    if "gain_error" not in named:
        worst = max(corners, key=lambda corner: abs(_figure(copy, corner, code, "gain_error_db")))
        return lines, True, (f"without {MISSING_BYPASS} in {SPLIT_HALF} the code-{code} gain error stays within its "
                             f"row, at worst {_figure(copy, worst, code, 'gain_error_db'):+.3f} dB at {worst}, "
                             f"so the missing_bypass fault can pass the gain row and must name {must}")
    return lines, False, (f"without {MISSING_BYPASS} in {SPLIT_HALF} the code-{code} gain error misses its row, "
                          f"so the missing_bypass fault must name {must}")


@dataclass(frozen=True)
class Review:
    edit: Callable
    bench: str
    codes: tuple
    corners: tuple | None
    figures: tuple
    rows: tuple
    judge: Callable


REVIEWS = {
    "R1": Review(halve_bypass, "ac", (4,), None, ("g10",), (),
                 partial(judge_gain_move, limit_db=R1_MOVE_DB, change="with the bypass switches at half width")),
    "R4": Review(remove_bank, "ac", (0, 1, 2, 3), None, ("bw_mhz", "peaking_db"), (), judge_bank),
    "R10": Review(lengthen_sources, "ac", (0,), None, ("g10",), (),
                  partial(judge_gain_move, limit_db=R10_MOVE_DB, change="with MIB1 and MIT twice as long")),
    "S1": Review(short_cascode, "ac", (0, 1), None, ("gain_error_db",), ("gain_error",), judge_cascode),
    "T2": Review(remove_centre, "step", (0, 1, 2, 3, 4), None, ("cm_overshoot_pct", "dm_overshoot_pct"),
                 ("cm_overshoot",), judge_centre),
    "T4": Review(split_half, "ac", (4,), None, tuple(figure for _, figure, _ in T4_ROWS),
                 tuple(row for row, _, _ in T4_ROWS), judge_missing_bypass),
}


# Configurations

def _toml(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(_toml(item) for item in value) + "]"
    raise ReviewError(f"cannot write {value!r} into a configuration")


def bench_entries(names, path=CONFIGURATION):
    """The [[bench]] tables of the named benches in the product configuration."""
    try:
        configuration = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ReviewError(f"configuration {path} not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ReviewError(f"configuration {path} cannot be read: {error}") from None
    entries = []
    for name in names:
        found = [bench for bench in configuration.get("bench", [])
                 if isinstance(bench, dict) and bench.get("name") == name]
        if len(found) != 1:
            raise ReviewError(f"configuration {path} has {len(found)} benches {name}, not 1")
        entries.append(found[0])
    return entries


def configuration_text(name, schematic, benches, why):
    lines = [f"# {why}, written by {PROGRAM}; do not edit",
             f"include = {_toml(LIMITS.as_posix())}", f"name = {_toml(name)}", "",
             "[[cell]]", f"name = {_toml(CELL)}", 'layout = ""', f"schematic = {_toml(Path(schematic).as_posix())}"]
    for bench in benches:
        lines += ["", "[[bench]]"] + [f"{key} = {_toml(value)}" for key, value in bench.items()]
    return "\n".join(lines) + "\n"


def write_text(path, text):
    """Write a file in one step, so that a failed write leaves no part of it."""
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        partial_file = path.with_name(path.name + ".new")
        partial_file.write_text(text)
        partial_file.replace(path)
    except OSError as error:
        raise ReviewError(f"cannot write {path}: {error}") from None


# Bench runs

def read_figures(folder, corners, codes, figures):
    """Figures of every run of one bench, {(corner, code): {name: value}}."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ReviewError(f"{folder} holds no runs")
    locked = locked_corners()
    runs = {}
    try:
        for path in sorted(folder.iterdir()):
            corner, parameters = printout.split_run_name(path.name, locked)
            values = {name: float(text) for name, text in parameters}
            if "code" not in values or values["code"] != int(values["code"]):
                raise ReviewError(f"run {path.name} in {folder} has no whole code")
            runs[(corner, int(values["code"]))] = (path.name, printout.read_run(path))
    except printout.PrintoutError as error:
        raise ReviewError(str(error)) from None

    found = {}
    for corner in corners:
        for code in codes:
            if (corner, code) not in runs:
                raise ReviewError(f"{folder} has no run at {corner} code {code}")
            name, values = runs[(corner, code)]
            missing = [figure for figure in figures if figure not in values]
            if missing:
                raise ReviewError(f"run {name} in {folder} prints no {', '.join(missing)}")
            found[(corner, code)] = values
    return found


def simulate(configuration, bench, corners, codes, figures, out, cores):
    command = ["signoff", "sim", "-j", str(cores), "--out", out.as_posix(), configuration.as_posix(), bench,
               "--schematic", "--corner", ",".join(corners), "--at", "code=" + ",".join(map(str, codes)),
               "--at", f"cload={CLOAD:g}"]
    print(f"review: {' '.join(command)}", flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=SIM_TIMEOUT_S)
    except FileNotFoundError:
        raise ReviewError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ReviewError(f"signoff sim {configuration} {bench} ran past {SIM_TIMEOUT_S} s") from None
    log = out.with_suffix(".log")
    write_text(log, result.stdout + result.stderr)

    # Exit 1 only marks a missed row, which the figures below still show
    if result.returncode not in (0, 1):
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-5:])
        raise ReviewError(f"signoff sim {configuration} {bench} exited {result.returncode}:\n{tail}")
    runs = read_figures(out / "spec" / bench, corners, codes, figures)
    print(f"review: read {len(runs)} runs of {bench} from {out}, log in {log}", flush=True)
    return runs


# One review

def locked_corners():
    try:
        return list(design.load_corners())
    except ValueError as error:
        raise ReviewError(str(error)) from None


def review(name, schematic=SCHEMATIC, out=OUT, corners=None, cores=1, run=True):
    """Write the copy of one review with its configurations, run both and print the result lines."""
    spec = REVIEWS[name]
    locked = locked_corners()
    corners = list(corners or spec.corners or locked)
    unknown = [corner for corner in corners if corner not in locked]
    if unknown:
        raise ReviewError(f"no locked corner {', '.join(unknown)} (locked: {', '.join(locked)})")
    rows = load_rows(spec.rows)
    benches = bench_entries([spec.bench])

    # Edit the copy
    try:
        text = Path(schematic).read_text()
    except FileNotFoundError:
        raise ReviewError(f"schematic {schematic} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReviewError(f"schematic {schematic} cannot be read: {error}") from None
    netlist = Netlist(text)
    try:
        messages = spec.edit(netlist)
    except ReviewError as error:
        raise ReviewError(f"{schematic}: {error}") from None
    folder = Path(out) / name
    copy = folder / f"{CELL}.spice"
    write_text(copy, netlist.text(f"* written by {PROGRAM} {name} from {schematic}; do not edit"))
    for message in messages:
        print(f"review {name}: {message}", flush=True)
    print(f"review {name}: wrote {copy}", flush=True)

    # Write the configurations of the copy and of the product
    copy_configuration = folder / "review.toml"
    product_configuration = folder / "product.toml"
    write_text(copy_configuration, configuration_text(f"review-{name}", copy, benches,
                                                      f"Bench copy of {CELL} for review {name}"))
    write_text(product_configuration, configuration_text(f"review-{name}-product", schematic, benches,
                                                         f"Product schematic of {CELL} for review {name}"))
    print(f"review {name}: wrote {copy_configuration} and {product_configuration}", flush=True)
    if not run:
        return None

    # Run the bench on both and judge
    product = simulate(product_configuration, spec.bench, corners, spec.codes, spec.figures, folder / "product",
                       cores)
    copied = simulate(copy_configuration, spec.bench, corners, spec.codes, spec.figures, folder / "copy", cores)
    lines, holds, summary = spec.judge(product, copied, corners, spec.codes, rows)
    result = [f"review {name} {line}" for line in lines]
    result.append(f"review {name}: {'holds' if holds else 'misses'}, {summary}")
    write_text(folder / "result.txt", "\n".join(result) + "\n")
    print("\n".join(result), flush=True)
    return holds


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Write a bench copy of the schematic with the "
                                                               "change of one review run, and run its bench on "
                                                               "the copy and on the product schematic.")
    parser.add_argument("run", choices=list(REVIEWS), help="review run")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC, help=f"schematic (default {SCHEMATIC})")
    parser.add_argument("--out", type=Path, default=OUT, help=f"folder of the run folders (default {OUT})")
    parser.add_argument("--corner", help="these corners, with commas between them, in place of the run's")
    parser.add_argument("-j", type=int, default=1, dest="cores", help="cores for signoff sim (default 1)")
    parser.add_argument("--no-run", action="store_true", help="write the copy and configurations only")
    args = parser.parse_args(argv)
    if args.cores < 1:
        parser.error("-j must be at least 1")
    corners = args.corner.split(",") if args.corner else None
    try:
        review(args.run, args.schematic, args.out, corners, args.cores, run=not args.no_run)
    except ReviewError as error:
        print(f"review: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
