"""Tests of the gain cell design equations."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from wangaincell import design

ROOT = Path(__file__).resolve().parents[1]
IDEAL = {"g_m1": math.inf, "a": math.inf}

VOLTS = {"dv_ib1": 0.30, "dv_m3": 0.15, "dv_m1": 0.15, "v_gs1": 0.50, "v_sg3": 0.55}


# Table 1 of the VGA paper, 2 dB string

TABLE1_SEGMENTS_RL = [25 / 40, 7 / 40, 8 / 40, 10 / 40, 13 / 40]
TABLE1_NOMINAL_DB = [4.0, 2.0, 0.0, -2.0, -4.0]
TABLE1_ERROR_DB = [-0.08, 0.06, 0.0, -0.06, -0.05]


@pytest.mark.parametrize("g_m1, a", [(math.inf, math.inf), (10.0, 1e7)])
def test_table1_errors(g_m1, a):
    r_l = 2000.0
    segments = [fraction * r_l for fraction in TABLE1_SEGMENTS_RL]
    errors = design.string_gain_errors(segments, TABLE1_NOMINAL_DB, g_m1, a, r_l)

    # The paper's error is nominal less realised (R1 gives +4.08 dB and is listed as -0.08)
    for ours, paper in zip(errors, TABLE1_ERROR_DB):
        assert -ours == pytest.approx(paper, abs=0.01)


def test_table1_string_from_design():
    nominal = {code: gain for code, gain in enumerate(reversed(TABLE1_NOMINAL_DB))}
    taps = design.design_string(r_l=2000.0, r_unit=50.0, nominal_db=nominal, **IDEAL)
    assert [tap.units for tap in taps] == [25, 7, 8, 10, 13]
    assert [tap.drawn_r_c for tap in taps] == [1250, 1600, 2000, 2500, 3150]
    for tap, paper in zip(taps, TABLE1_ERROR_DB):
        assert -tap.error_db == pytest.approx(paper, abs=0.01)


# Full gain equation against a hand calculation

def test_full_equation_at_a_30():
    # Code 4, R_L = 2000 ohm, R_c = 500 ohm, A = 30, g_m1 = 1/375 S, k_copy = 1.
    # 1/(g_m1·A) = 12.5 ohm and R_c/A = 16.67 ohm.
    # Full, equation (7):   2000 / (12.5 + 500·31/30) = 3.77953 = 11.5488 dB
    # Without R_c/A:        2000 / (12.5 + 500)       = 3.90244 = 11.8267 dB
    # The difference is -0.2780 dB, close to 20·log10(30/31) = -0.285 dB.
    # Equation (3) written out is the same expression, so multiplying equation
    # (7) by A/(1 + A) once more would count the loss twice (11.2639 dB, -0.563 dB).
    g_m1 = 1 / 375
    full = design.gain_db(g_m1, 30.0, 2000.0, 500.0, 1.0)
    assert full == pytest.approx(11.5488, abs=0.001)

    simplified = 20 * math.log10(2000.0 / (1 / (g_m1 * 30.0) + 500.0))
    assert simplified == pytest.approx(11.8267, abs=0.001)
    assert full - simplified == pytest.approx(-0.2780, abs=0.001)

    paper_eq3 = 2000.0 / (500.0 + 1 / (g_m1 * 31.0)) * 30 / 31
    assert full == pytest.approx(20 * math.log10(paper_eq3), abs=1e-9)


def test_copy_ratio_scales_gain():
    base = design.gain(2e-3, 30.0, 2000.0, 500.0, 1.0)
    assert design.gain(2e-3, 30.0, 2000.0, 500.0, 0.9) == pytest.approx(0.9 * base)


def test_inverse_round_trip():
    for wanted in (-12.0, -6.0, 0.0, 6.0, 12.0):
        r_c = design.r_c_for_gain(wanted, 2e-3, 30.0, 2000.0, 0.98)
        assert design.gain_db(2e-3, 30.0, 2000.0, r_c, 0.98) == pytest.approx(wanted, abs=1e-9)


def test_unreachable_gain_raises():
    with pytest.raises(ValueError, match="cannot be reached"):
        design.r_c_for_gain(40.0, 1e-4, 2.0, 2000.0)


# Six-decibel string

def test_six_db_string_ideal():
    taps = design.design_string(r_l=2000.0, r_unit=500.0, **IDEAL)
    assert [tap.code for tap in taps] == [4, 3, 2, 1, 0]
    assert [tap.units for tap in taps] == [1, 1, 2, 4, 8]
    assert [tap.segment_rl for tap in taps] == pytest.approx([0.25, 0.25, 0.5, 1.0, 2.0], rel=0.01)

    # Check the drawn ratios of 2 against the integer nominal gains
    expected = [20 * math.log10(4.0 / 2 ** step) - gain
                for step, gain in enumerate([12.0, 6.0, 0.0, -6.0, -12.0])]
    assert [tap.error_db for tap in taps] == pytest.approx(expected, abs=1e-9)


def test_six_db_string_finite_a_shrinks_taps():
    ideal = design.design_string(r_l=2000.0, **IDEAL)
    real = design.design_string(2e-3, 30.0, 2000.0)
    for tap_real, tap_ideal in zip(real, ideal):
        assert tap_real.r_c < tap_ideal.r_c
        assert tap_real.error_db == pytest.approx(0.0, abs=1e-9)


def test_coarse_unit_raises():
    with pytest.raises(ValueError, match="too coarse"):
        design.design_string(r_l=2000.0, r_unit=2000.0, **IDEAL)


# Minimum supply and ICMR

def test_vdd_min_equations():
    assert design.vdd_min_string(7500, 250, 200e-6, 100e-6, 0.3, 0.15) == pytest.approx(1.225)
    bypassed = design.vdd_min_bypassed(7500, 250, 200e-6, 100e-6, 0.3, 0.15)
    assert bypassed == pytest.approx(0.49919, abs=1e-5)
    assert design.vdd_min_follower(0.3, 0.15, 0.5) == pytest.approx(0.95)


def test_icmr():
    low, high = design.icmr(1.2, 0.3, 0.15, 0.5, 0.55, -0.4, 7500, 250, 200e-6, 100e-6)
    assert high == pytest.approx(0.35)
    assert low == pytest.approx(0.1)

    # Let the string drop set ICMR- with a large current
    low, _ = design.icmr(1.2, 0.3, 0.15, 0.5, 0.55, 0.4, 7500, 250, 2.1e-3, 100e-6)
    assert low == pytest.approx(491.935 * 2e-3 + 0.15 - 0.55, abs=1e-5)


def test_reversed_string_current_raises():
    with pytest.raises(ValueError, match="below I_B2"):
        design.vdd_min_bypassed(7500, 250, 90e-6, 100e-6, 0.3, 0.15)


# Window of node S

def _corner_at(width):
    # VDD that leaves exactly the given window with VOLTS
    return VOLTS["v_gs1"] + VOLTS["dv_m3"] + VOLTS["dv_ib1"] + width


def test_code0_just_short_and_just_met():
    swing = design.s_swing(-12.0, 0.2)
    assert swing == pytest.approx(0.4, abs=0.002)

    for offset, met in ((-1e-4, False), (1e-4, True)):
        corners = {"tt": _corner_at(swing + offset)}
        window = design.corner_window("tt", corners, {"tt": VOLTS}, 0.2)
        code0 = window.codes[0]
        assert code0.code == 0
        assert code0.met is met
        assert code0.margin == pytest.approx(offset, abs=1e-9)


def test_code1_swing():
    assert design.s_swing(-6.0, 0.2) == pytest.approx(0.2, abs=0.001)


def test_window_and_vcm():
    window = design.corner_window("tt", {"tt": 1.2}, {"tt": VOLTS}, 0.2)
    assert window.s_low == pytest.approx(0.65)
    assert window.s_high == pytest.approx(0.90)
    assert window.width == pytest.approx(0.25)
    assert window.v_cm == pytest.approx(0.225)
    assert window.vdd_min == pytest.approx(0.95)


@pytest.mark.parametrize("order", [("tt", "slow_cold"), ("slow_cold", "tt")])
def test_worst_corner_either_order(order):
    vdd = {"tt": 1.2, "slow_cold": 1.08}
    volts = {"tt": VOLTS, "slow_cold": dict(VOLTS, v_gs1=0.60, v_sg3=0.62)}
    corners = {name: vdd[name] for name in order}
    windows = design.corner_windows(corners, volts, 0.2)

    assert [window.corner for window in windows] == list(order)
    worst = design.worst_corner(windows)
    assert worst.corner == "slow_cold"
    assert worst.width == pytest.approx(0.03)

    # tt: input 0.10 to 0.35, slow_cold: 0.13 to 0.16
    common = design.common_vcm(windows)
    assert (common.low_corner, common.high_corner) == ("slow_cold", "slow_cold")
    assert common.v_cm == pytest.approx(0.145)
    assert common.margin == pytest.approx(0.015)


@pytest.mark.parametrize("order", [("fast_hot", "slow_hot"), ("slow_hot", "fast_hot")])
def test_common_vcm_from_two_corners(order):
    vdd = {"fast_hot": 1.32, "slow_hot": 1.08}
    volts = {"fast_hot": dict(VOLTS, v_sg3=0.35), "slow_hot": dict(VOLTS, v_sg3=0.70)}
    corners = {name: vdd[name] for name in order}
    common = design.common_vcm(design.corner_windows(corners, volts, 0.2))

    # fast_hot: input 0.30 to 0.67, slow_hot: -0.05 to 0.08, so no overlap
    assert (common.low_corner, common.high_corner) == ("fast_hot", "slow_hot")
    assert common.margin == pytest.approx(-0.11)
    assert common.v_cm == pytest.approx(0.19)


# Invalid input

@pytest.mark.parametrize("r_c", [-500.0, 0.0])
def test_bad_resistance_raises(r_c):
    with pytest.raises(ValueError, match="R_c must be positive"):
        design.gain(2e-3, 30.0, 2000.0, r_c)


def test_bad_load_and_switch_raise():
    with pytest.raises(ValueError, match="R_L must be positive"):
        design.design_string(2e-3, 30.0, -2000.0)
    with pytest.raises(ValueError, match="R_sw must be positive"):
        design.vdd_min_string(7500, -1, 200e-6, 100e-6, 0.3, 0.15)


@pytest.mark.parametrize("a", [0.0, -30.0])
def test_bad_a_raises(a):
    with pytest.raises(ValueError, match="A must be positive"):
        design.gain(2e-3, a, 2000.0, 500.0)


@pytest.mark.parametrize("name, args", [
    ("g_m1", (0.0, 30.0, 2000.0, 500.0, 1.0)),
    ("k_copy", (2e-3, 30.0, 2000.0, 500.0, 0.0)),
    ("k_copy", (2e-3, 30.0, 2000.0, 500.0, -1.0)),
])
def test_bad_gm_and_copy_raise(name, args):
    with pytest.raises(ValueError, match=f"{name} must be positive"):
        design.gain(*args)


def test_none_and_nan_raise():
    with pytest.raises(ValueError, match="g_m1 is missing"):
        design.gain(None, 30.0, 2000.0, 500.0)
    with pytest.raises(ValueError, match="A is NaN"):
        design.gain(2e-3, math.nan, 2000.0, 500.0)
    with pytest.raises(ValueError, match="R_L must be finite"):
        design.gain(2e-3, 30.0, math.inf, 500.0)


def test_unknown_corner_raises():
    with pytest.raises(ValueError, match="unknown corner 'nokit'"):
        design.corner_window("nokit", {"tt": 1.2}, {"tt": VOLTS}, 0.2)
    with pytest.raises(ValueError, match="unknown corner 'nokit'"):
        design.corner_windows({"tt": 1.2}, {"tt": VOLTS, "nokit": VOLTS}, 0.2)


def test_missing_device_voltage_raises():
    partial = {key: value for key, value in VOLTS.items() if key != "v_gs1"}
    with pytest.raises(ValueError, match="lack v_gs1"):
        design.corner_window("tt", {"tt": 1.2}, {"tt": partial}, 0.2)
    with pytest.raises(ValueError, match="v_sg3 at tt is missing"):
        design.corner_window("tt", {"tt": 1.2}, {"tt": dict(VOLTS, v_sg3=None)}, 0.2)
    with pytest.raises(ValueError, match="no device voltages given for corner slow_hot"):
        design.corner_windows({"tt": 1.2, "slow_hot": 1.08}, {"tt": VOLTS}, 0.2)
    with pytest.raises(ValueError, match="must both be given"):
        design.corner_windows({"tt": 1.2}, None, 0.2)
    with pytest.raises(ValueError, match="output swing is missing"):
        design.corner_window("tt", {"tt": 1.2}, {"tt": VOLTS}, None)


def test_partial_string_inputs_raise():
    with pytest.raises(ValueError, match="given together"):
        design.corner_window("tt", {"tt": 1.2}, {"tt": VOLTS}, 0.2, r_r=7500.0)


def test_empty_windows_raise():
    with pytest.raises(ValueError, match="no corner windows"):
        design.worst_corner([])
    with pytest.raises(ValueError, match="no corner windows"):
        design.common_vcm([])


# Limits file

def test_locked_corners_load():
    corners = design.load_corners()
    assert list(corners) == ["tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]
    assert corners["tt"] == pytest.approx(1.2)
    assert corners["slow_cold"] == pytest.approx(1.08)
    assert corners["fast_hot"] == pytest.approx(1.32)
    assert design.load_hd3_swing() == pytest.approx(0.2)


def test_missing_limits_file_raises(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        design.load_corners(tmp_path / "absent.limits.toml")


def test_garbled_limits_file_raises(tmp_path):
    garbled = tmp_path / "garbled.limits.toml"
    garbled.write_text('[[corner]\nname = "tt"\nvdd = \n')
    with pytest.raises(ValueError, match="cannot be parsed"):
        design.load_corners(garbled)


@pytest.mark.parametrize("text, message", [
    ('kind = "analog"\n', "no \\[\\[corner\\]\\] tables"),
    ('[[corner]]\nname = "tt"\n', "vdd of corner tt .* is missing"),
    ('[[corner]]\nname = "tt"\nvdd = "high"\n', "must be a number"),
    ('[[corner]]\nvdd = 1.2\n', "has no name"),
    ('[[corner]]\nname = "tt"\nvdd = 1.2\n[[corner]]\nname = "tt"\nvdd = 1.0\n', "given twice"),
])
def test_incomplete_limits_file_raises(tmp_path, text, message):
    limits = tmp_path / "incomplete.limits.toml"
    limits.write_text(text)
    with pytest.raises(ValueError, match=message):
        design.load_corners(limits)


def test_missing_hd3_row_raises(tmp_path):
    limits = tmp_path / "nohd3.limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nvdd = 1.2\n')
    with pytest.raises(ValueError, match="exactly one hd3 row"):
        design.load_hd3_swing(limits)


# Printed tables

def test_module_prints_tables():
    result = subprocess.run([sys.executable, "-m", "wangaincell.design"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    for heading in ("Degeneration string per half", "Minimum supply", "Window of node S",
                    "Common V_CM", "Worst corner: slow_cold"):
        assert heading in result.stdout
