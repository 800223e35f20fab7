"""Netlists, decks and bench runs read back in tests."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/gaincell6.toml"
FIGURE_LINE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")
TROUBLE = re.compile(r"(?m)^\s*(Error\b.*|Warning from checkvalid.*)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    assert match, f"{text} is not a number"
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    """The token lists of a netlist's lines, with continuations joined and comments dropped."""
    logical = []
    for line in text.splitlines():
        line = re.split(r"\s\$\s|;", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            logical[-1] += line[1:].split()
        else:
            logical.append(line.split())
    return logical


def project_copy(folder):
    """A copy of the cells, benches and signoff configuration, with its limits."""
    for part in ("cells", "benches", "signoff"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


def signoff_sim(project, bench, *options):
    """Run one bench of a project copy on its schematic at tt, as CI does, and list its run logs."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    out = project / "sim"
    run = subprocess.run(["signoff", "sim", "-j", "1", CONFIG, bench, "--schematic", "--corner", "tt",
                          *options, "--out", str(out)],
                         cwd=project, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    return run, sorted(out.glob(f"spec/{bench}/*/run.log"))


def replace_once(text, old, new):
    assert text.count(old) == 1, f"{old!r} is in the text {text.count(old)} times"
    return text.replace(old, new)


def printed_figures(log):
    """The figures that a run log prints as name = number."""
    figures = {}
    for name, value in FIGURE_LINE.findall(log):
        assert name not in figures, f"{name} is printed twice"
        figures[name] = float(value)
    return figures
