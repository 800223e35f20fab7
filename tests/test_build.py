"""Build command."""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import gdsread

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("ccpair_m3", "rstring_half", "mirror_m1", "mimbank_d3", "guardring_string")

# Kit layer numbers (sg13g2.lyp) of the rule cases, kept apart from wangaincell.pdk
_spec = importlib.util.spec_from_file_location("rule_cases", ROOT / "tests" / "cases" / "rules" / "make_cases.py")
_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_cases)
LAYERS = _cases.LAYERS

# Metal and width in um past which each spacing rule takes a line as wide
WIDE_LINES = {
    "M1.e": ("Metal1", 0.3),
    "M1.f": ("Metal1", 10.0),
    **{f"M{n}.e": (f"Metal{n}", 0.39) for n in range(2, 6)},
    **{f"M{n}.f": (f"Metal{n}", 10.0) for n in range(2, 6)},
    "TM2.bR": ("TopMetal2", 5.0),
}

RULE_LINE = re.compile(r"^(\S+) +(pass|FAIL)  (.+)$")


def run_module(*args, timeout):
    """Run a module of this tree, whatever the current folder or installed copy."""
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", *map(str, args)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=timeout)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    print(f"building every cell in {folder}", flush=True)
    return folder, run_module("wangaincell.build", "--build", folder, timeout=300)


def flat_layers(path, cell_name):
    """Every rule layer of a cell with all of its hierarchy flattened into it."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    assert cell is not None, f"{path} has no cell {cell_name}"
    cell.flatten(True)
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(cell.shapes(index))
    return regions, layout.dbu


def test_build_writes_every_configured_cell(built):
    tmp_path, run = built
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    for cell in CELLS:
        assert (tmp_path / "gds" / f"{cell}.gds").stat().st_size > 0
        assert f".subckt {cell} " in (tmp_path / "netlist" / f"{cell}.spice").read_text()

    # Tap positions R_c / 199.22 ohm from the centre, with R_c from the full gain equation at
    # g_m1 = 1.4 mS, A = 60, r_3 = 40 kohm, a 150 ohm bypass and g_src = 30 uS: 384.3, 790.8,
    # 1632.2 and 3446.1 ohm are 1.93, 3.97, 8.19 and 17.30 units, which round to 2, 4, 8 and 17.
    assert "segments [2, 2, 4, 9] from the centre, taps T4 T3 T2 T1" in run.stdout
    netlist = (tmp_path / "netlist" / "rstring_half.spice").read_text()
    assert ".subckt rstring_half C T1 T2 T3 T4 VSS" in netlist
    assert len(re.findall(r"^XR\d+ ", netlist, re.M)) == 17
    assert len(re.findall(r"^XRD\d+ VSS VSS VSS ", netlist, re.M)) == 2

    # Read the taps back from the drawn string: 17 units between two dummies
    bodies = gdsread.string_bodies(tmp_path / "gds" / "rstring_half.gds")
    assert len(bodies) == 19
    assert {(body.width_nm, body.length_nm) for body in bodies} == {(1000, 500)}
    nets, left = gdsread.chain(bodies, "C")
    assert left == [bodies[0], bodies[-1]]
    assert {net: index for index, net in enumerate(nets) if not net.startswith("$")} == \
        {"C": 0, "T4": 2, "T3": 4, "T2": 8, "T1": 17}

    # Compensation bank: 14 switched units in 2 rows of 7, CB2 in the middle, CB3 (C) and CB4 (F)
    # in opposite corners, and no plate fixed on VSS
    assert "building mimbank_d3 with 14 units of cap_cmim 7 um by 7 um" in run.stdout
    assert "mimbank_d3 rows from the bottom: AABBAAC FAABBAA" in run.stdout
    plates, gates = gdsread.bank_units(tmp_path / "gds" / "mimbank_d3.gds")
    assert len(plates) == 14 and len(gates) == 14
    assert not [plate for plate in plates if plate.bottom == "VSS"]

    # Read the rows back from the drawn switches
    rows = gdsread.rows(gates, {"CB1": "A", "CB2": "B", "CB3": "C", "CB4": "F"})
    print(f"mimbank_d3 rows read back: {' '.join(rows)}")
    assert rows == ["AABBAAC", "FAABBAA"]


def test_matching_checker_passes_every_built_primitive(built):
    tmp_path, build = built
    assert build.returncode == 0, build.stderr
    for cell in ("ccpair_m3", "rstring_half", "mirror_m1", "mimbank_d3"):
        run = run_module("wangaincell.checks.matching", tmp_path / "gds" / f"{cell}.gds", cell,
                         timeout=120)
        print(run.stdout)
        assert run.returncode == 0
        assert run.stdout.splitlines()[-1] == f"PASS {cell}"


def test_kit_rules_met_by_every_built_cell(built):
    tmp_path, build = built
    assert build.returncode == 0, build.stderr
    for cell in CELLS:
        path = tmp_path / "gds" / f"{cell}.gds"
        run = run_module("wangaincell.checks.rules", path, cell, timeout=300)
        print(run.stdout)
        assert run.returncode == 0, run.stderr
        assert run.stdout.splitlines()[-1] == "rules: all 12 rules met"

        # Read the rule lines of the printout
        reports = {match[1]: match[3] for match in map(RULE_LINE.match, run.stdout.splitlines())
                   if match}
        assert set(reports) == {"LU.b", *WIDE_LINES}

        # Find N+ outside an n-well and the wide lines in the flattened GDS
        regions, dbu = flat_layers(path, cell)
        nplus = (regions["Activ"] - regions["pSD"] - regions["nSD.block"] - regions["NWell"]
                 - regions["PWell.block"])
        wide = set()
        for rule, (metal, width) in WIDE_LINES.items():
            source = regions[metal] - regions["IND"] if rule == "TM2.bR" else regions[metal]
            if not source.sized(-round(width / 2 / dbu)).is_empty():
                wide.add(rule)
        print(f"{cell}: N+ outside an n-well {'drawn' if not nplus.is_empty() else 'none'}, "
              f"wide lines for {' '.join(sorted(wide)) or 'no rule'}")

        # Check that every rule measured what the cell draws
        if nplus.is_empty():
            assert reports["LU.b"] == "no N+ Activ outside an n-well, nothing to check"
        else:
            assert reports["LU.b"].startswith("farthest N+ point "), f"{cell}: {reports['LU.b']}"
        for rule, (metal, width) in WIDE_LINES.items():
            text = reports[rule]
            if rule in wide:
                assert text.startswith(("least space ", "no pair with a run over ")), \
                    f"{cell}: {rule} {text}"
            elif regions[metal].is_empty():
                assert text == f"no {metal} drawn, nothing to check", f"{cell}: {rule} {text}"
            else:
                assert text == f"no {metal} wider than {width:g} um, nothing to check", \
                    f"{cell}: {rule} {text}"
