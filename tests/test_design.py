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

    # S at the centre of its window, which is then exactly as wide as the room
    for offset, met in ((-1e-4, False), (1e-4, True)):
        corners = {"tt": _corner_at(swing + offset)}
        window = design.corner_window("tt", corners, {"tt": VOLTS})
        centre = (window.floor + window.ceiling) / 2 - window.v_sg3
        code0 = design.code_swings(window, centre, 0.2)[0]
        assert code0.code == 0
        assert code0.met is met
        assert code0.margin == pytest.approx(offset, abs=1e-9)


def test_code1_swing():
    assert design.s_swing(-6.0, 0.2) == pytest.approx(0.2, abs=0.001)


def test_window_at_tt():
    window = design.corner_window("tt", {"tt": 1.2}, {"tt": VOLTS})
    assert window.s_low == pytest.approx(0.65)
    assert window.s_high == pytest.approx(0.90)
    assert window.width == pytest.approx(0.25)
    assert (window.input_low, window.input_high) == pytest.approx((0.10, 0.35))
    assert window.vdd_min == pytest.approx(0.95)


def test_margin_at_an_off_centre_common_mode():
    # tt with V_CM = 0.115 V: S = 0.665 V, 15 mV over its 0.650 V floor and 235 mV under the
    # 0.900 V ceiling, so the room is 2 x 15 = 30 mV. Code 4 needs 25 mV and code 3 50 mV.
    window = design.corner_window("tt", {"tt": 1.2}, {"tt": VOLTS})
    swings = {swing.code: swing for swing in design.code_swings(window, 0.115, 0.2)}
    assert swings[4].margin == pytest.approx(0.030 - 0.2 / 10 ** 0.6 / 2)
    assert swings[4].met
    assert swings[3].margin == pytest.approx(0.030 - 0.2 / 10 ** 0.3 / 2)
    assert not swings[3].met

    # Near the ceiling the top edge sets the room: S = 0.88 V leaves 2 x 20 mV
    swings = design.code_swings(window, 0.33, 0.2)
    assert swings[4].margin == pytest.approx(0.040 - 0.2 / 10 ** 0.6 / 2)


def test_icmr_above_the_floor_sets_the_lower_end():
    # A string drop of 491.9 ohm x 1.1 mA = 0.541 V puts ICMR- at 0.541 + 0.15 - 0.55 = 0.141 V,
    # over the window's own 0.100 V, so the floor of S rises to 0.691 V.
    window = design.corner_window("tt", {"tt": 1.2}, {"tt": VOLTS},
                                  r_r=7500.0, r_sw=250.0, i_b1=1.2e-3, i_b2=100e-6)
    drop = (7500.0 * 250.0 / 7750.0 + 250.0) * 1.1e-3
    assert window.icmr_low == pytest.approx(drop + 0.15 - 0.55)
    assert window.input_low == pytest.approx(window.icmr_low)
    assert window.floor == pytest.approx(drop + 0.15)
    assert window.width == pytest.approx(0.90 - drop - 0.15)

    # The shared lower end is this corner's, whichever order the corners come in
    plain = dict(VOLTS, v_sg3=0.55)
    for order in (("tt", "fast_hot"), ("fast_hot", "tt")):
        windows = {"tt": window,
                   "fast_hot": design.corner_window("fast_hot", {"fast_hot": 1.32}, {"fast_hot": plain})}
        common = design.common_vcm([windows[name] for name in order])
        assert common.low == pytest.approx(window.icmr_low)
        assert common.low_corners == ("tt",)


@pytest.mark.parametrize("order", [("tt", "slow_cold"), ("slow_cold", "tt")])
def test_worst_corner_either_order(order):
    vdd = {"tt": 1.2, "slow_cold": 1.08}
    volts = {"tt": VOLTS, "slow_cold": dict(VOLTS, v_gs1=0.60, v_sg3=0.62)}
    corners = {name: vdd[name] for name in order}
    windows = design.corner_windows(corners, volts)

    assert [window.corner for window in windows] == list(order)
    width, worst = design.worst_corners(windows)
    assert worst == ("slow_cold",)
    assert width == pytest.approx(0.03)

    # tt: input 0.10 to 0.35, slow_cold: 0.13 to 0.16
    common = design.common_vcm(windows)
    assert (common.low_corners, common.high_corners) == (("slow_cold",), ("slow_cold",))
    assert common.v_cm == pytest.approx(0.145)
    assert common.margin == pytest.approx(0.015)


@pytest.mark.parametrize("order", [("fast_hot", "slow_hot"), ("slow_hot", "fast_hot")])
def test_common_vcm_from_two_corners(order):
    vdd = {"fast_hot": 1.32, "slow_hot": 1.08}
    volts = {"fast_hot": dict(VOLTS, v_sg3=0.35), "slow_hot": dict(VOLTS, v_sg3=0.70)}
    corners = {name: vdd[name] for name in order}
    common = design.common_vcm(design.corner_windows(corners, volts))

    # fast_hot: input 0.30 to 0.67, slow_hot: -0.05 to 0.08, so no overlap
    assert (common.low_corners, common.high_corners) == (("fast_hot",), ("slow_hot",))
    assert common.margin == pytest.approx(-0.11)
    assert common.v_cm == pytest.approx(0.19)


@pytest.mark.parametrize("order", [("tt", "slow_hot"), ("slow_hot", "tt")])
def test_ties_name_every_corner_in_order(order):
    # 0.5 + 0.15 - 0.55 and 0.55 + 0.15 - 0.6 differ only by rounding, so both corners set the
    # lower end; 0.9 uV apart is still a tie, 2 uV apart is not.
    vdd = {"tt": 1.2, "slow_hot": 1.2}
    corners = {name: vdd[name] for name in order}
    for shift, named in ((0.0, order), (1e-6 * 0.9, order), (2e-6, ("slow_hot",))):
        volts = {"tt": VOLTS, "slow_hot": dict(VOLTS, v_gs1=0.55 + shift, v_sg3=0.60)}
        common = design.common_vcm(design.corner_windows(corners, volts))
        assert common.low_corners == named, shift

    # Windows of 0.25 V against 0.25 V less a rounding step, then less 2 uV
    for shift, named in ((0.0, order), (2e-6, ("slow_hot",))):
        volts = {"tt": VOLTS, "slow_hot": dict(VOLTS, v_gs1=0.55 + shift, v_sg3=0.60)}
        corners = {name: {"tt": 1.2, "slow_hot": 1.25}[name] for name in order}
        width, worst = design.worst_corners(design.corner_windows(corners, volts))
        assert worst == named, shift
        assert width == pytest.approx(0.25 - shift)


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
        design.corner_window("nokit", {"tt": 1.2}, {"tt": VOLTS})
    with pytest.raises(ValueError, match="unknown corner 'nokit'"):
        design.corner_windows({"tt": 1.2}, {"tt": VOLTS, "nokit": VOLTS})


def test_missing_device_voltage_raises():
    partial = {key: value for key, value in VOLTS.items() if key != "v_gs1"}
    with pytest.raises(ValueError, match="lack v_gs1"):
        design.corner_window("tt", {"tt": 1.2}, {"tt": partial})
    with pytest.raises(ValueError, match="v_sg3 at tt is missing"):
        design.corner_window("tt", {"tt": 1.2}, {"tt": dict(VOLTS, v_sg3=None)})
    with pytest.raises(ValueError, match="no device voltages given for corner slow_hot"):
        design.corner_windows({"tt": 1.2, "slow_hot": 1.08}, {"tt": VOLTS})
    with pytest.raises(ValueError, match="must both be given"):
        design.corner_windows({"tt": 1.2}, None)
    window = design.corner_window("tt", {"tt": 1.2}, {"tt": VOLTS})
    with pytest.raises(ValueError, match="output swing is missing"):
        design.code_swings(window, 0.2, None)
    with pytest.raises(ValueError, match="V_CM is NaN"):
        design.code_swings(window, math.nan, 0.2)


def test_partial_string_inputs_raise():
    with pytest.raises(ValueError, match="given together"):
        design.corner_window("tt", {"tt": 1.2}, {"tt": VOLTS}, r_r=7500.0)


def test_empty_windows_raise():
    with pytest.raises(ValueError, match="no corner windows"):
        design.worst_corners([])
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

@pytest.fixture(scope="module")
def printed():
    result = subprocess.run([sys.executable, "-m", "wangaincell.design"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    print(result.stdout)
    return result.stdout


def printed_row(text, heading, first):
    """Cells of the row that starts with first, in the table under heading."""
    block = text[text.index(heading):]
    for line in block.splitlines()[1:]:
        if not line.strip():
            break
        cells = line.split()
        if cells[0] == first:
            return cells
    raise AssertionError(f"no row {first!r} under {heading!r}")


def test_printed_string_against_hand_calculation(printed):
    # R_c = (R_L / 10^(G/20) - 1/(g_m1·A)) / (1 + 1/A) with 1/(g_m1·A) = 1/0.06 = 16.667 ohm:
    # code 4: (2000/3.98107 - 16.667) / 1.03333 = 470.0 ohm. The unit is
    # 260 x 0.65/1.006 + 2 x 35 = 238.0 ohm, so the tap rounds to 2 units (476.0 ohm), which gives
    # 2000 / (16.667 + 1.03333 x 476.0) = 3.9330, 11.894 dB, an error of -0.106 dB.
    text = printed
    assert "unit 1 x 0.65 um = 238.0 ohm" in text
    row = printed_row(text, "Degeneration string per half", "4")
    assert row == ["4", "+12", "470.0", "470.0", "0.2350", "2", "476", "-0.106"]


def test_printed_supply_against_hand_calculation(printed):
    # R_r = 3.75 x 2000 = 7500 ohm, R_sw = 250 ohm, 0.3 + 0.15 V for MIB1 and M1 at tt.
    # Equation (5): 7750 x 100 uA + 0.45 = 1.225 V, and 7750 x 4 uA + 0.45 = 0.481 V.
    # Equation (8): (7500 || 250 + 250) = 491.9 ohm, so 0.499 V and 0.452 V.
    # Equation (9): 0.3 + 0.15 + 0.5 = 0.950 V.
    text = printed
    assert printed_row(text, "Minimum supply", "M1")[-4:] == ["100", "1.225", "0.499", "0.950"]
    assert printed_row(text, "Minimum supply", "4")[-4:] == ["4", "0.481", "0.452", "0.950"]


def test_printed_window_against_hand_calculation(printed):
    # slow_cold: S from 0.60 + 0.15 = 0.750 V to 1.08 - 0.30 = 0.780 V. Its input window is
    # 0.100 to 0.130 V, the narrowest top of all corners, and every corner's input floor is
    # 0.100 V, so V_CM = 0.115 V and S rests at 0.115 + 0.65 = 0.765 V.
    text = printed
    row = printed_row(text, "Window of node S", "slow_cold")
    assert row == ["slow_cold", "1.08", "1.050", "0.750", "0.780", "0.100", "0.130", "0.100", "0.130", "0.765"]
    assert "V_CM = 0.115 V at every corner" in text
    assert "Common V_CM: 0.115 V, worst-case margin +15 mV" in text
    assert "Worst corner: slow_cold (window of S 30 mV)" in text


def test_printed_swing_against_hand_calculation(printed):
    # 200 mVpp differential is 100 mVpp a side at the output, so S swings 0.1 / 10^(G/20):
    # 0.398, 0.200, 0.100, 0.050 and 0.025 Vpp. At tt S rests at 0.665 V over a 0.650 V floor,
    # so the room is 30 mV and the margins are 0.030 less each swing.
    text = printed
    heading = "Swing at S per side"
    assert printed_row(text, heading, "swing")[1:] == ["0.398", "0.200", "0.100", "0.050", "0.025"]
    assert printed_row(text, heading, "tt")[1:] == ["SHORT", "-0.368", "SHORT", "-0.170", "SHORT", "-0.070",
                                                  "SHORT", "-0.020", "met", "+0.005"]
