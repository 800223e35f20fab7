"""Wiring budget copy of the gaincell6 schematic."""

import difflib
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wangaincell import netlist

from spicetext import logical_lines, spice_number

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "budget"
SCHEMATIC = ROOT / "cells" / "gaincell6.spice"
HEADER = "* written by python -m wangaincell.budget from cells/gaincell6.spice; do not edit"

WIRING = {"D3": 20e-15, "S": 20e-15, "MD": 20e-15, "T2": 20e-15, "T3": 20e-15, "T4": 20e-15,
          "OUT": 20e-15, "G": 5e-15}
CENTRE_OHM = 3.0


def run_budget(*arguments):
    result = subprocess.run([sys.executable, "-m", "wangaincell.budget", *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


def subcircuits(text):
    """Every .subckt of a netlist, {name: {"ports": [...], "elements": [[token, ...], ...]}}."""
    cells, current = {}, None
    logical = logical_lines(text)
    for tokens in logical:
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = tokens[1]
            cells[current] = {"ports": tokens[2:], "elements": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            cells[current]["elements"].append(tokens)
    return cells


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("budget") / "gaincell6.spice"
    print("writing the budget copy of cells/gaincell6.spice", flush=True)
    result = run_budget("--out", str(out))
    assert result.returncode == 0, result.stderr
    return result, out.read_text()


@pytest.fixture(scope="module")
def half(written):
    return subcircuits(written[1])["gc6_half"]


# The copy

def test_copy_begins_with_its_own_header(written):
    lines = written[1].splitlines()
    assert lines[0] == HEADER
    assert lines[1] == SCHEMATIC.read_text().splitlines()[0]


def test_one_line_per_added_element(written):
    lines = written[0].stdout.splitlines()
    assert len(lines) == len(WIRING) + 2
    for line, net in zip(lines, WIRING):
        assert line.startswith("budget: gc6_half ") and f" from {net} to VSS" in line
    assert "ohm from CEN to " in lines[-2]
    assert lines[-1].startswith("budget: wrote ")


def test_each_capacitor_sits_between_its_net_and_vss(half):
    capacitors = [tokens for tokens in half["elements"] if tokens[0].upper().startswith("C")]
    assert len(capacitors) == len(WIRING)
    for net, farad in WIRING.items():
        found = [tokens for tokens in capacitors if sorted(tokens[1:3]) == sorted([net, "VSS"])]
        assert len(found) == 1, f"{len(found)} capacitors from {net} to VSS"
        print(f"{found[0][0]}: {net} to VSS, {found[0][3]}")
        assert spice_number(found[0][3]) == pytest.approx(farad, rel=1e-9, abs=0)


def test_centre_resistor_joins_cen_to_the_moved_end_of_xrs1(half):
    resistors = [tokens for tokens in half["elements"] if tokens[0].upper().startswith("R")]
    assert len(resistors) == 1
    resistor = resistors[0]
    assert spice_number(resistor[3]) == pytest.approx(CENTRE_OHM, rel=1e-9, abs=0)
    assert "CEN" in resistor[1:3]
    moved = [node for node in resistor[1:3] if node != "CEN"]
    assert len(moved) == 1

    # Check that XRS1 took the new net in the place of CEN and still reaches s1
    before = [tokens for tokens in subcircuits(SCHEMATIC.read_text())["gc6_half"]["elements"]
              if tokens[0] == "XRS1"]
    after = [tokens for tokens in half["elements"] if tokens[0] == "XRS1"]
    assert len(before) == len(after) == 1
    assert "CEN" not in after[0]
    assert after[0] == [moved[0] if token == "CEN" else token for token in before[0]]
    print(f"{resistor[0]} from CEN to {moved[0]}, XRS1 now {' '.join(after[0])}")

    # Keep the new net to exactly these two elements
    on_moved = [tokens[0] for tokens in half["elements"] if moved[0] in tokens[1:]]
    assert sorted(on_moved) == sorted([resistor[0], "XRS1"])
    assert moved[0] not in half["ports"]


def test_every_other_line_equals_the_schematic(written):
    schematic = SCHEMATIC.read_text().splitlines()
    copy = written[1].splitlines()[1:]
    blocks = [block for block in difflib.SequenceMatcher(None, schematic, copy, autojunk=False).get_opcodes()
              if block[0] != "equal"]
    print("\n".join(f"{tag} schematic {i1}:{i2} copy {j1}:{j2}" for tag, i1, i2, j1, j2 in blocks))
    assert [block[0] for block in blocks] == ["replace", "insert"]

    # XRS1 is the one line that changed
    _, i1, i2, j1, j2 = blocks[0]
    assert i2 - i1 == j2 - j1 == 1
    assert schematic[i1].split()[0] == copy[j1].split()[0] == "XRS1"

    # Everything added sits just ahead of .ends gc6_half, and is a comment or an added element
    _, i1, _, j1, j2 = blocks[1]
    assert schematic[i1] == ".ends gc6_half"
    added = copy[j1:j2]
    elements = [line for line in added if not line.startswith("*")]
    assert len(elements) == len(WIRING) + 1
    assert all(re.fullmatch(r"[CR]\w+ \S+ \S+ \S+ \$ \S.*", line) for line in elements), elements


def test_copy_parses_as_a_netlist(written, tmp_path):
    path = tmp_path / "copy.spice"
    path.write_text(written[1])
    names = list(subcircuits(SCHEMATIC.read_text()))
    for name in names:
        read = netlist.read_subckt(path, name)
        assert read.ports == tuple(subcircuits(SCHEMATIC.read_text())[name]["ports"])
    print(f"{len(names)} subcircuits read back: {', '.join(names)}")


# Schematics the budget cannot be added to

@pytest.mark.parametrize("case, message", [
    ("no_md.spice", "net MD is on no element line of gc6_half"),
    ("no_t3.spice", "net T3 is on no element line of gc6_half"),
    ("no_half.spice", "the schematic has no subcircuit gc6_half"),
    ("xrs1_off_centre.spice", "XRS1 has no terminal on CEN"),
    ("xrs1_twice_on_centre.spice", "XRS1 has 2 terminals on CEN"),
    ("no_xrs1.spice", "gc6_half has no XRS1"),
])
def test_schematic_without_what_the_budget_needs_fails(case, message, tmp_path):
    out = tmp_path / "gaincell6.spice"
    schematic = f"tests/cases/budget/{case}"
    result = run_budget("--schematic", schematic, "--out", str(out))
    assert result.returncode == 2
    assert result.stderr.splitlines() == [f"budget: {schematic}: {message}"]
    assert result.stdout == ""
    assert not out.exists()


# Names the budget adds: a capacitor on each wiring net, the centre resistor and the net it makes
ADDED_NAMES = [f"CW{net}" for net in WIRING] + ["RWCEN", "CENR"]


def test_added_names_are_the_ones_the_copy_adds(half):
    before = subcircuits(SCHEMATIC.read_text())["gc6_half"]
    old = {tokens[0] for tokens in before["elements"]} | {token for tokens in before["elements"]
                                                          for token in tokens[1:]}
    new_elements = {tokens[0] for tokens in half["elements"]} - old
    new_nets = {node for tokens in half["elements"] if tokens[0] in new_elements for node in tokens[1:3]} - old
    print(f"added elements {sorted(new_elements)}, added nets {sorted(new_nets)}")
    assert sorted(new_elements | new_nets) == sorted(ADDED_NAMES)


def refused(schematic, tmp_path):
    out = tmp_path / "gaincell6.spice"
    result = run_budget("--schematic", str(schematic), "--out", str(out))
    assert result.returncode == 2
    assert result.stdout == ""
    assert not out.exists()
    return result.stderr.splitlines()


@pytest.mark.parametrize("case, message", [
    ("cenr_element.spice", "gc6_half already holds the element CENR, a name that the budget adds"),
    ("cenr_global.spice", "gc6_half already holds the global net CENR, a name that the budget adds"),
    ("cws_and_rwcen.spice", "gc6_half already holds the element CWS and the net RWCEN, "
                            "names that the budget adds"),
])
def test_schematic_holding_an_added_name_fails(case, message, tmp_path):
    schematic = f"tests/cases/budget/{case}"
    assert refused(schematic, tmp_path) == [f"budget: {schematic}: {message}"]


@pytest.mark.parametrize("kind", ["element", "net", "port"])
@pytest.mark.parametrize("name", ADDED_NAMES)
def test_every_added_name_is_refused(name, kind, tmp_path):
    # Put the name into gc6_half of the schematic as an element, a net or one more port
    text = SCHEMATIC.read_text()
    if kind == "element":
        line = f"{name} s1 VSS {'1f' if name.startswith('C') else '1k'}"
        changed = text.replace(".ends gc6_half\n", f"{line}\n.ends gc6_half\n", 1)
    elif kind == "net":
        changed = text.replace(".ends gc6_half\n", f"CTAKEN s1 {name} 1f\n.ends gc6_half\n", 1)
    else:
        changed = text.replace(".subckt gc6_half G ", f".subckt gc6_half {name} G ", 1)
    assert changed != text
    schematic = tmp_path / f"{name.lower()}_{kind}.spice"
    schematic.write_text(changed)
    message = f"gc6_half already holds the {kind} {name}, a name that the budget adds"
    assert refused(schematic, tmp_path) == [f"budget: {schematic}: {message}"]


def test_missing_schematic_fails(tmp_path):
    out = tmp_path / "gaincell6.spice"
    result = run_budget("--schematic", "tests/cases/budget/absent.spice", "--out", str(out))
    assert result.returncode == 2
    assert result.stderr.splitlines() == ["budget: schematic tests/cases/budget/absent.spice not found"]
    assert not out.exists()


# The copy on the ac bench

def ac_at_code_4(config, out):
    """Figures of the ac bench at tt and code 4 with 0.2 pF on each output."""
    print(f"running the ac bench of {config} at tt and code 4", flush=True)
    run = subprocess.run(["signoff", "sim", "-j", "1", "--out", str(out), config, "ac", "--schematic",
                          "--corner", "tt", "--at", "code=4"],
                         cwd=ROOT, capture_output=True, text=True, timeout=900)
    lines = re.findall(r"^ac tt cload=2e-13 code=4(?:\.0)?: (.*)$", run.stdout, re.M)
    if run.returncode not in (0, 1) or len(lines) != 1 or "ngspice" in lines[0]:
        pytest.fail(f"the ac bench of {config} did not run:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    figures = {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", lines[0])}
    assert "bw_mhz" in figures and "g10" in figures, lines[0]
    return figures


def test_budget_lowers_the_bandwidth_and_keeps_the_gain(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")

    # Write the copy where signoff/budget.toml reads it
    result = run_budget()
    assert result.returncode == 0, result.stderr

    plain = ac_at_code_4("signoff/gaincell6.toml", tmp_path / "plain")
    budget = ac_at_code_4("signoff/budget.toml", tmp_path / "budget")
    print(f"bandwidth {plain['bw_mhz']:.2f} MHz on the schematic, {budget['bw_mhz']:.2f} MHz with the budget")
    print(f"gain {plain['g10']:.4f} dB on the schematic, {budget['g10']:.4f} dB with the budget")
    assert budget["bw_mhz"] < plain["bw_mhz"]
    assert abs(budget["g10"] - plain["g10"]) < 0.2
