"""Runs of the gaincell6 schematic that no row of the specification holds."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot")


def simulate(bench, *options):
    """Figures of each run of a bench on the schematic, {run: {name: value}}."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    print(f"running the {bench} bench {' '.join(options)}", flush=True)
    run = subprocess.run(["signoff", "sim", "signoff/gaincell6.toml", bench, "--schematic", *options],
                         cwd=ROOT, capture_output=True, text=True, timeout=1200)
    figures = {}
    for line in run.stdout.splitlines():
        match = re.match(rf"{bench} (\S+)[^:]*: (.*)", line)
        if match:
            figures[match.group(1)] = {name: float(value) for name, value in
                                       re.findall(r"([a-z_0-9]+)=([-+0-9.eE]+)", match.group(2))}
    # a missed row exits 1 with every figure printed; a run that failed prints no figures
    failed = [line for line in run.stdout.splitlines() if re.match(rf"{bench} \S+[^:]*: ngspice", line)]
    if run.returncode not in (0, 1) or failed or not figures:
        pytest.fail(f"the {bench} bench did not run:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    return figures


def test_empty_code_keeps_the_loop_closed():
    # With no SEL line high the t1 switch must close the loop, as at code 1. With the loop
    # open, MD rises to VDD and both outputs fall to VSS.
    empty = simulate("op", "--at", "code=5")
    code1 = simulate("op", "--at", "code=1")
    for corner in CORNERS:
        print(f"{corner}: output common mode {empty[corner]['vcm_out']:.4f} V with no line high, "
              f"{code1[corner]['vcm_out']:.4f} V at code 1")
        assert empty[corner]["vcm_out"] == pytest.approx(code1[corner]["vcm_out"], abs=2e-3)
        assert empty[corner]["v_s"] == pytest.approx(code1[corner]["v_s"], abs=2e-3)


def test_step_overshoot_against_a_longer_record():
    # The overshoot is taken against the end of the record; a record three times as long must
    # give the same figure, or the short one ends before the response has settled.
    short = simulate("step", "--corner", "fast_cold", "--at", "code=1")["fast_cold"]
    long = simulate("step", "--corner", "fast_cold", "--at", "code=1", "--at", "tsettle=600n")["fast_cold"]
    for name in ("dm_overshoot_pct", "cm_overshoot_pct", "dm_step_mv"):
        print(f"{name}: {short[name]:.3f} with 200 ns, {long[name]:.3f} with 600 ns")
    assert short["dm_overshoot_pct"] == pytest.approx(long["dm_overshoot_pct"], abs=0.3)
    assert short["cm_overshoot_pct"] == pytest.approx(long["cm_overshoot_pct"], abs=0.3)
    assert short["dm_step_mv"] == pytest.approx(long["dm_step_mv"], rel=0.01)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the gate of M3 takes a share of C_B that changes with the follower's loop "
                          "gain, so the attenuator is 0.136 to 0.165 dB from flat at slow_hot, "
                          "slow_cold and fast_hot; three attempts in doc/attempts/attenuator.rst")
def test_attenuator_flat_within_0_1_db():
    runs = simulate("ac", "--at", "code=0")
    flatness = {run: figures["att_flat_db"] for run, figures in runs.items()}
    for run, value in flatness.items():
        print(f"{run}: attenuator flat within {value:.3f} dB from 100 kHz to 100 MHz")
    assert len(flatness) == len(CORNERS)
    assert max(flatness.values()) <= 0.1
