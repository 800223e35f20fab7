"""Tests of the cascade and cascade_step benches."""

import math
import re

import numpy as np
import pytest

from spicetext import ROOT, TROUBLE, logical_lines, project_copy, replace_once, signoff_sim, spice_number

CASES = ROOT / "tests" / "cases" / "cascade"
CODES = (0, 1, 2, 3, 4)
CLOAD = 0.2e-12
POINT = re.compile(r"tt_cload_2e-13_code_(\d)(?:\.0)?")
# meas pads the name and may add the point it found, as in "driver_max_db   =  2.09e+00 at=  3.5e+08"
FIGURE = re.compile(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+|nan|inf)(?:\s+(?:at|from)=.*)?\s*$")
FIGURES = {
    "cascade": {"vcm_drv_in", "vcm_dut_in", "vcm_dut_out", "g10", "driver_gain_db", "gain_error_db",
                "driver_max_db", "driver_peaking_db"},
    "cascade_step": {"vcm_drv_in", "vcm_dut_in", "cm_before", "cm_peak", "cm_after", "cm_overshoot_pct"},
}
ROWS = {"cascade": ("cascade_gain_error", "cascade_peaking"), "cascade_step": ("cascade_cm_overshoot",)}

# The deck sweeps 40 points a decade from 100 kHz to 10 GHz, and 10 MHz is point 80
SWEEP = 1e5 * 10 ** (np.arange(201) / 40)
TEN_MHZ = 80

# A shunt of rshunt and cshunt on each input of the stand-in, and a larger rout, lower the gain
# above a few MHz by about 0.8 dB. The driver's largest gain then lies at 100 kHz into a cell at
# code 0 and in the peak above 900 MHz into a cell at codes 1 to 4.
SHELF = {"rout": 400, "rshunt": 4e3, "cshunt": 20e-12}


def read_figures(log):
    figures = {}
    for name, value in FIGURE.findall(log):
        assert name not in figures, f"{name} is printed twice"
        figures[name] = float(value)
    return figures


def standin_params(text):
    """The numbers of the stand-in's .param lines, leaving out expressions."""
    params = {}
    for line in logical_lines(text):
        if line[0] == ".param":
            for name, value in re.findall(r"(\w+)=([^\s{}]+)(?=\s|$)", " ".join(line[1:])):
                params[name] = spice_number(value)
    return params


def with_shelf(text):
    text = replace_once(text, " rout=300 ", f" rout={SHELF['rout']} ")
    shunt = (f"RSP INP SP {SHELF['rshunt']}\nCSP SP VSS {SHELF['cshunt']}\n"
             f"RSN INN SN {SHELF['rshunt']}\nCSN SN VSS {SHELF['cshunt']}\n")
    return replace_once(text, "CKN INN KN {cmax}\n", "CKN INN KN {cmax}\n" + shunt)


def run_standin(folder, bench, standin_text):
    """Run one bench at tt on a project copy whose gaincell6 is standin_text, and read each code's log."""
    project = project_copy(folder)
    (project / "cells" / "gaincell6.spice").write_text(standin_text)
    print(f"running {bench} on the stand-in in {folder.name}", flush=True)
    run, logs = signoff_sim(project, bench)
    assert run.returncode in (0, 1), f"{bench} did not run:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}"
    # A stand-in that signoff refuses leaves its run folders without a log
    results = {code: ("", {}) for code in CODES}
    for log in logs:
        point = POINT.fullmatch(log.parent.name)
        assert point, f"unknown run folder {log.parent.name}"
        text = log.read_text()
        results[int(point[1])] = (text, read_figures(text))
    for code, (text, figures) in results.items():
        print(f"  code {code}: {figures or 'no figure'}{'' if text else ', no run.log'}", flush=True)
    return run, results


def driver_response(frequency, params, cin, shelf=False):
    """Driver output over its input: rout and lout into the next cell's input, cin and the shunt."""
    s = 2j * np.pi * frequency
    admittance = s * cin
    if shelf:
        admittance = admittance + 1 / (SHELF["rshunt"] + 1 / (s * SHELF["cshunt"]))
    load = 1 / admittance
    rout = SHELF["rout"] if shelf else params["rout"]
    return params["gain_trim"] * load / (rout + s * params["lout"] + load)


def expected_cascade(params, code, shelf=False):
    cin = params[f"cin{code}"]
    rout = SHELF["rout"] if shelf else params["rout"]
    nominal = -12 + 6 * code

    # cell under test, rout and lout into the bench's load
    s = 2j * np.pi * 10e6
    cell = params["gain_trim"] * 10 ** (nominal / 20) / (1 + s * rout * CLOAD + s**2 * params["lout"] * CLOAD)
    g10 = 20 * math.log10(abs(cell))

    driver_db = 20 * np.log10(abs(driver_response(SWEEP, params, cin, shelf)))
    return {
        "vcm_drv_in": 0.2, "vcm_dut_in": 0.2, "vcm_dut_out": 0.2,
        "g10": g10,
        "gain_error_db": g10 - nominal,
        "driver_gain_db": driver_db[TEN_MHZ],
        "driver_max_db": driver_db.max(),
        "driver_peaking_db": driver_db.max() - driver_db[TEN_MHZ],
    }


def assert_figures(bench, log, figures, expected, tolerance):
    assert log, "no run.log"
    assert not TROUBLE.findall(log), TROUBLE.findall(log)
    assert set(figures) == FIGURES[bench], figures
    for name, value in expected.items():
        print(f"  {name}: {figures[name]:.6g} read, {value:.6g} by hand", flush=True)
    misses = [f"{name} = {figures[name]:.6g}, {value:.6g} by hand" for name, value in expected.items()
              if not abs(figures[name] - value) <= tolerance[name]]
    assert not misses, misses


CASCADE_TOLERANCE = {"vcm_drv_in": 1e-6, "vcm_dut_in": 1e-6, "vcm_dut_out": 1e-6, "g10": 0.002,
                     "gain_error_db": 0.002, "driver_gain_db": 0.002, "driver_max_db": 0.005,
                     "driver_peaking_db": 0.005}


@pytest.fixture(scope="module")
def peak_runs(tmp_path_factory):
    return run_standin(tmp_path_factory.mktemp("peak"), "cascade", (CASES / "peak.spice").read_text())


@pytest.fixture(scope="module")
def shelf_runs(tmp_path_factory):
    text = with_shelf((CASES / "peak.spice").read_text())
    return run_standin(tmp_path_factory.mktemp("shelf"), "cascade", text)


def second_order_overshoot_pct(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def with_damping(zeta):
    return replace_once((CASES / "second_order.spice").read_text(), "standin_zeta=0.5 ", f"standin_zeta={zeta} ")


@pytest.fixture(scope="module")
def half_damped(tmp_path_factory):
    return run_standin(tmp_path_factory.mktemp("half_damped"), "cascade_step", with_damping(0.5))


# Driver peaking of a known response

@pytest.mark.parametrize("code", CODES)
def test_driver_peak_reads_back(peak_runs, code):
    params = standin_params((CASES / "peak.spice").read_text())
    cin = params[f"cin{code}"]

    # closed form of the second-order peak, against the largest gain on the sweep's points
    zeta = params["rout"] / 2 * math.sqrt(cin / params["lout"])
    peak_db = -20 * math.log10(2 * zeta * math.sqrt(1 - zeta ** 2))
    peak_hz = math.sqrt(1 - 2 * zeta ** 2) / (2 * math.pi * math.sqrt(params["lout"] * cin))
    expected = expected_cascade(params, code)
    flat_db = 20 * math.log10(params["gain_trim"])
    print(f"  closed form: {peak_db:.4f} dB at {peak_hz / 1e9:.3f} GHz", flush=True)
    assert expected["driver_peaking_db"] + expected["driver_gain_db"] - flat_db == pytest.approx(peak_db, abs=0.03)

    # check that the peak lies above 900 MHz, and above the 1 GHz end of the old sweep past code 0
    assert 0.9e9 < peak_hz < 2.2e9
    if code > 0:
        assert peak_hz > 1.1e9

    _, results = peak_runs
    assert_figures("cascade", *results[code], expected, CASCADE_TOLERANCE)


@pytest.mark.parametrize("code", CODES)
def test_driver_peak_either_side_of_10_mhz(shelf_runs, code):
    params = standin_params((CASES / "peak.spice").read_text())
    expected = expected_cascade(params, code, shelf=True)

    # check that the largest gain lies at 100 kHz at code 0 and above 10 MHz past it, by 0.2 dB or more
    driver_db = 20 * np.log10(abs(driver_response(SWEEP, params, params[f"cin{code}"], shelf=True)))
    below, above = driver_db[:TEN_MHZ + 1].max(), driver_db[TEN_MHZ:].max()
    print(f"  largest gain below 10 MHz {below:.4f} dB, above {above:.4f} dB", flush=True)
    if code == 0:
        assert below > above + 0.2 and driver_db.argmax() == 0
    else:
        assert above > below + 0.2

    _, results = shelf_runs
    assert_figures("cascade", *results[code], expected, CASCADE_TOLERANCE)


def cut_short(text):
    return text[:text.index("ROP XP LP")]


def open_expression(text):
    return replace_once(text, "\n+ + V(SEL2, VSS) + V(SEL3, VSS)*1.995262", "\n* + V(SEL2, VSS) + V(SEL3, VSS)*1.995262")


@pytest.mark.parametrize("garble", [cut_short, open_expression])
def test_garbled_standin_gives_no_cascade_figure(tmp_path, garble):
    # a stand-in cut off before .ends, which signoff refuses, and one whose BDM expression
    # lacks its closing line, which ngspice refuses
    text = garble((CASES / "peak.spice").read_text())
    run, results = run_standin(tmp_path, "cascade", text)
    print(run.stdout[-1500:], flush=True)
    assert run.returncode == 1
    for code in CODES:
        _, figures = results[code]
        assert not {"gain_error_db", "driver_gain_db", "driver_peaking_db"} & set(figures), figures
    for row in ROWS["cascade"]:
        assert f"row {row}, not measured" in run.stdout, row


# Common-mode overshoot behind the driver

@pytest.mark.parametrize("code", CODES)
def test_second_order_overshoot_reads_back(half_damped, code):
    expected = second_order_overshoot_pct(0.5)
    assert expected == pytest.approx(16.30, abs=0.005)
    _, results = half_damped
    log, figures = results[code]
    assert log, "no run.log"
    assert not TROUBLE.findall(log), TROUBLE.findall(log)
    assert set(figures) == FIGURES["cascade_step"], figures

    assert figures["cm_overshoot_pct"] == pytest.approx(expected, abs=0.1)

    # the whole 10 mV step reaches S, 0.2 V of common mode plus standin_vs
    assert figures["vcm_drv_in"] == pytest.approx(0.2, abs=1e-6)
    assert figures["vcm_dut_in"] == pytest.approx(0.2, abs=1e-6)
    assert figures["cm_before"] == pytest.approx(0.7, abs=1e-6)
    assert figures["cm_after"] - figures["cm_before"] == pytest.approx(0.01, abs=1e-5)


def test_overshoot_follows_the_damping(tmp_path):
    # damping 0.7 gives 4.60 %, so the figure is no constant of the bench
    expected = second_order_overshoot_pct(0.7)
    assert expected == pytest.approx(4.60, abs=0.005)
    _, results = run_standin(tmp_path, "cascade_step", with_damping(0.7))
    for code in (0, 4):
        log, figures = results[code]
        assert log, "no run.log"
        assert not TROUBLE.findall(log), TROUBLE.findall(log)
        assert figures["cm_overshoot_pct"] == pytest.approx(expected, abs=0.1)


def test_critically_damped_response_has_no_overshoot(tmp_path):
    # S never passes its final value, so the bench prints zero
    _, results = run_standin(tmp_path, "cascade_step", with_damping(1.0))
    for code in (0, 4):
        log, figures = results[code]
        assert log, "no run.log"
        assert not TROUBLE.findall(log), TROUBLE.findall(log)
        assert figures["cm_peak"] <= figures["cm_after"] + 1e-9
        assert figures["cm_overshoot_pct"] == pytest.approx(0, abs=1e-6)


def test_standin_without_node_s_gives_no_overshoot(tmp_path):
    standin = replace_once(with_damping(0.5), "BS s 0 V", "BS s_moved 0 V")
    run, results = run_standin(tmp_path, "cascade_step", standin)
    print(run.stdout[-1500:], flush=True)
    assert run.returncode == 1
    for code in CODES:
        _, figures = results[code]
        assert "cm_overshoot_pct" not in figures, figures
    assert "row cascade_cm_overshoot, not measured" in run.stdout
