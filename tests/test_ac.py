"""Tests of the ac bench."""

import math
import re

import numpy as np
import pytest
from scipy.optimize import brentq

from spicetext import ROOT, TROUBLE, logical_lines, printed_figures, project_copy, signoff_sim, spice_number

CASES = ROOT / "tests" / "cases" / "ac"
FIGURES = {"vcm_in", "idd_ma", "gain_error_db", "bw_mhz", "peaking_db", "att_flat_db"}
POINT = re.compile(r"tt_cload_([0-9.e+-]+)_code_(\d)")
POINTS = {(cload, code) for cload in (0.2e-12, 0.1e-12) for code in range(5)}
# ngspice interpolates f3 linearly between points of the sweep, which puts it up to 0.02 MHz
# off the exact crossing
TOLERANCE = {"vcm_in": 1e-6, "idd_ma": 1e-6, "gain_error_db": 0.005, "bw_mhz": 0.05, "peaking_db": 0.005,
             "att_flat_db": 0.005}

# The deck sweeps 40 points a decade from 100 kHz, and its flatness band is points 0 to 120
SWEEP = 1e5 * 10 ** (np.arange(201) / 40)
BAND = SWEEP[:121]


def standin_params(standin):
    lines = [line for line in logical_lines((CASES / standin).read_text()) if line[0] == ".param"]
    assert len(lines) == 1, f"{standin} has {len(lines)} .param lines"
    return {name: spice_number(value) for name, value in (item.split("=") for item in lines[0][1:])}


def with_standin(folder, text):
    """A project copy with text in place of gaincell6."""
    project = project_copy(folder)
    (project / "cells" / "gaincell6.spice").write_text(text)
    return project


def run_standin(folder, standin):
    """Run benches/ac.sp as CI does on a stand-in, and read the figures of each point."""
    project = with_standin(folder, (CASES / standin).read_text())
    print(f"running the ac bench on {standin}", flush=True)
    run, logs = signoff_sim(project, "ac")
    assert run.returncode in (0, 1), f"the ac bench did not run:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}"
    points = {}
    for log in logs:
        point = POINT.fullmatch(log.parent.name)
        assert point, f"unknown run folder {log.parent.name}"
        text = log.read_text()
        assert not TROUBLE.findall(text), TROUBLE.findall(text)
        points[float(point[1]), int(point[2])] = printed_figures(text)
        print(f"  {log.parent.name}: {points[float(point[1]), int(point[2])]}", flush=True)
    assert set(points) == POINTS, sorted(points)
    return points


def assert_figures(figures, expected):
    assert set(figures) == FIGURES, figures
    for name, value in expected.items():
        print(f"  {name}: {figures[name]:.6g} read, {value:.6g} by hand", flush=True)
    misses = [f"{name} = {figures[name]:.6g}, {value:.6g} by hand" for name, value in expected.items()
              if not abs(figures[name] - value) <= TOLERANCE[name]]
    assert not misses, misses


@pytest.fixture(scope="module")
def pole_points(tmp_path_factory):
    return run_standin(tmp_path_factory.mktemp("pole"), "pole.spice")


@pytest.fixture(scope="module")
def peak_points(tmp_path_factory):
    return run_standin(tmp_path_factory.mktemp("peak"), "peak.spice")


# Known responses read back

@pytest.mark.parametrize("cload", [0.2e-12, 0.1e-12])
@pytest.mark.parametrize("code", range(5))
def test_single_pole_reads_back(pole_points, code, cload):
    params = standin_params("pole.spice")
    pole = 1 / (2 * math.pi * params["rout"] * cload)

    def gain_db(frequency):
        return 20 * math.log10(params["gain0"]) - 10 * math.log10(1 + (frequency / pole) ** 2)

    # check that g10 taken at 1 MHz would show
    assert gain_db(1e6) - gain_db(10e6) > 20 * TOLERANCE["gain_error_db"]

    # The -3 dB point lies 3 dB below the 10 MHz gain, where
    # 1 + (f/pole)^2 = (1 + (10 MHz/pole)^2) * 10^0.3. A plain pole has its largest gain at 100 kHz,
    # the first point of the sweep.
    attenuator_pole = 1 / (2 * math.pi * params["ratt"] * params["catt"])
    expected = {
        "vcm_in": 0.2,  # 0.1 V + vcm_in/2
        "idd_ma": 1.2 / params["rsupply"] * 1000,
        "gain_error_db": gain_db(10e6) - (-12 + 6 * code),
        "bw_mhz": pole * math.sqrt((1 + (10e6 / pole) ** 2) * 10 ** 0.3 - 1) / 1e6,
        "peaking_db": gain_db(1e5) - gain_db(10e6),
        "att_flat_db": 10 * math.log10((1 + (1e8 / attenuator_pole) ** 2)
                                       / (1 + (1e5 / attenuator_pole) ** 2)),
    }
    assert_figures(pole_points[cload, code], expected)


@pytest.mark.parametrize("cload", [0.2e-12, 0.1e-12])
@pytest.mark.parametrize("code", range(5))
def test_peak_reads_back(peak_points, code, cload):
    params = standin_params("peak.spice")
    rout, lout = params["rout"], params["lout"]

    # gain0/rout times rout + s lout in parallel with the load
    def gain_db(frequency):
        s = 2j * np.pi * frequency
        load = (rout + s * lout) / (1 + s * rout * cload + s**2 * lout * cload)
        return 20 * np.log10(abs(params["gain0"] * load / rout))

    # ratt || cspeed above rshunt || cshunt
    def attenuator_db(frequency):
        s = 2j * np.pi * frequency
        upper = params["ratt"] / (1 + s * params["ratt"] * params["cspeed"])
        lower = params["rshunt"] / (1 + s * params["rshunt"] * params["cshunt"])
        return 20 * np.log10(abs(lower / (upper + lower)))

    # check that the largest gain lies above 10 MHz and the attenuator rises
    g10 = gain_db(10e6)
    peak = SWEEP[np.argmax(gain_db(SWEEP))]
    assert 10e6 < peak < 100e6
    assert np.argmax(attenuator_db(BAND)) == len(BAND) - 1

    # ngspice takes the largest gain at the points of the sweep, and f3 where the gain falls past g10 - 3 dB
    expected = {
        "vcm_in": 0.2,  # 0.1 V + vcm_in/2
        "idd_ma": 1.2 / params["rsupply"] * 1000,
        "gain_error_db": g10 - (-12 + 6 * code),
        "bw_mhz": brentq(lambda frequency: gain_db(frequency) - g10 + 3, peak, 1e10) / 1e6,
        "peaking_db": gain_db(SWEEP).max() - g10,
        "att_flat_db": np.ptp(attenuator_db(BAND)),
    }
    assert_figures(peak_points[cload, code], expected)


# A stand-in without the attenuator's nodes

def test_missing_attenuator_nodes_leave_every_row_unmeasured(tmp_path):
    text = (CASES / "pole.spice").read_text()
    text = re.sub(r"(?m)^\w+ (IN[PN] G[PN]|G[PN] VSS) .*\n", "", text)
    assert not [line for line in logical_lines(text) if {"GP", "GN"} & set(line)]
    project = with_standin(tmp_path, text)
    print("running the ac bench without GP and GN", flush=True)
    run, logs = signoff_sim(project, "ac")
    print(run.stdout[-1500:], flush=True)

    assert run.returncode == 1
    assert len(logs) == len(POINTS)
    for row in ("gain_error", "bandwidth", "peaking", "supply_current", "peaking_light_load"):
        assert f"row {row}, not measured" in run.stdout, row
