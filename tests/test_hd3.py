"""Tests of the hd3 bench."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "hd3.sp"
CASES = ROOT / "tests" / "cases" / "hd3"
RECORD_MARK = "* <record of benches/hd3.sp>"
SPECTRUM_MARK = "* <spectrum of benches/hd3.sp>"
FIGURES = ("fund_mvpp", "hd2_dbc", "hd3_dbc")
TROUBLE = re.compile(r"(?m)^\s*(Error\b.*|Warning from checkvalid.*)$")


def bench_parts():
    """The record parameters and the control lines from tran on, as benches/hd3.sp holds them."""
    text = BENCH.read_text()
    record = [part for part in text.split("\n\n") if re.search(r"(?m)^\.param periods=", part)]
    assert len(record) == 1, f"benches/hd3.sp has {len(record)} paragraphs with .param periods="
    spectrum = re.findall(r"(?ms)^(tran .*?)^\.endc", text)
    assert len(spectrum) == 1, f"benches/hd3.sp has {len(spectrum)} tran lines before .endc"
    return record[0], spectrum[0]


def set_params(text, values):
    """Give each name of values its value on the .param line that defines it."""
    for name, value in values.items():
        pattern = rf"(?m)^(\.param\b.*?\s){name}=\S+"
        assert len(re.findall(pattern, text)) == 1, f"{name} is not on exactly one .param line"
        text = re.sub(pattern, rf"\g<1>{name}={value}", text)
    return text


def ngspice(deck, folder, env=None, timeout=120):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                         timeout=timeout, env=dict(env or os.environ, OMP_NUM_THREADS="1"))
    return run.stdout + run.stderr


def figures_of(output):
    found = {}
    for name, text in re.findall(rf"(?m)^({'|'.join(FIGURES)}) = (\S+)\s*$", output):
        assert name not in found, f"{name} is printed twice"
        value = float(text)
        assert math.isfinite(value), f"{name} = {text}"
        found[name] = value
    return found


def run_case(folder, case="harmonics.sp", **values):
    """Run a case deck with the bench's own record and spectrum lines, at the values given."""
    record, spectrum = bench_parts()
    text = (CASES / case).read_text()
    assert text.count(RECORD_MARK) == 1 and text.count(SPECTRUM_MARK) == 1, case
    text = text.replace(RECORD_MARK, record).replace(SPECTRUM_MARK, spectrum)
    deck = folder / "case.sp"
    deck.write_text(set_params(text, values))
    print(f"running {case} with {values or 'its defaults'}", flush=True)
    output = ngspice(deck, folder)
    figures = figures_of(output)
    print(f"  {figures or 'no figure'}; {TROUBLE.findall(output) or 'no error'}")
    return figures, output


# Reading known harmonics back

def test_third_harmonic_at_minus_45_dbc_reads_back(tmp_path):
    figures, output = run_case(tmp_path, hd3_set=-45)
    assert not TROUBLE.findall(output)
    assert figures["hd3_dbc"] == pytest.approx(-45, abs=0.1)
    assert figures["fund_mvpp"] == pytest.approx(200, rel=1e-3)
    assert figures["hd2_dbc"] < -100


@pytest.mark.parametrize("hd2_set, hd3_set", [(-50, -62), (-62, -50)])
def test_second_and_third_harmonics_are_not_confused(tmp_path, hd2_set, hd3_set):
    figures, output = run_case(tmp_path, hd2_set=hd2_set, hd3_set=hd3_set)
    assert not TROUBLE.findall(output)
    assert figures["hd2_dbc"] == pytest.approx(hd2_set, abs=0.1)
    assert figures["hd3_dbc"] == pytest.approx(hd3_set, abs=0.1)


def test_fundamental_follows_its_amplitude(tmp_path):
    figures, _ = run_case(tmp_path, fund_vpp=0.1, hd3_set=-45)
    assert figures["fund_mvpp"] == pytest.approx(100, rel=1e-3)
    assert figures["hd3_dbc"] == pytest.approx(-45, abs=0.1)


# Records that the spectrum must refuse, beside the last ones that it takes

@pytest.mark.parametrize("values, message", [
    ({"periods": 4.5}, "the record is not whole periods of fin"),
    ({"periods": 4.00006}, "the record is not whole periods of fin"),
    ({"periods": 0.4, "points": 256}, "the record is not whole periods of fin"),
    ({"points": 2000}, "the fft padded the record to a power of two points"),
    ({"periods": 5, "points": 512}, "the record has fewer than 128 points a period of fin"),
])
def test_bad_record_prints_no_figure(tmp_path, values, message):
    figures, output = run_case(tmp_path, **values)
    assert figures == {}
    assert f"Error: {message}" in TROUBLE.findall(output)


@pytest.mark.parametrize("values", [{"periods": 4.00002}, {"periods": 4, "points": 512}])
def test_record_just_inside_the_checks_reads_back(tmp_path, values):
    figures, output = run_case(tmp_path, hd3_set=-45, **values)
    assert not TROUBLE.findall(output)
    assert figures["hd3_dbc"] == pytest.approx(-45, abs=0.1)


def test_missing_output_prints_no_figure(tmp_path):
    figures, output = run_case(tmp_path, case="no_outn.sp")
    assert figures == {}
    assert TROUBLE.findall(output)


# The bench against ngspice's fourier on the same run

FOURIER_ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def fourier_table(output, vector):
    """{harmonic: (frequency, magnitude, normalised magnitude)} of the fourier table of a vector."""
    found = output.split(f"Fourier analysis for {vector}:")
    assert len(found) == 2, f"ngspice printed {len(found) - 1} fourier tables of {vector}"
    lines = found[1].splitlines()
    rule = [number for number, line in enumerate(lines) if line.startswith("--------")]
    assert rule, f"the fourier table of {vector} has no header"
    table = {}
    for line in lines[rule[0] + 1:]:
        match = FOURIER_ROW.match(line)
        if not match:
            break
        table[int(match[1])] = tuple(float(value) for value in (match[2], match[3], match[5]))
    assert {1, 2, 3} <= set(table), f"the fourier table of {vector} lacks a harmonic: {sorted(table)}"
    return table


def signoff_hd3(out, corner, code):
    """Run the hd3 bench of the schematic through signoff sim at one corner and code; its deck and figures."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    print(f"running the hd3 bench at {corner} and code {code}", flush=True)
    sim = subprocess.run(["signoff", "sim", "-j", "1", "--out", str(out), "signoff/gaincell6.toml", "hd3",
                          "--schematic", "--corner", corner, "--at", f"code={code}"],
                         cwd=ROOT, capture_output=True, text=True, timeout=900)
    runs = sorted(out.glob(f"spec/hd3/{corner}_*code_{code}*/run.sp"))
    if sim.returncode not in (0, 1) or len(runs) != 1:
        pytest.fail(f"the hd3 bench did not run:\n{sim.stdout[-2000:]}\n{sim.stderr[-2000:]}")
    log = (runs[0].parent / "run.log").read_text()
    assert not TROUBLE.findall(log), TROUBLE.findall(log)
    figures = figures_of(log)
    print(f"  {figures}", flush=True)
    assert set(figures) == set(FIGURES), figures
    return runs[0], figures


def test_bench_agrees_with_fourier_at_fast_hot_code_0(tmp_path):
    # fast_hot code 0 reads the highest hd3 of the row
    deck_path, signed = signoff_hd3(tmp_path / "sim", "fast_hot", 0)
    folder = deck_path.parent

    # Rerun signoff's deck with fourier on the raw transient, after the bench's own figures
    text = deck_path.read_text()
    tran = re.findall(r"(?m)^tran .*$", text)
    assert len(tran) == 1 and text.count(".endc") == 1
    text = text.replace(tran[0], f"{tran[0]}\nset raw_plot = $curplot")
    text = text.replace(".endc", "setplot $raw_plot\nlet fourier_dm = v(outp) - v(outn)\n"
                                 "fourier $&fin fourier_dm\n.endc")
    deck = folder / "fourier.sp"
    deck.write_text(text)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    print("running the same deck with fourier", flush=True)
    output = ngspice(deck, folder, env=dict(os.environ, PDK="ihp-sg13g2"), timeout=900)
    assert not TROUBLE.findall(output), TROUBLE.findall(output)
    bench = figures_of(output)
    table = fourier_table(output, "fourier_dm")
    fourier_hd3 = 20 * math.log10(table[3][2])
    fourier_mvpp = 2000 * table[1][1]
    print(f"bench: {bench['fund_mvpp']:.3f} mVpp, hd3 {bench['hd3_dbc']:.3f} dBc; "
          f"fourier: {fourier_mvpp:.3f} mVpp, hd3 {fourier_hd3:.3f} dBc")

    # the rerun repeats signoff's run, and fourier puts the third harmonic at 3 fin
    assert bench["hd3_dbc"] == pytest.approx(signed["hd3_dbc"], abs=0.01)
    assert table[3][0] == pytest.approx(3 * table[1][0], rel=1e-6)
    assert bench["hd3_dbc"] == pytest.approx(fourier_hd3, abs=0.2)
    assert bench["fund_mvpp"] == pytest.approx(fourier_mvpp, rel=5e-3)
    assert bench["hd3_dbc"] > -60


# The drive of the bench

def test_fundamental_is_200_mvpp_at_tt_code_3(tmp_path):
    # The bench sets its input from the nominal gain of the code. At code 2 that gain is 0 dB, so
    # a gain table in the wrong order would pass there; code 3 (+6 dB) reads 203.2 mVpp at tt.
    _, figures = signoff_hd3(tmp_path / "sim", "tt", 3)
    assert figures["fund_mvpp"] == pytest.approx(200, rel=0.075)
