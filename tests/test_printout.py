"""Printout of the run folders of a bench."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from wangaincell import design, printout

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "tests" / "cases" / "printout" / "runs"
CORNERS = design.load_corners()


def run_printout(*arguments):
    result = subprocess.run([sys.executable, "-m", "wangaincell.printout", *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


# Good run folders

def test_every_figure_in_corner_and_parameter_order():
    # The locked order puts slow_hot before slow_cold, and code 2 comes before code 10 by value.
    # tt code 2 prints 35 figures, which signoff sim would cut after about 25, v_s twice with one
    # value, and gmax with the "at=" that a max measure adds.
    lines = printout.collect("op", RUNS / "good", CORNERS)
    assert [line.split(":")[0] for line in lines] == [
        "op tt code=2.0", "op tt code=10.0", "op slow_hot code=1.0", "op slow_cold code=1.0",
        "op fast_hot code=1.0"]
    first = lines[0].split(": ", 1)[1].split(", ")
    assert len(first) == 35
    assert first[:3] == ["v_s=0.68979", "g_m1=0.0014936", "sat_m0=0.1"]
    assert first[-3:] == ["g10=-11.798", "gmax=-11.778", "gain_error_db=0.20248"]
    assert "sat_m29=0.129" in first
    assert lines[2] == "op slow_hot code=1.0: v_s=0.69788, g_m1=-0.0012328"


def test_command_bench_without_parameters():
    # loop_run.log beside command.log is searched for errors, but the figures come from command.log
    assert printout.collect("loop", RUNS / "loop", CORNERS) == [
        "loop tt: a_follower=34.894, a_dm=18.138",
        "loop slow_cold: a_follower=33.614, a_dm=18.138"]


def test_two_parameters_sort_by_value():
    # cload 2e-13 sorts before 1e-12, although its name sorts after it
    assert printout.collect("ac", RUNS / "ac", CORNERS) == [
        "ac tt cload=2e-13 code=0: g10=-11.798, bw_mhz=338.85",
        "ac tt cload=2e-13 code=1: g10=-5.8586, bw_mhz=338.85",
        "ac tt cload=1e-12 code=0: g10=-12, bw_mhz=338.85"]


def test_only_keeps_the_runs_of_one_value():
    result = run_printout("ac", str(RUNS / "ac"), "--only", "cload=2e-13")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "ac tt cload=2e-13 code=0: g10=-11.798, bw_mhz=338.85",
        "ac tt cload=2e-13 code=1: g10=-5.8586, bw_mhz=338.85"]
    assert "printout: 2 runs of ac" in result.stderr


@pytest.mark.parametrize("only, message", [
    ("cload=3e-13", "no run folders with cload=3e-13"),
    ("vdd=1.2", "run tt_cload_1e-12_code_0 has no parameter vdd"),
    ("cload=abc", "'cload=abc' is not NAME=NUMBER"),
])
def test_only_that_keeps_nothing_fails(only, message):
    result = run_printout("ac", str(RUNS / "ac"), "--only", only)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_run_name_with_an_underscored_parameter():
    assert printout.split_run_name("slow_cold_vout_pp_0.2_code_1.0", CORNERS) == \
        ("slow_cold", [("vout_pp", "0.2"), ("code", "1.0")])
    assert printout.split_run_name("fast_hot", CORNERS) == ("fast_hot", [])


# Failures

@pytest.mark.parametrize("case, message", [
    ("no_figures", "run tt_code_1.0: run.log holds no figures"),
    ("error_line", "run.log, line 17 holds an error: 'Error: no such vector xdut.xhp.xm9'"),
    ("measure_failed", "holds an error: 'meas ac f3 when gain_db=g3 fall=1 failed!'"),
    ("aborted", "holds an error: 'doAnalyses: iteration limit reached'"),
    ("error_in_other_log", "run tt: loop_run.log, line 1 holds an error: 'Error on line 12"),
    ("unknown_corner", "run folder typical_code_1.0 does not start with a locked corner"),
    ("corner_prefix", "run folder ttx_code_1.0 does not start with a locked corner"),
    ("twice", "run tt_code_1.0: v_s is printed twice with different values, 0.69 and 0.71"),
    ("no_log", "run tt_code_1.0 has neither of run.log and command.log"),
    ("both_logs", "run tt has both of run.log and command.log"),
    ("bad_parameters", "run folder tt_code: cannot read the parameters 'code'"),
    ("stray_file", "values.csv is not a run folder"),
    ("infinite", "v_s is not finite"),
])
def test_bad_run_folder_fails(case, message):
    with pytest.raises(printout.PrintoutError, match=re.escape(message)):
        printout.collect("op", RUNS / case, CORNERS)

    # The command fails as well, and prints no line of the good runs beside the bad one
    result = run_printout("op", str(RUNS / case))
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_no_run_folders_fails(tmp_path):
    empty = tmp_path / "op"
    empty.mkdir()
    with pytest.raises(printout.PrintoutError, match="no run folders in"):
        printout.collect("op", empty, CORNERS)
    result = run_printout("op", str(empty))
    assert result.returncode == 1 and "no run folders" in result.stderr


def test_missing_folder_and_limits_fail(tmp_path):
    result = run_printout("op", str(tmp_path / "absent"))
    assert result.returncode == 1 and "is not a folder" in result.stderr
    result = run_printout("op", str(RUNS / "good"), "--limits", str(tmp_path / "absent.limits.toml"))
    assert result.returncode == 1 and "not found" in result.stderr
