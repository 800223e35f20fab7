"""Tests of the loop bench."""

import cmath
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from spicetext import spice_number

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loop"
LINEAR = CASES / "linear.spice"
LOOP = ROOT / "benches" / "loop.py"
FIGURES = ("a_follower", "a_dm", "a_cm", "fc_dm_mhz", "fc_cm_mhz", "pm_dm_deg", "pm_cm_deg",
           "a_bias", "fc_bias_mhz", "pm_bias_deg")

GOOD_VALUES = {"a_follower": 34.89419, "a_dm": 18.05730, "a_cm": 211.0677, "fc_dm_mhz": 195.1299,
               "fc_cm_mhz": 149.1777, "pm_dm_deg": 68.84720, "pm_cm_deg": 53.61720,
               "a_bias": 11.79812, "fc_bias_mhz": 3.833904, "pm_bias_deg": 65.66371}


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


open_loop = load("open_loop")


def test_figures_are_those_that_design_reads():
    # loop.py runs under any python3, so it keeps its own list beside design.LOOP_KEYS
    from wangaincell import design
    assert tuple(load("loop").FIGURES) == FIGURES
    assert tuple(design.LOOP_KEYS) == FIGURES


# Reading netlists back

def subcircuits(text):
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S):
        lines = [line.split() for line in match.group(3).splitlines() if line.strip() and not line.startswith("*")]
        cells[match.group(1)] = {"ports": match.group(2).split(), "lines": lines}
    return cells


def element(cell, name):
    found = [line for line in cell["lines"] if line[0] == name]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return found[0]


def parameter(line, name):
    return spice_number(next(token.split("=")[1] for token in line if token.startswith(f"{name}=")))


# Opening the loop

def test_open_copy_moves_the_gates_and_nothing_else():
    source = LINEAR.read_text()
    opened = open_loop.open_copy(source)
    before, after = subcircuits(source), subcircuits(opened)
    print(f"subcircuits: {', '.join(after)}")

    # rename every subcircuit, definitions and instances alike
    assert list(after) == [f"{name}_open" for name in before]
    renamed = {name: f"{name}_open" for name in before}

    # check the new ports and instance nodes
    half, bias, top = after["gc6_half_open"], after["gc6_bias_open"], after["gaincell6_open"]
    assert half["ports"] == ["G", "GL", "D3"] + before["gc6_half"]["ports"][1:]
    assert bias["ports"] == ["NF", "NX"] + before["gc6_bias"]["ports"]
    assert top["ports"] == ["INP", "INN", "GLP", "GLN", "D3P", "D3N", "NF", "NX"] + before["gaincell6"]["ports"][2:]
    expected = {("gc6_half", "XM1"): lambda line: line[:2] + ["GL"] + line[3:],
                ("gc6_half", "XM1A"): lambda line: line[:2] + ["GL"] + line[3:],
                ("gc6_bias", "XMF"): lambda line: line[:2] + ["NF"] + line[3:],
                ("gaincell6", "XHP"): lambda line: line[:2] + ["GLP", "D3P"] + line[2:],
                ("gaincell6", "XHN"): lambda line: line[:2] + ["GLN", "D3N"] + line[2:],
                ("gaincell6", "XBIAS"): lambda line: line[:1] + ["NF", "NX"] + line[1:]}

    # compare every line, token by token, with N1 of the bias renamed NX
    changed = 0
    for name, cell in before.items():
        assert len(after[renamed[name]]["lines"]) == len(cell["lines"]), name
        for old, new in zip(cell["lines"], after[renamed[name]]["lines"]):
            plain = [renamed.get(token, token) for token in old]
            want = expected[name, old[0]](plain) if (name, old[0]) in expected else plain
            if name == "gc6_bias":
                want = ["NX" if token == "N1" else token for token in want]
            changed += want != plain
            assert new == want, f"{name}: {' '.join(old)} became {' '.join(new)}"
    assert changed == 9

    # keep D3 on M3, the sink and CD3, and N1 on everything but MF's gate
    assert [line[0] for line in half["lines"] if "D3" in line[1:]] == ["XM3", "RSINK", "CD3"]
    assert [line[0] for line in bias["lines"] if "NX" in line[1:]] == ["XMNRC", "RN1", "CN1"]
    assert [line[0] for line in bias["lines"] if "NF" in line[1:]] == ["XMF"]

    # leave the comments alone apart from the subcircuit names
    comments = [line for line in source.splitlines() if line.startswith("*")]
    for name in before:
        comments = [re.sub(rf"\b{name}\b", f"{name}_open", line) for line in comments]
    assert [line for line in opened.splitlines() if line.startswith("*")] == comments


def test_open_copy_of_the_schematic():
    opened = subcircuits(open_loop.open_copy((ROOT / "cells" / "gaincell6.spice").read_text()))
    half, top = opened["gc6_half_open"], opened["gaincell6_open"]
    for name in ("XM1", "XM1A"):
        line = element(half, name)
        print(" ".join(line))
        assert line[2] == "GL"
    assert element(top, "XHP")[1:4] == ["GP", "GLP", "D3P"]
    assert element(top, "XHN")[1:4] == ["GN", "GLN", "D3N"]
    assert all(line[-1] != "gc6_half" for line in top["lines"])

    # check the bias follower's break
    bias = opened["gc6_bias_open"]
    print(" ".join(element(bias, "XMF")))
    assert bias["ports"][:3] == ["NF", "NX", "IBIAS"]
    assert element(bias, "XMF")[1:4] == ["VDD", "NF", "VBN"]
    assert [line[0] for line in bias["lines"] if "NX" in line[1:]] == ["XMPB1", "XMNRC", "XCN1"]
    assert not any(token.upper() == "N1" for line in bias["lines"] for token in line)
    assert top["ports"][:8] == ["INP", "INN", "GLP", "GLN", "D3P", "D3N", "NF", "NX"]
    assert element(top, "XBIAS")[:4] == ["XBIAS", "NF", "NX", "IBIAS"]
    assert element(top, "XBIAS")[-1] == "gc6_bias_open"


@pytest.mark.parametrize("case, message", [
    ("no_xm1", "expected one XM1 in gc6_half, found 0"),
    ("no_xm1a", "expected one XM1A in gc6_half, found 0"),
    ("two_xm1", "expected one XM1 in gc6_half, found 2"),
    ("xm1_gate_s", "the gate of XM1 is not D3"),
    ("xm1a_gate_out", "the gate of XM1A is not D3"),
    ("no_half", "expected one subcircuit gc6_half, found 0"),
    ("no_top", "expected one subcircuit gaincell6, found 0"),
    ("no_xhp", "expected one XHP in gaincell6, found 0"),
    ("no_xhn", "expected one XHN in gaincell6, found 0"),
    ("two_xhn", "expected one XHP in gaincell6, found 0"),
    ("gl_taken", "gc6_half already has a net GL"),
    ("no_bias", "expected one subcircuit gc6_bias, found 0"),
    ("no_xmf", "expected one XMF in gc6_bias, found 0"),
    ("two_xmf", "expected one XMF in gc6_bias, found 2"),
    ("xmf_gate_vbn", "the gate of XMF is not N1"),
    ("no_xbias", "expected one XBIAS in gaincell6, found 0"),
    ("xbias_half", "XBIAS is not an instance of gc6_bias"),
    ("nf_taken", "gc6_bias already has a net NF"),
    ("nx_taken", "gc6_bias already has a net NX"),
    ("top_nx_taken", "gaincell6 already has a net NX"),
    ("n1_port", "N1 is a port of gc6_bias"),
    ("n1_expression", "N1 of gc6_bias is used other than as a node: BMON MON VSS V=v(N1)"),
    ("bias_header_split", "cannot read the ports of gc6_bias"),
])
def test_open_copy_refuses(case, message):
    print(f"{case}: expecting '{message}'")
    with pytest.raises(open_loop.OpenLoopError, match=re.escape(message)):
        open_loop.open_copy((CASES / f"{case}.spice").read_text())


@pytest.mark.parametrize("ports, message", [
    ("IBIAS VBP VBN VBNC VBC\n+ VDD VSS", None),
    ("IBIAS VBP VBN VBNC VBC\n+ N1 VDD VSS", "N1 is a port of gc6_bias"),
])
def test_open_copy_reads_a_continued_bias_header(ports, message):
    source = LINEAR.read_text().replace(".subckt gc6_bias IBIAS VBP VBN VBNC VBC VDD VSS", f".subckt gc6_bias {ports}")
    assert ports in source
    print(f"bias header: {ports!r}, expecting {message or 'NF NX in front'}")
    if message is None:
        opened = open_loop.open_copy(source)
        assert f".subckt gc6_bias_open NF NX {ports}\n" in opened
    else:
        with pytest.raises(open_loop.OpenLoopError, match=re.escape(message)):
            open_loop.open_copy(source)


def test_open_loop_script(tmp_path):
    # write the opened copy and read it back
    target = tmp_path / "out" / "open.spice"
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "open_loop.py"), str(LINEAR), str(target)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    written = subcircuits(target.read_text())
    assert element(written["gc6_half_open"], "XM1")[2] == "GL"
    assert element(written["gc6_bias_open"], "XMF")[2] == "NF"

    # fail with a message and write nothing
    bad = tmp_path / "bad.spice"
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "open_loop.py"), str(CASES / "no_xm1.spice"),
                          str(bad)], capture_output=True, text=True, timeout=60)
    print(run.stderr.strip())
    assert run.returncode != 0
    assert "expected one XM1 in gc6_half" in run.stderr
    assert not bad.exists()


# loop.py against a stand-in ngspice

def ngspice_output(values=GOOD_VALUES):
    measured = "".join(f"{name:<20}=  {value:.6e}\n" for name, value in values.items()
                       if name in ("a_follower", "a_dm", "a_cm", "a_bias"))
    printed = "".join(f"{name} = {value:.10e}\n" for name, value in values.items())
    return "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + measured + printed


def fake_ngspice(folder, stdout="", stderr="", code=0, sleep=0.0):
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text(f"""#!{sys.executable}
import os, pathlib, sys, time
pathlib.Path("ngspice_called").write_text(" ".join(sys.argv[1:]))
deck = pathlib.Path(sys.argv[2]).read_text()
assert sys.argv[1] == "-b" and "open.spice" in deck and "header.spice" in deck
time.sleep({sleep!r})
sys.stdout.write({stdout!r})
sys.stderr.write({stderr!r})
sys.stdout.flush()
if {code!r} < 0:
    os.kill(os.getpid(), -{code!r})
sys.exit({code!r})
""")
    script.chmod(0o755)
    return folder


@pytest.fixture
def bench(tmp_path):
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(run_folder), SIGNOFF_NETLIST=str(LINEAR), SIGNOFF_HEADER=str(header),
               PATH=str(tmp_path / "bin"))
    return {"tmp": tmp_path, "run": run_folder, "env": env}


def run_loop(bench, **changes):
    env = dict(bench["env"])
    for key, value in changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = str(value)
    run = subprocess.run([sys.executable, str(LOOP)], cwd=ROOT, env=env, capture_output=True, text=True,
                         timeout=120)
    print(f"exit {run.returncode}: {run.stderr.strip()}")
    return run


def test_loop_passes_the_figures_on(bench):
    fake_ngspice(bench["tmp"] / "bin", stdout=ngspice_output())
    run = run_loop(bench)
    assert run.returncode == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    assert list(printed) == list(FIGURES)
    for name in FIGURES:
        assert float(printed[name]) == pytest.approx(GOOD_VALUES[name], rel=1e-6)
    assert (bench["run"] / "ngspice_called").read_text() == "-b loop_run.sp"
    assert (bench["run"] / "loop_run.log").exists()


@pytest.mark.parametrize("stdout, stderr, code, message", [
    (ngspice_output(), "", 1, "ngspice exited with 1"),
    (ngspice_output(), "", -9, "ngspice was killed by signal 9"),
    (ngspice_output(), "Error: measure  fc_dm  when(WHEN) : out of interval\n", 0, "out of interval"),
    (ngspice_output() + " meas ac fc_dm when t_dm_db=0 fall=1 failed!\n", "", 0, "failed!"),
    (ngspice_output(), "run simulation(s) aborted\n", 0, "aborted"),
    ("", "", 0, "ngspice printed no a_follower, a_dm"),
])
def test_loop_fails_when_ngspice_fails(bench, stdout, stderr, code, message):
    fake_ngspice(bench["tmp"] / "bin", stdout=stdout, stderr=stderr, code=code)
    run = run_loop(bench)
    assert run.returncode != 0
    assert message in run.stderr
    assert "a_dm =" not in run.stdout


@pytest.mark.parametrize("missing", FIGURES)
def test_loop_fails_on_a_missing_figure(bench, missing):
    values = {name: value for name, value in GOOD_VALUES.items() if name != missing}
    fake_ngspice(bench["tmp"] / "bin", stdout=ngspice_output(values))
    run = run_loop(bench)
    assert run.returncode != 0
    assert f"ngspice printed no {missing}" in run.stderr
    assert run.stdout == ""


@pytest.mark.parametrize("value, message", [
    ("1.2.3", "is not a number"),
    ("-", "is not a number"),
    ("18V", "is not a number"),
    ("nan", "is not finite"),
    ("inf", "is not finite"),
])
def test_loop_fails_on_a_garbled_figure(bench, value, message):
    fake_ngspice(bench["tmp"] / "bin", stdout=ngspice_output() + f"a_dm = {value}\n")
    run = run_loop(bench)
    assert run.returncode != 0
    assert f"a_dm = {value} {message}" in run.stderr


@pytest.mark.parametrize("first, second, accepted", [
    (18.0, 18.1, False), (18.1, 18.0, False),
    (18.0, 18.0 * (1 + 2e-5), False), (18.0 * (1 + 2e-5), 18.0, False),
    (18.0, 18.0 * (1 + 5e-6), True), (18.0 * (1 + 5e-6), 18.0, True),
])
def test_loop_compares_two_values_of_a_figure(bench, first, second, accepted):
    others = {name: value for name, value in GOOD_VALUES.items() if name != "a_dm"}
    fake_ngspice(bench["tmp"] / "bin", stdout=ngspice_output(others) + f"a_dm = {first!r}\na_dm = {second!r}\n")
    run = run_loop(bench)
    assert (run.returncode == 0) == accepted
    assert ("a_dm is printed as" in run.stderr) != accepted


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_HEADER"])
@pytest.mark.parametrize("value", [None, ""])
def test_loop_fails_without_its_environment(bench, name, value):
    fake_ngspice(bench["tmp"] / "bin", stdout=ngspice_output())
    run = run_loop(bench, **{name: value})
    assert run.returncode != 0
    assert f"{name} is not set" in run.stderr
    assert not (bench["run"] / "ngspice_called").exists()


def test_loop_fails_on_a_missing_netlist(bench):
    fake_ngspice(bench["tmp"] / "bin", stdout=ngspice_output())
    run = run_loop(bench, SIGNOFF_NETLIST=bench["tmp"] / "none.spice")
    assert run.returncode != 0
    assert "SIGNOFF_NETLIST is not a file" in run.stderr
    assert not (bench["run"] / "ngspice_called").exists()


@pytest.mark.parametrize("content, message", [
    (b"", "expected one subcircuit gc6_half, found 0"),
    (b"\xff\xfe\x00garbage\x80\n", "cannot read the netlist"),
    ((CASES / "no_half.spice").read_bytes(), "expected one subcircuit gc6_half, found 0"),
    (LINEAR.read_bytes()[:LINEAR.read_bytes().index(b".subckt gaincell6")], "subcircuit gaincell6, found 0"),
    (LINEAR.read_bytes().replace(b"XM1 S D3", b"XM1 S G"), "the gate of XM1 is not D3"),
    (LINEAR.read_bytes()[:LINEAR.read_bytes().index(b".subckt gc6_bias")], "subcircuit gc6_bias, found 0"),
    (LINEAR.read_bytes().replace(b"XMF VDD N1", b"XMF VDD VBN"), "the gate of XMF is not N1"),
])
def test_loop_fails_on_a_garbled_netlist(bench, content, message):
    netlist = bench["tmp"] / "garbled.spice"
    netlist.write_bytes(content)
    fake_ngspice(bench["tmp"] / "bin", stdout=ngspice_output())
    run = run_loop(bench, SIGNOFF_NETLIST=netlist)
    assert run.returncode != 0
    assert message in run.stderr
    assert not (bench["run"] / "ngspice_called").exists()


def test_loop_fails_without_ngspice(bench):
    (bench["tmp"] / "bin").mkdir()
    run = run_loop(bench)
    assert run.returncode != 0
    assert "ngspice is not on PATH" in run.stderr


@pytest.mark.parametrize("sleep, accepted", [(2.5, False), (0.5, True)])
def test_loop_fails_on_a_time_out(bench, monkeypatch, capsys, sleep, accepted):
    loop = load("loop")
    fake_ngspice(bench["tmp"] / "bin", stdout=ngspice_output(), sleep=sleep)
    for key, value in bench["env"].items():
        monkeypatch.setenv(key, value)
    monkeypatch.setattr(loop, "TIMEOUT", 2)

    # the stand-in prints every figure, but only after its sleep
    start = time.monotonic()
    status = loop.main()
    elapsed = time.monotonic() - start
    out, err = capsys.readouterr()
    print(f"exit {status} after {elapsed:.1f} s: {err.strip()}")
    assert (status == 0) == accepted
    assert ("ngspice took longer than 2 s" in err) != accepted
    assert ("a_dm = " in out) == accepted
    assert elapsed < 10


def test_loop_runs_ngspice_with_a_time_out():
    loop = load("loop")
    assert 0 < loop.TIMEOUT <= 1800
    assert re.search(r"subprocess\.run\([^)]*timeout=TIMEOUT", LOOP.read_text())


# The deck against a linear model of the cell

def linear_model():
    cells = subcircuits(LINEAR.read_text())
    half, top = cells["gc6_half"], cells["gaincell6"]
    m3, m1, m1a = element(half, "XM3"), element(half, "XM1"), element(half, "XM1A")
    return {"g_m3": parameter(m3, "gm"), "g_ds3": parameter(m3, "gds"),
            "g_m1": parameter(m1, "gm"), "c_gate": parameter(m1, "cg") + parameter(m1a, "cg"),
            "g_sink": 1 / spice_number(element(half, "RSINK")[3]), "c_d3": spice_number(element(half, "CD3")[3]),
            "g_src": 1 / spice_number(element(half, "RSRC")[3]), "c_s": spice_number(element(half, "CS")[3]),
            "r_string": spice_number(element(half, "RS")[3]), "c_centre": spice_number(element(top, "CCEN")[3])}


def half_circuit(model, frequency, mode, gate_on_d3):
    # build the nodal matrix of S and D3 of one half, with the centre capacitor shared by both halves in
    # common mode
    s = 2j * math.pi * frequency
    string = 1 / model["r_string"] if mode == "dm" else 1 / (model["r_string"] + 2 / (s * model["c_centre"]))
    c_d3 = model["c_d3"] + (model["c_gate"] if gate_on_d3 else 0.0)
    return np.array([[model["g_src"] + s * model["c_s"] + string + model["g_m3"] + model["g_ds3"], -model["g_ds3"]],
                     [-(model["g_m3"] + model["g_ds3"]), model["g_sink"] + model["g_ds3"] + s * c_d3]])


def return_ratio(model, frequency, mode):
    # drive M1's transconductance alone and leave its gate capacitance on D3
    v_s, v_d3 = np.linalg.solve(half_circuit(model, frequency, mode, True), np.array([-model["g_m1"], 0]))
    return -v_d3


def follower_gain(model, frequency):
    # drive M3's gate with 1 V and hold M1's gate
    g_m3 = model["g_m3"]
    v_s, v_d3 = np.linalg.solve(half_circuit(model, frequency, "dm", False), np.array([g_m3, -g_m3]))
    return abs(v_d3 / (1 - v_s))


def bias_model():
    bias = subcircuits(LINEAR.read_text())["gc6_bias"]
    follower, sink, cascode = element(bias, "XMF"), element(bias, "XMNR"), element(bias, "XMNRC")
    return {"g_mf": parameter(follower, "gm"), "c_mf": parameter(follower, "cg"),
            "g_mnr": parameter(sink, "gm"), "c_mnr": parameter(sink, "cg"),
            "g_mnrc": parameter(cascode, "gm"), "c_mnrc": parameter(cascode, "cg"),
            "g_f": 1 / spice_number(element(bias, "RF")[3]), "g_bnc": 1 / spice_number(element(bias, "RBNC")[3]),
            "g_n1": 1 / spice_number(element(bias, "RN1")[3]), "c_n1": spice_number(element(bias, "CN1")[3])}


def bias_return_ratio(bias, frequency, gate_load=True):
    # drive MF's gate with 1 V and solve VBN, XR and VBNC, with MNRC's gate held by RBNC
    s = 2j * math.pi * frequency
    g_mnrc = bias["g_mnrc"] + s * bias["c_mnrc"]
    matrix = np.array([[bias["g_mf"] + s * bias["c_mf"] + bias["g_f"] + s * bias["c_mnr"], 0, 0],
                       [bias["g_mnr"], g_mnrc, -g_mnrc],
                       [0, -s * bias["c_mnrc"], bias["g_bnc"] + s * bias["c_mnrc"]]])
    v_bn, v_xr, v_bnc = np.linalg.solve(matrix, np.array([bias["g_mf"] + s * bias["c_mf"], 0, 0]))

    # load N1 with the admittance of MF's gate, which VBN partly bootstraps
    y_gate = s * bias["c_mf"] * (1 - v_bn) if gate_load else 0.0
    v_n1 = -bias["g_mnrc"] * (v_bnc - v_xr) / (bias["g_n1"] + s * bias["c_n1"] + y_gate)
    return -v_n1


def crossover(ratio):
    low, high = math.log10(1e5), math.log10(1e10)
    assert abs(ratio(10**low)) > 1 > abs(ratio(10**high))
    for _ in range(60):
        middle = (low + high) / 2
        if abs(ratio(10**middle)) > 1:
            low = middle
        else:
            high = middle
    frequency = 10**low
    grid = np.append(np.logspace(5, low, 400), frequency)
    phase = np.unwrap([cmath.phase(ratio(f)) for f in grid])
    return frequency, 180 + math.degrees(phase[-1])


def test_loop_measures_the_return_ratio_of_a_linear_model(bench):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    run = run_loop(bench, PATH=os.environ["PATH"])
    assert run.returncode == 0
    measured = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}

    # compute the model's figures
    model, bias = linear_model(), bias_model()
    fc_dm, pm_dm = crossover(lambda frequency: return_ratio(model, frequency, "dm"))
    fc_cm, pm_cm = crossover(lambda frequency: return_ratio(model, frequency, "cm"))
    fc_bias, pm_bias = crossover(lambda frequency: bias_return_ratio(bias, frequency))
    expected = {"a_follower": follower_gain(model, 1e6), "a_dm": return_ratio(model, 1e6, "dm").real,
                "a_cm": return_ratio(model, 1e6, "cm").real, "fc_dm_mhz": fc_dm / 1e6, "fc_cm_mhz": fc_cm / 1e6,
                "pm_dm_deg": pm_dm, "pm_cm_deg": pm_cm, "a_bias": bias_return_ratio(bias, 1e5).real,
                "fc_bias_mhz": fc_bias / 1e6, "pm_bias_deg": pm_bias}
    for name in FIGURES:
        print(f"{name}: bench {measured[name]:.5g}, model {expected[name]:.5g}")
    for name in ("a_follower", "a_dm", "a_cm", "a_bias"):
        assert measured[name] == pytest.approx(expected[name], rel=1e-3), name
    for name in ("fc_dm_mhz", "fc_cm_mhz", "fc_bias_mhz"):
        assert measured[name] == pytest.approx(expected[name], rel=0.01), name
    for name in ("pm_dm_deg", "pm_cm_deg", "pm_bias_deg"):
        assert measured[name] == pytest.approx(expected[name], abs=1.0), name

    # MF's gate must load N1 enough that a bench which ignored it would miss the crossover
    unloaded, _ = crossover(lambda frequency: bias_return_ratio(bias, frequency, gate_load=False))
    print(f"fc_bias_mhz without the gate load: {unloaded / 1e6:.5g}")
    assert abs(unloaded / fc_bias - 1) > 0.05


# The bench on the schematic, against the op bench

def signoff(*arguments):
    print(f"running signoff sim {' '.join(arguments)}", flush=True)
    run = subprocess.run(["signoff", "sim", "signoff/gaincell6.toml", *arguments], cwd=ROOT,
                         capture_output=True, text=True, timeout=900)
    if run.returncode != 0:
        pytest.fail(f"signoff sim {' '.join(arguments)} failed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    return run.stdout


def test_loop_bench_against_the_op_bench_at_tt():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    start = time.time()

    # read the loop figures as signoff reports them
    lines = re.findall(r"^loop tt: (.*)$", signoff("loop", "--schematic", "--corner", "tt"), re.M)
    assert len(lines) == 1, "signoff printed no single loop line at tt"
    loop = {name: float(value) for name, value in re.findall(r"(\w+)=([^,\s]+)", lines[0])}
    assert sorted(loop) == sorted(FIGURES)

    # read the op figures from the run log, which holds all of them
    signoff("op", "--schematic", "--corner", "tt", "--at", "code=4")
    logs = [log for log in (ROOT / "build" / "signoff" / "gaincell6.sim.op" / "spec" / "op").glob("tt*4*/run.log")
            if log.stat().st_mtime >= start - 1]
    assert len(logs) == 1, f"expected one fresh op run log at tt and code 4, found {len(logs)}"
    op = {name: float(value) for name, value in
          re.findall(r"^(a_hand|g_m3|g_ds3) = (\S+)$", logs[0].read_text(), re.M)}
    assert sorted(op) == ["a_hand", "g_ds3", "g_m3"]
    for name, value in {**loop, **op}.items():
        print(f"{name} = {value:.5g}")

    # compare A from the ac run with g_m3/(g_ds3 + g_sink) at the operating point
    assert loop["a_follower"] == pytest.approx(op["a_hand"], rel=0.10)

    # A cannot exceed M3's intrinsic gain, because the sink only adds conductance at D3
    assert 0 < loop["a_follower"] < op["g_m3"] / op["g_ds3"]

    # the common-mode current of the string returns through the centre capacitor, so node S
    # has the higher impedance, and the larger return ratio, in common mode
    assert 0 < loop["a_dm"] < loop["a_cm"]

    # the bias follower's loop must be a negative feedback loop that settles
    assert math.isfinite(loop["a_bias"]) and loop["a_bias"] > 0
    assert loop["pm_bias_deg"] > 0
