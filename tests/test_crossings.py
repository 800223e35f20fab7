"""Corner crossings of the study configuration."""

import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from wangaincell import design

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATION = ROOT / "signoff" / "crossings.toml"
PRODUCT = ROOT / "signoff" / "gaincell6.toml"
LIMITS = ROOT / "signoff" / "gaincell6.limits.toml"
BENCHES = ("op", "ac", "step", "hd3", "cascade", "cascade_step")
CROSSINGS = [
    {"name": "ff_wcs_hot", "process": "ff", "res": "wcs", "cap": "wcs", "vdd": 1.32, "temp": 85},
    {"name": "ss_bcs_hot", "process": "ss", "res": "bcs", "cap": "bcs", "vdd": 1.08, "temp": 85},
]

# First line of each deck that signoff sim writes, which names the models and conditions it ran
HEADERS = {"ff_wcs_hot": "* run at ff, 1.32 V, 85 C, res wcs, cap wcs",
           "ss_bcs_hot": "* run at ss, 1.08 V, 85 C, res bcs, cap bcs"}
REST_MARGIN_V = 0.05


def signoff_path():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")


def by_name(entries):
    return sorted(entries, key=lambda entry: entry["name"])


def test_configuration_adds_the_two_crossings_to_the_product_benches():
    configuration = tomllib.loads(CONFIGURATION.read_text())
    product = tomllib.loads(PRODUCT.read_text())
    print(f"crossings: {[corner['name'] for corner in configuration.get('corner', [])]}", flush=True)
    assert set(configuration) == {"include", "name", "corner", "cell", "bench"}
    assert configuration["include"] == "signoff/gaincell6.limits.toml"
    assert configuration["corner"] == CROSSINGS
    assert configuration["cell"] == [{"name": "gaincell6", "layout": "", "schematic": "cells/gaincell6.spice"}]

    # Each bench must be the product's own entry, key for key
    wanted = [entry for entry in product["bench"] if entry["name"] in BENCHES]
    print(f"benches: {[entry['name'] for entry in configuration['bench']]}", flush=True)
    assert sorted(entry["name"] for entry in wanted) == sorted(BENCHES)
    assert by_name(configuration["bench"]) == by_name(wanted)


def test_crossings_differ_from_every_corner_of_the_specification():
    locked = tomllib.loads(LIMITS.read_text())["corner"]
    keys = ("process", "res", "cap", "vdd", "temp")
    for crossing in CROSSINGS:
        print(f"{crossing['name']}: {', '.join(f'{key} {crossing[key]}' for key in keys)}", flush=True)
        assert crossing["name"] not in {corner["name"] for corner in locked}
        assert all(any(corner[key] != crossing[key] for key in keys) for corner in locked)


def test_signoff_validates_the_configuration():
    signoff_path()
    print("signoff validate signoff/crossings.toml", flush=True)
    run = subprocess.run(["signoff", "validate", "signoff/crossings.toml"], cwd=ROOT, capture_output=True,
                         text=True, timeout=60)
    print(run.stdout, run.stderr)
    assert run.returncode == 0


@pytest.fixture(scope="module")
def crossing_runs(tmp_path_factory):
    """Run folders and operating points of the op bench at both crossings and every code."""
    signoff_path()
    out = tmp_path_factory.mktemp("crossings")
    names = ",".join(corner["name"] for corner in CROSSINGS)
    print(f"running the op bench at {names}, codes 0 to 4", flush=True)
    run = subprocess.run(["signoff", "sim", "-j", "1", "--out", str(out), "signoff/crossings.toml", "op",
                          "--schematic", "--corner", names, "--at", "code=0,1,2,3,4"],
                         cwd=ROOT, capture_output=True, text=True, timeout=900)
    if run.returncode not in (0, 1):
        pytest.fail(f"the op bench did not run:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")

    # Read every figure back through the printout, with the corners of the study
    print("collecting the runs", flush=True)
    collect = subprocess.run([sys.executable, "-m", "wangaincell.printout", "op", str(out / "spec" / "op"),
                              "--limits", "signoff/crossings.toml"],
                             cwd=ROOT, capture_output=True, text=True, timeout=120)
    if collect.returncode != 0:
        pytest.fail(f"the printout failed: {collect.stderr}")
    printout = out / "op.txt"
    printout.write_text(collect.stdout)
    corners = design.load_corners(CONFIGURATION)
    return out / "spec" / "op", design.read_op(printout, corners)


def test_each_run_holds_the_conditions_of_its_crossing(crossing_runs):
    folders, _ = crossing_runs
    runs = sorted(path for path in folders.iterdir() if path.is_dir())
    assert len(runs) == len(CROSSINGS) * 5
    for run in runs:
        corner = next(name for name in HEADERS if run.name.startswith(name + "_"))
        first = (run / "run.sp").read_text().splitlines()[0]
        print(f"{run.name}: {first}", flush=True)
        assert first == HEADERS[corner]


@pytest.mark.parametrize("corner", [
    pytest.param("ff_wcs_hot", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="MIB2C keeps -54 mV at rest at ff_wcs_hot and MNRC 2 mV, because D3 sits at 0.319 V "
               "and the rppd of the VBNC replica lifts MIB2's drain at wcs")),
    pytest.param("ss_bcs_hot", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="MIB2 keeps 33 mV at rest at ss_bcs_hot, MNR 44 mV and M1a 45 mV, because the rppd of "
               "the VBNC and VBC replicas lowers both bias lines at bcs")),
])
def test_every_device_keeps_50_mv_at_rest_at_the_crossing(crossing_runs, corner):
    _, points = crossing_runs
    least, where = design.least_rest_margin(points[corner])
    print(f"{corner}: least rest margin {least * 1e3:.1f} mV at "
          f"{', '.join(f'{device} code {code}' for device, code in where)}", flush=True)
    assert least >= REST_MARGIN_V
