"""Committed op printout against a new run of the op bench."""

import shutil
import subprocess
from pathlib import Path

import pytest

from wangaincell import design

ROOT = Path(__file__).resolve().parents[1]
HEADER = "# written by make op from signoff sim signoff/gaincell6.toml op --schematic; do not edit\n"


def test_committed_op_printout_matches_the_schematic(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")

    # Run the op bench at every corner, as make op does
    print("running the op bench on the schematic at every corner", flush=True)
    run = subprocess.run(["signoff", "sim", "signoff/gaincell6.toml", "op", "--schematic"],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    lines = [line for line in run.stdout.splitlines() if line.startswith("op ")]
    if run.returncode != 0 or not lines:
        pytest.fail(f"the op bench did not run:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    fresh = tmp_path / "op.txt"
    fresh.write_text(HEADER + "\n".join(lines) + "\n")

    # Compare every key that design.py reads
    corners = design.load_corners()
    new = design.read_op(fresh, corners)
    committed = design.read_op(ROOT / "benches" / "op.txt", corners)
    for corner in corners:
        for key in design.OP_KEYS:
            print(f"{corner} {key}: committed {committed[corner][key]:.5g}, now {new[corner][key]:.5g}")
            assert new[corner][key] == pytest.approx(committed[corner][key], rel=1e-3, abs=1e-6), \
                f"benches/op.txt is out of step with the schematic at {corner} ({key}); run make op"
