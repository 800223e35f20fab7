"""Committed op printout against a new run of the op bench."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wangaincell import design

ROOT = Path(__file__).resolve().parents[1]
HEADER = "# written by this test from a new run of the op bench; do not edit\n"


def test_committed_op_printout_matches_the_schematic(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")

    # Run the op bench at every corner and code, as make op does
    print("running the op bench on the schematic at every corner and code", flush=True)
    out = tmp_path / "sim"
    run = subprocess.run(["signoff", "sim", "-j", "1", "--out", str(out), "signoff/gaincell6.toml", "op",
                          "--schematic", "--at", "code=0,1,2,3,4"],
                         cwd=ROOT, capture_output=True, text=True, timeout=900)
    if run.returncode != 0:
        pytest.fail(f"the op bench did not run:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")

    # Collect every figure of every run, as make op does
    print("collecting the runs", flush=True)
    collect = subprocess.run([sys.executable, "-m", "wangaincell.printout", "op", str(out / "spec" / "op")],
                             cwd=ROOT, capture_output=True, text=True, timeout=120)
    if collect.returncode != 0:
        pytest.fail(f"the printout failed: {collect.stderr}")
    fresh = tmp_path / "op.txt"
    fresh.write_text(HEADER + collect.stdout)

    # Compare every key at every corner and code
    corners = design.load_corners()
    new = design.read_op(fresh, corners)
    committed = design.read_op(ROOT / "benches" / "op.txt", corners)
    for corner in corners:
        for code in sorted(design.NOMINAL_GAIN_DB):
            now, before = new[corner][code], committed[corner][code]
            assert list(now) == list(before), \
                f"benches/op.txt has other keys than the op bench at {corner} code {code}; run make op"
            print(f"{corner} code {code}: {len(now)} keys", flush=True)
            for key, value in now.items():
                # Currents of the off switches are leakage in uA, so they are held to 1 pA
                absolute = 1e-6 if key.startswith("i_") else 0.0
                assert value == pytest.approx(before[key], rel=1e-3, abs=absolute), \
                    (f"benches/op.txt is out of step with the schematic at {corner} code {code} ({key}: "
                     f"committed {before[key]:.5g}, now {value:.5g}); run make op")
