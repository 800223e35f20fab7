"""Wiring budget copy of the schematic."""

import argparse
import re
import sys
from pathlib import Path

# Budget of the layout's wiring in each half
HALF = "gc6_half"
GROUND = "VSS"
WIRING_NETS = ("D3", "S", "MD", "T2", "T3", "T4", "OUT")
WIRING_CAP_F = 20e-15
GATE_NET = "G"
GATE_CAP_F = 5e-15
CENTRE_NET = "CEN"
CENTRE_RESISTOR = "XRS1"
CENTRE_RES_OHM = 3.0
MOVED_NET = "CENR"

SCHEMATIC = Path("cells/gaincell6.spice")
OUT = Path("build/budget/gaincell6.spice")
PROGRAM = "python -m wangaincell.budget"


class BudgetError(ValueError):
    pass


def _words(line):
    """Words of one physical line as (start, end, text), without its comment or a leading +."""
    text = _without_comment(line)
    words = [(match.start(), match.end(), match.group(0)) for match in re.finditer(r"\S+", text)]
    if words and words[0][2].startswith("+"):
        begin, stop, word = words.pop(0)
        if len(word) > 1:
            words.insert(0, (begin + 1, stop, word[1:]))
    return words


def _without_comment(text):
    for marker in (" $", "\t$", ";"):
        position = text.find(marker)
        if position >= 0:
            text = text[:position]
    return text.rstrip()


def element_lines(lines, start, end):
    """Elements of lines[start:end], each a list of words (line index, start, end, text)."""
    elements, inside = [], False
    for index in range(start, end):
        stripped = lines[index].strip()
        if not stripped or stripped.startswith("*"):
            continue

        # Join a continuation to its element, and skip those of dot lines
        if stripped.startswith("+"):
            if inside is None:
                continue
            if not inside:
                raise BudgetError(f"line {index + 1} continues no element")
            elements[-1] += [(index, *word) for word in _words(lines[index])]
            continue
        if stripped.startswith("."):
            inside = None
            continue
        words = [(index, *word) for word in _words(lines[index])]
        inside = bool(words)
        if words:
            elements.append(words)
    return elements


def node_positions(tokens):
    """Positions in tokens of the nodes of one element line."""
    positions = [position for position, token in enumerate(tokens) if "=" not in token]
    kind = tokens[0][0].upper()
    if kind == "X":
        return positions[1:-1]
    count = {"R": 2, "C": 2, "L": 2, "V": 2, "I": 2, "D": 2, "M": 4, "Q": 3}.get(kind)
    return positions[1:1 + count] if count else positions[1:]


def find_half(lines):
    """Indices of the .subckt and .ends lines of the half circuit."""
    starts = [index for index, line in enumerate(lines)
              if line.split()[:1] and line.split()[0].lower() == ".subckt"
              and line.split()[1:2] and line.split()[1].lower() == HALF.lower()]
    if len(starts) != 1:
        what = "no" if not starts else f"{len(starts)} definitions of"
        raise BudgetError(f"the schematic has {what} subcircuit {HALF}")
    start = starts[0]
    for index in range(start + 1, len(lines)):
        if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends":
            return start, index
    raise BudgetError(f"subcircuit {HALF} has no .ends")


def names_held(lines, start, elements):
    """Names in the half and global nets of the schematic, as {NAME: kind} in upper case.

    SPICE keeps element and net names apart, but each name that the budget adds must be
    new as both, so that it means one thing in the copy. A net of a .global line is the
    same net in every subcircuit.
    """
    held = {}
    for _, tokens in elements:
        held[tokens[0].upper()] = "element"

    # Ports of the .subckt line and its continuations
    header = _words(lines[start])[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        header += _words(line)
    for _, _, word in header:
        if "=" not in word:
            held.setdefault(word.upper(), "port")

    for _, tokens in elements:
        for position in node_positions(tokens):
            held.setdefault(tokens[position].upper(), "net")
    for line in lines:
        words = _without_comment(line).split()
        if words[:1] and words[0].lower() == ".global":
            for word in words[1:]:
                held.setdefault(word.upper(), "global net")
    return held


def spice_value(value, unit):
    if unit == "F":
        return f"{value * 1e15:g}f"
    return f"{value:g}"


def budget_copy(text, source):
    """The schematic text with the budget added, and one message a new element."""
    lines = text.splitlines()
    start, end = find_half(lines)
    elements = [(words, [word[3] for word in words]) for words in element_lines(lines, start + 1, end)]

    # Check the nets and names that the budget needs
    nets = {tokens[position].upper() for _, tokens in elements for position in node_positions(tokens)}
    missing = [net for net in (*WIRING_NETS, GATE_NET) if net.upper() not in nets]
    if missing:
        raise BudgetError(f"net{'s' * (len(missing) > 1)} {', '.join(missing)} "
                          f"{'are' if len(missing) > 1 else 'is'} on no element line of {HALF}")
    capacitors = [(f"CW{net}", net, WIRING_CAP_F, f"wiring on {net}") for net in WIRING_NETS]
    capacitors.append((f"CW{GATE_NET}", GATE_NET, GATE_CAP_F, "wiring at the gate of M3"))
    resistor = f"RW{CENTRE_NET}"
    held = names_held(lines, start, elements)
    taken = [(name, held[name.upper()]) for name in [name for name, *_ in capacitors] + [resistor, MOVED_NET]
             if name.upper() in held]
    if taken:
        listed = " and ".join(f"the {kind} {name}" for name, kind in taken)
        raise BudgetError(f"{HALF} already holds {listed}, "
                          f"{'names' if len(taken) > 1 else 'a name'} that the budget adds")

    # Find the terminal of XRS1 on the centre
    found = [(words, tokens) for words, tokens in elements if tokens[0].upper() == CENTRE_RESISTOR.upper()]
    if len(found) != 1:
        what = "no" if not found else f"{len(found)} lines of"
        raise BudgetError(f"{HALF} has {what} {CENTRE_RESISTOR}")
    words, tokens = found[0]
    on_centre = [position for position in node_positions(tokens) if tokens[position].upper() == CENTRE_NET.upper()]
    if len(on_centre) != 1:
        what = "no terminal" if not on_centre else f"{len(on_centre)} terminals"
        raise BudgetError(f"{CENTRE_RESISTOR} has {what} on {CENTRE_NET}")

    # Move that terminal to the new net and leave the rest of its line as it was
    index, begin, stop, _ = words[on_centre[0]]
    lines[index] = lines[index][:begin] + MOVED_NET + lines[index][stop:]

    # Add the budget ahead of .ends
    messages, added = [], ["* wiring budget of the layout, for the benches only"]
    for name, net, value, why in capacitors:
        added.append(f"{name} {net} {GROUND} {spice_value(value, 'F')} $ {why}")
        messages.append(f"{name} {spice_value(value, 'F')} from {net} to {GROUND}")
    added.append(f"{resistor} {CENTRE_NET} {MOVED_NET} {spice_value(CENTRE_RES_OHM, 'ohm')} "
                 f"$ wiring at the string centre")
    messages.append(f"{resistor} {spice_value(CENTRE_RES_OHM, 'ohm')} ohm from {CENTRE_NET} to {MOVED_NET}, "
                    f"the end of {CENTRE_RESISTOR} that was on {CENTRE_NET}")
    lines[end:end] = added

    header = f"* written by {PROGRAM} from {source}; do not edit"
    return "\n".join([header, *lines]) + "\n", messages


def write_copy(schematic, out):
    """Write the budget copy of one schematic, and print each element as it is added."""
    try:
        text = schematic.read_text()
    except FileNotFoundError:
        raise BudgetError(f"schematic {schematic} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BudgetError(f"schematic {schematic} cannot be read: {error}") from None
    try:
        copy, messages = budget_copy(text, schematic)
    except BudgetError as error:
        raise BudgetError(f"{schematic}: {error}") from None
    for message in messages:
        print(f"budget: {HALF} {message}", flush=True)

    # Write the copy in one step, so that a failed write leaves no part of it
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        partial = out.with_name(out.name + ".new")
        partial.write_text(copy)
        partial.replace(out)
    except OSError as error:
        raise BudgetError(f"cannot write {out}: {error}") from None
    print(f"budget: wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Write a bench copy of the schematic with "
                                                               "the layout's wiring budget added to each half.")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC, help=f"schematic (default {SCHEMATIC})")
    parser.add_argument("--out", type=Path, default=OUT, help=f"copy to write (default {OUT})")
    args = parser.parse_args(argv)
    try:
        write_copy(args.schematic, args.out)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
