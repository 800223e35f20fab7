"""Tests of the gain cell design equations."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wangaincell import design

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "op"
PRINTOUTS = ROOT / "tests" / "cases" / "printout"
IDEAL = {"g_m1": math.inf, "a": math.inf}
TWO_CORNERS = {"tt": 1.2, "slow_cold": 1.08}
CORNERS = design.load_corners()

# Codes of the two-corner op cases, and of the pair and tie cases
TWO_CODES = (1, 4)
PAIR_CODES = (0, 1, 4)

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


# Bypass term

def test_bypass_term_against_hand_calculation():
    # Code 4 with R_L = 1600 ohm, R_c = 400 ohm, g_m1 = 1.4 mS, A = 60, r_3 = 40 kohm and a
    # 150 ohm bypass switch across R_r = 1400 ohm.
    # R_byp = 150 x 1400 / 1550 = 135.484 ohm, g_m1·r_3 = 56, so R_byp/(g_m1·r_3) = 2.419 ohm.
    # 1/(g_m1·A) = 11.905 ohm and (1 + 1/60) x 400 = 406.667 ohm.
    # Without the bypass: 1600 / 418.571 = 3.82253 = 11.6470 dB
    # With it:            1600 / 420.991 = 3.80056 = 11.5969 dB, 0.0501 dB lower
    r_byp = design.bypass_resistance(150.0, 1400.0)
    assert r_byp == pytest.approx(135.484, abs=1e-3)
    plain = design.gain_db(1.4e-3, 60.0, 1600.0, 400.0)
    bypassed = design.gain_db(1.4e-3, 60.0, 1600.0, 400.0, r_byp=r_byp, r_3=40e3)
    assert plain == pytest.approx(11.6470, abs=1e-4)
    assert bypassed == pytest.approx(11.5969, abs=1e-4)
    assert design.gain(1.4e-3, 60.0, 1600.0, 400.0, 1.0, r_byp, 40e3) == pytest.approx(3.80056, abs=1e-5)
    assert bypassed - plain == pytest.approx(-0.0501, abs=1e-4)

    # The inverse gives 400 ohm back
    r_c = design.r_c_for_gain(bypassed, 1.4e-3, 60.0, 1600.0, r_byp=r_byp, r_3=40e3)
    assert r_c == pytest.approx(400.0, abs=1e-9)


def test_bypass_term_vanishes():
    plain = design.gain(1.4e-3, 60.0, 1600.0, 400.0)
    assert design.gain(1.4e-3, 60.0, 1600.0, 400.0, r_byp=135.0) == plain
    assert design.gain(1.4e-3, 60.0, 1600.0, 400.0, r_byp=0.0, r_3=40e3) == plain
    assert design.bypass_resistance(0.0, 1400.0) == 0.0
    assert design.bypass_resistance(150.0, 0.0) == 0.0
    assert design.bypass_resistance(math.inf, 1400.0) == 1400.0


@pytest.mark.parametrize("change, message", [
    ({"r_byp": -1.0}, "R_byp must be positive"),
    ({"r_byp": math.nan}, "R_byp is NaN"),
    ({"r_byp": math.inf}, "R_byp must be finite"),
    ({"r_3": 0.0}, "r_3 must be positive"),
    ({"r_3": -40e3}, "r_3 must be positive"),
    ({"r_3": None}, "r_3 is missing"),
])
def test_bad_bypass_inputs_raise(change, message):
    with pytest.raises(ValueError, match=message):
        design.gain(1.4e-3, 60.0, 1600.0, 400.0, **change)
    with pytest.raises(ValueError, match=message):
        design.r_c_for_gain(6.0, 1.4e-3, 60.0, 1600.0, **change)


def test_string_with_bypass_meets_every_nominal_gain():
    taps = design.design_string(1.4e-3, 60.0, 1600.0, r_switch=150.0, r_3=40e3)
    plain = design.design_string(1.4e-3, 60.0, 1600.0)
    outer = taps[-1].r_c
    assert taps[-1].code == 1 and taps[-1].r_byp == 0.0 and outer == plain[-1].r_c
    for tap, ideal in zip(taps[:-1], plain[:-1]):
        r_byp = design.bypass_resistance(150.0, outer - tap.r_c)
        assert tap.r_byp == pytest.approx(r_byp)
        assert design.gain_db(1.4e-3, 60.0, 1600.0, tap.r_c, 1.0, r_byp, 40e3) == \
            pytest.approx(tap.nominal_db, abs=1e-9)
        assert tap.error_db == pytest.approx(0.0, abs=1e-9)

        # R_c gives up R_byp/(g_m1·r_3)/(1 + 1/A) to the bypass term
        assert ideal.r_c - tap.r_c == pytest.approx(r_byp / 56 / (61 / 60), rel=1e-9)

    # A missing switch leaves the whole R_r in the term, so the taps move further in
    missing = design.design_string(1.4e-3, 60.0, 1600.0, r_switch=math.inf, r_3=40e3)
    for tap, bypassed in zip(missing[:-1], taps[:-1]):
        assert tap.r_c < bypassed.r_c
        assert tap.r_byp == pytest.approx(outer - tap.r_c)


def test_unreachable_gain_with_bypass_raises():
    # g_m1·r_3 = 0.1 puts the 1400 ohm bypass at 14 kohm in the denominator
    with pytest.raises(ValueError, match="cannot be reached"):
        design.design_string(1e-3, 60.0, 1600.0, r_switch=math.inf, r_3=100.0)


# Output conductance of the top sources

def test_source_conductance_against_hand_calculation():
    # The case of test_full_equation_at_a_30 with g_src = 50 uS: D = 12.5 + 500 x 31/30
    # = 529.167 ohm, 1/D = 1889.76 uS, so G = 2000 x (1889.76 + 50) uS = 3.87953 = 11.7756 dB
    # against 3.77953 = 11.5488 dB without the sources
    g_m1 = 1 / 375
    assert design.gain(g_m1, 30.0, 2000.0, 500.0, g_src=50e-6) == pytest.approx(3.87953, abs=1e-5)
    assert design.gain_db(g_m1, 30.0, 2000.0, 500.0, g_src=50e-6) == pytest.approx(11.7756, abs=1e-4)

    # The inverse takes the 50 uS off before inverting, and gives 500 ohm back
    r_c = design.r_c_for_gain(20 * math.log10(3.87953), g_m1, 30.0, 2000.0, g_src=50e-6)
    assert r_c == pytest.approx(500.0, abs=0.01)


def test_zero_source_conductance_gives_the_old_gain():
    # Code 4 of test_bypass_term_against_hand_calculation, 3.80056
    old = design.gain(1.4e-3, 60.0, 1600.0, 400.0, 1.0, 135.484, 40e3)
    assert old == pytest.approx(3.80056, abs=1e-5)
    assert design.gain(1.4e-3, 60.0, 1600.0, 400.0, 1.0, 135.484, 40e3, g_src=0.0) == old
    assert design.r_c_for_gain(6.0, 2e-3, 30.0, 2000.0, g_src=0.0) == \
        design.r_c_for_gain(6.0, 2e-3, 30.0, 2000.0)
    plain = design.design_string(1.4e-3, 60.0, 1600.0, r_switch=150.0, r_3=40e3)
    assert design.design_string(1.4e-3, 60.0, 1600.0, r_switch=150.0, r_3=40e3, g_src=0.0) == plain


def test_source_conductance_moves_every_tap_out():
    taps = design.design_string(1.4e-3, 60.0, 1600.0, r_switch=150.0, r_3=40e3, g_src=30e-6)
    plain = design.design_string(1.4e-3, 60.0, 1600.0, r_switch=150.0, r_3=40e3)
    for tap, old in zip(taps, plain):
        assert tap.r_c > old.r_c
        r_byp = design.bypass_resistance(150.0, taps[-1].r_c - tap.r_c)
        assert design.gain_db(1.4e-3, 60.0, 1600.0, tap.r_c, 1.0, r_byp, 40e3, 30e-6) == \
            pytest.approx(tap.nominal_db, abs=1e-9)


@pytest.mark.parametrize("g_src, reached", [(250.55e-6, True), (250.65e-6, False)])
def test_source_conductance_at_the_limit(g_src, reached):
    # -6 dB on 2000 ohm is 0.501187 / 2000 = 250.594 uS, which the sources alone give at the limit
    if reached:
        r_c = design.r_c_for_gain(-6.0, 2e-3, 30.0, 2000.0, g_src=g_src)
        assert r_c > 1e6
        assert design.gain_db(2e-3, 30.0, 2000.0, r_c, g_src=g_src) == pytest.approx(-6.0, abs=1e-9)
    else:
        with pytest.raises(ValueError, match=r"cannot be reached: g_src = 250.65 uS alone gives k_copy·R_L·g_src = -5.998 dB"):
            design.r_c_for_gain(-6.0, 2e-3, 30.0, 2000.0, g_src=g_src)
        with pytest.raises(ValueError, match="cannot be reached"):
            design.design_string(2e-3, 30.0, 2000.0, g_src=g_src)


@pytest.mark.parametrize("g_src, message", [
    (None, "g_src is missing"),
    (math.nan, "g_src is NaN"),
    (-1e-6, "g_src must be positive"),
    (math.inf, "g_src must be finite"),
    ("30u", "g_src must be a number"),
])
def test_bad_source_conductance_raises(g_src, message):
    with pytest.raises(ValueError, match=message):
        design.gain(1.4e-3, 60.0, 1600.0, 400.0, g_src=g_src)
    with pytest.raises(ValueError, match=message):
        design.gain_db(1.4e-3, 60.0, 1600.0, 400.0, g_src=g_src)
    with pytest.raises(ValueError, match=message):
        design.r_c_for_gain(6.0, 1.4e-3, 60.0, 1600.0, g_src=g_src)
    with pytest.raises(ValueError, match=message):
        design.design_string(1.4e-3, 60.0, 1600.0, r_switch=150.0, r_3=40e3, g_src=g_src)


# Terms outside the paper

def test_output_conductance_and_attenuator_against_hand_calculation():
    # The case of test_full_equation_at_a_30, 3.77953. g_out = 50 uS beside R_L = 2000 ohm leaves
    # 2000/(1 + 0.1) = 1818.18 ohm, so G = 3.77953/1.1 = 3.43593 = 10.7209 dB. An attenuator of
    # 0.5 ahead of the gate halves the gain, 1.88976 = 5.5282 dB.
    g_m1 = 1 / 375
    assert design.gain(g_m1, 30.0, 2000.0, 500.0, g_out=50e-6) == pytest.approx(3.43593, abs=1e-5)
    assert design.gain_db(g_m1, 30.0, 2000.0, 500.0, g_out=50e-6) == pytest.approx(10.7209, abs=1e-4)
    assert design.gain(g_m1, 30.0, 2000.0, 500.0, ratio=0.5) == pytest.approx(1.88976, abs=1e-5)
    assert design.gain_db(g_m1, 30.0, 2000.0, 500.0, ratio=0.5) == pytest.approx(5.5282, abs=1e-4)

    # The inverse takes g_out too, and gives 500 ohm back
    wanted = design.gain_db(g_m1, 30.0, 2000.0, 500.0, g_out=50e-6)
    assert design.r_c_for_gain(wanted, g_m1, 30.0, 2000.0, g_out=50e-6) == pytest.approx(500.0)


def test_terms_outside_the_paper_vanish():
    plain = design.gain(1.4e-3, 60.0, 1600.0, 400.0, 1.0, 135.484, 40e3, 30e-6)
    assert design.gain(1.4e-3, 60.0, 1600.0, 400.0, 1.0, 135.484, 40e3, 30e-6, ratio=1.0, g_out=0.0) == plain


@pytest.mark.parametrize("change, message", [
    ({"ratio": 1.000001}, "attenuator ratio 1.000001 is above 1"),
    ({"ratio": 0.0}, "attenuator ratio must be positive"),
    ({"ratio": None}, "attenuator ratio is missing"),
    ({"g_out": -1e-6}, "g_out must be positive"),
    ({"g_out": math.nan}, "g_out is NaN"),
])
def test_bad_terms_outside_the_paper_raise(change, message):
    with pytest.raises(ValueError, match=message):
        design.gain(1.4e-3, 60.0, 1600.0, 400.0, **change)


def test_string_takes_values_per_code():
    # The same number at every code gives the same string as the number alone
    codes = (1, 2, 3, 4)
    plain = design.design_string(1.4e-3, 60.0, 1600.0, 1.0, r_switch=150.0, r_3=40e3, g_src=30e-6)
    each = design.design_string({code: 1.4e-3 for code in codes}, {code: 60.0 for code in codes}, 1600.0,
                                {code: 1.0 for code in codes}, r_switch={2: 150.0, 3: 150.0, 4: 150.0},
                                r_3={code: 40e3 for code in codes}, g_src={code: 30e-6 for code in codes})
    assert each == plain

    # A larger copy ratio at code 4 alone moves only the tap of code 4 out
    larger = design.design_string(1.4e-3, 60.0, 1600.0, {1: 1.0, 2: 1.0, 3: 1.0, 4: 1.1},
                                  r_switch=150.0, r_3=40e3, g_src=30e-6)
    assert larger[0].code == 4 and larger[0].r_c > plain[0].r_c
    assert [tap.r_c for tap in larger[1:]] == [tap.r_c for tap in plain[1:]]

    with pytest.raises(ValueError, match="k_copy has no value for code 3"):
        design.design_string(1.4e-3, 60.0, 1600.0, {1: 1.0, 2: 1.0, 4: 1.0})
    with pytest.raises(ValueError, match="R_switch has no value for code 2"):
        design.design_string(1.4e-3, 60.0, 1600.0, r_switch={3: 150.0, 4: 150.0}, r_3=40e3)


# Six-decibel string

def test_six_db_string_ideal():
    taps = design.design_string(r_l=2000.0, r_unit=500.0, **IDEAL)
    assert [tap.code for tap in taps] == [4, 3, 2, 1]
    assert [tap.units for tap in taps] == [1, 1, 2, 4]
    assert [tap.segment_rl for tap in taps] == pytest.approx([0.25, 0.25, 0.5, 1.0], rel=0.01)
    assert [tap.r_byp for tap in taps] == [0.0] * 4

    # Check the drawn ratios of 2 against the integer nominal gains
    expected = [20 * math.log10(4.0 / 2 ** step) - gain
                for step, gain in enumerate([12.0, 6.0, 0.0, -6.0])]
    assert [tap.error_db for tap in taps] == pytest.approx(expected, abs=1e-9)


def schematic_string():
    """Segments of the string of gc6_half in cells/gaincell6.spice, centre outward to node S."""
    text = (ROOT / "cells" / "gaincell6.spice").read_text()
    half = text[text.index(".subckt gc6_half"):]
    half = half[:half.index(".ends")]
    neighbours = {}
    for line in half.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("XRS"):
            assert fields[4] == "rppd" and fields[5:] == [f"w={design.UNIT_W:g}u", f"l={design.UNIT_L:g}u"], line
            first, second = fields[1].upper(), fields[2].upper()
            neighbours.setdefault(first, []).append(second)
            neighbours.setdefault(second, []).append(first)

    # Walk the chain from the centre and count the units up to each tap
    chain, previous, node = [], None, "CEN"
    while True:
        following = [name for name in neighbours.get(node, []) if name != previous]
        if not following:
            break
        assert len(following) == 1, f"the string branches at {node}"
        previous, node = node, following[0]
        chain.append(node)
    assert chain and chain[-1] == "S", f"the string ends at {chain[-1:]}, not at node S"
    positions = [chain.index(tap) + 1 for tap in ("T4", "T3", "T2", "S")]
    return [positions[0]] + [outer - inner for inner, outer in zip(positions, positions[1:])]


def test_drawn_string_is_the_schematic_string():
    # The build draws rstring_half from half_string_units(), so it must be gc6_half's string
    assert schematic_string() == [2, 2, 4, 9]
    assert design.half_string_units() == schematic_string()
    assert design.R_L == pytest.approx(8 * design.rppd_ohms(1.0, 0.5))


def read_cases():
    return (design.read_op(CASES / "good.txt", CORNERS),
            design.read_loop(PRINTOUTS / "loop_good.txt", CORNERS))


def test_tt_string_against_hand_calculation():
    # The tt lines of good.txt give g_m1 = 1.4 mS, g_m3 = 1.5 mS, k_copy = 1, g_src = 30 uS and
    # 150 ohm on every bypass switch, and loop_good.txt gives A = 60, so r_3 = 60/1.5 mS = 40 kohm.
    # Code 1: 1/D = 10^(-6/20) / 1593.80 - 30 uS = 314.461 - 30 = 284.461 uS, so D = 3515.42 ohm
    # and R_c = (3515.42 - 11.905) x 60/61 = 3446.1 ohm, 17.30 units of 199.22 ohm. The bypassed
    # taps inside it sit at 1.93, 3.97 and 8.19 units, so the tap positions 2, 4, 8 and 17 give
    # segments 2, 2, 4 and 9.
    op, loop = read_cases()
    taps = design.tt_string(op, loop)
    assert [tap.units for tap in taps] == [2, 2, 4, 9]
    assert taps[-1].r_c == pytest.approx(3446.1, abs=0.1)
    assert [tap.r_c / design.rppd_ohms(1.0, 0.5) for tap in taps] == pytest.approx(
        [1.93, 3.97, 8.19, 17.30], abs=0.01)


def test_measured_values_against_hand_calculation():
    # r_3 = A/g_m3 at each code: 60/1.5 mS = 40 kohm at tt, 71.5/1.9 mS = 37.632 kohm at slow_cold.
    # Each code's select switch is 576 ohm, and bypasses 2 to 4 are 150 ohm.
    op, loop = read_cases()
    tt = design.measured(op, loop, "tt")
    assert tt.a == 60.0
    assert tt.r_3 == {code: pytest.approx(40e3) for code in range(5)}
    assert tt.r_select == {code: 576.0 for code in range(5)}
    assert tt.r_bypass == {2: 150.0, 3: 150.0, 4: 150.0}
    assert tt.g_m1[3] == 0.0014 and tt.g_src[4] == 3e-5
    # k_copy_ss of 1.01593797 with g_ds8 of 10 uS beside R_L of 1593.797 ohm: 1.01593797/(1 + 0.01593797) = 1.0
    assert tt.k_copy[0] == pytest.approx(1.0, rel=1e-8)
    assert design.measured(op, loop, "slow_cold").r_3[1] == pytest.approx(37632, abs=1)


def test_measured_values_need_every_input():
    op, loop = read_cases()
    with pytest.raises(ValueError, match="no operating point and loop figures for corner typical"):
        design.measured(op, loop, "typical")
    with pytest.raises(ValueError, match="must both be given"):
        design.measured(op, None, "tt")
    with pytest.raises(ValueError, match="no operating point for corner tt at code 2"):
        design.measured({"tt": {code: op["tt"][code] for code in (0, 1, 3, 4)}}, loop, "tt")
    bad = {"tt": {"a_follower": -34.9}}
    with pytest.raises(ValueError, match="a_follower at tt must be positive"):
        design.measured(op, bad, "tt")


def test_string_of_the_committed_printouts_is_the_drawn_string():
    op = design.read_op(ROOT / design.OP_FILE, CORNERS)
    loop = design.read_loop(ROOT / design.LOOP_FILE, CORNERS)
    units = [tap.units for tap in design.tt_string(op, loop)]
    print(f"string from the tt values: {units}, drawn: {design.half_string_units()}")
    assert units == design.half_string_units()


def test_six_db_string_finite_a_shrinks_taps():
    ideal = design.design_string(r_l=2000.0, **IDEAL)
    real = design.design_string(2e-3, 30.0, 2000.0)
    for tap_real, tap_ideal in zip(real, ideal):
        assert tap_real.r_c < tap_ideal.r_c
        assert tap_real.error_db == pytest.approx(0.0, abs=1e-9)


def test_coarse_unit_raises():
    with pytest.raises(ValueError, match="too coarse"):
        design.design_string(r_l=2000.0, r_unit=2000.0, **IDEAL)


# Attenuator of code 0

def test_attenuator_against_hand_calculation():
    # R_L = 1600 ohm, R_A = 120 kohm, R_B = 80 kohm, 150 fF drawn across R_B and 30 fF at the gate.
    # Ratio 80/200 = 0.4 = -7.9588 dB. C_B = 180 fF, so C_A = 180 x 80/120 = 120 fF, and both
    # time constants are 120k x 120f = 80k x 180f = 14.4 ns. R_A || R_B = 48 kohm with 300 fF is
    # the same 14.4 ns, a corner of 1/(2 pi 14.4 ns) = 11.052 MHz. The 200 kohm load on 1600 ohm
    # costs 20 log(200/201.6) = -0.0692 dB.
    att = design.attenuator(1600.0, 120e3, 80e3, 150e-15, 30e-15)
    assert att.ratio == pytest.approx(0.4)
    assert att.ratio_db == pytest.approx(-7.9588, abs=1e-4)
    assert att.c_b == pytest.approx(180e-15, rel=1e-6, abs=0)
    assert att.c_b_drawn == pytest.approx(150e-15, rel=1e-6, abs=0)
    assert att.c_a == pytest.approx(120e-15, rel=1e-6, abs=0)
    assert att.tau == pytest.approx(14.4e-9)
    assert att.r_a * att.c_a == pytest.approx(att.r_b * att.c_b)
    assert att.corner_hz == pytest.approx(11.052e6, rel=1e-4)
    assert att.load_db == pytest.approx(-0.0692, abs=1e-4)


def test_attenuator_of_the_plan_halves_the_input():
    att = design.attenuator(1600.0, 80e3, 80e3, 100e-15, 20e-15)
    assert att.ratio == 0.5
    assert att.c_a == pytest.approx(att.c_b, rel=1e-6, abs=0)


@pytest.mark.parametrize("scale, accepted", [(1 - 1e-6, False), (1.0, True), (1 + 1e-6, True)])
def test_attenuator_at_100_r_l(scale, accepted):
    # 100 x 1600 = 160 kohm per side, split evenly
    r_half = 50 * 1600.0 * scale
    if accepted:
        att = design.attenuator(1600.0, r_half, r_half, 100e-15, 20e-15)
        assert att.load_db == pytest.approx(20 * math.log10(100 * scale / (100 * scale + 1)))
    else:
        with pytest.raises(ValueError, match="under 100 R_L .* loads the driving cell"):
            design.attenuator(1600.0, r_half, r_half, 100e-15, 20e-15)


@pytest.mark.parametrize("index, name", [(0, "R_L"), (1, "R_A"), (2, "R_B"), (3, "drawn C_B"),
                                         (4, "gate capacitance")])
@pytest.mark.parametrize("bad, message", [(None, "is missing"), (math.nan, "is NaN"),
                                          (0.0, "must be positive"), (-1.0, "must be positive")])
def test_attenuator_bad_inputs_raise(index, name, bad, message):
    arguments = [1600.0, 120e3, 80e3, 150e-15, 30e-15]
    arguments[index] = bad
    with pytest.raises(ValueError, match=f"{name} {message}"):
        design.attenuator(*arguments)


def test_attenuator_units_against_hand_calculation():
    # 25 fF units on the attenuator above: C_B is 150/25 = 6 units plus the gate, 180 fF, and C_A
    # wants 120 fF = 4.8 units, so 5 units of 125 fF. R_A·C_A / (R_B·C_B) = 15 ns / 14.4 ns, 4.17 %
    # slow. Above the corner the ratio is 125/305 = 0.40984 against 0.4, +0.2110 dB.
    att = design.attenuator(1600.0, 120e3, 80e3, 150e-15, 30e-15)
    units = design.attenuator_units(att, 25e-15)
    assert (units.units_a, units.units_b) == (5, 6)
    assert units.c_a == pytest.approx(125e-15, rel=1e-6, abs=0)
    assert units.c_b == pytest.approx(180e-15, rel=1e-6, abs=0)
    assert units.tau_error == pytest.approx(0.041667, abs=1e-6)
    assert units.high_db == pytest.approx(0.2110, abs=1e-4)


def test_attenuator_units_too_coarse_or_missing_raise():
    att = design.attenuator(1600.0, 120e3, 80e3, 150e-15, 30e-15)
    with pytest.raises(ValueError, match="too coarse for a drawn C_B"):
        design.attenuator_units(att, 400e-15)
    with pytest.raises(ValueError, match="attenuator is missing"):
        design.attenuator_units(None, 25e-15)
    with pytest.raises(ValueError, match="unit capacitance must be positive"):
        design.attenuator_units(att, 0.0)


# Centre capacitor

def test_centre_capacitor_against_hand_calculation():
    # R_c = 400 ohm, f_cm = 1 GHz: C = 3/(pi x 400 x 1e9) = 2.387 pF, whose zero
    # 1/(pi x 400 x 2.387 pF) is 333.3 MHz, a third of f_cm
    c = design.centre_capacitor(400.0, 1e9)
    assert c == pytest.approx(2.387e-12, abs=1e-15)
    assert 1 / (math.pi * 400.0 * c) == pytest.approx(1e9 / 3)

    # 1 % less capacitance puts the zero above f_cm/3
    assert 1 / (math.pi * 400.0 * 0.99 * c) > 1e9 / 3


@pytest.mark.parametrize("r_c, f_cm, message", [
    (None, 1e9, "R_c is missing"),
    (0.0, 1e9, "R_c must be positive"),
    (400.0, -1e9, "crossover must be positive"),
    (400.0, math.nan, "crossover is NaN"),
])
def test_centre_capacitor_bad_inputs_raise(r_c, f_cm, message):
    with pytest.raises(ValueError, match=message):
        design.centre_capacitor(r_c, f_cm)


# Minimum supply and ICMR

def test_vdd_min_equations():
    assert design.vdd_min_string(7500, 250, 200e-6, 100e-6, 0.3, 0.15) == pytest.approx(1.225)
    bypassed = design.vdd_min_bypassed(7500, 250, 200e-6, 100e-6, 0.3, 0.15)
    assert bypassed == pytest.approx(0.49919, abs=1e-5)
    assert design.vdd_min_follower(0.3, 0.15, 0.5) == pytest.approx(0.95)

    # A 600 ohm select switch in series with the 250 ohm bypass: 7500 || 250 = 241.935 ohm,
    # (241.935 + 600) x 100 uA + 0.45 = 0.53419 V
    assert design.vdd_min_bypassed(7500, 250, 200e-6, 100e-6, 0.3, 0.15, r_select=600) == \
        pytest.approx(0.53419, abs=1e-5)
    with pytest.raises(ValueError, match="R_select must be positive"):
        design.vdd_min_bypassed(7500, 250, 200e-6, 100e-6, 0.3, 0.15, r_select=-600)


def test_icmr():
    low, high = design.icmr(1.2, 0.3, 0.15, 0.5, 0.55, -0.4, 7500, 250, 200e-6, 100e-6)
    assert high == pytest.approx(0.35)
    assert low == pytest.approx(0.1)

    # Let the string drop set ICMR- with a large current
    low, _ = design.icmr(1.2, 0.3, 0.15, 0.5, 0.55, 0.4, 7500, 250, 2.1e-3, 100e-6)
    assert low == pytest.approx(491.935 * 2e-3 + 0.15 - 0.55, abs=1e-5)
    low, _ = design.icmr(1.2, 0.3, 0.15, 0.5, 0.55, 0.4, 7500, 250, 2.1e-3, 100e-6, r_select=600)
    assert low == pytest.approx(841.935 * 2e-3 + 0.15 - 0.55, abs=1e-5)


def test_reversed_string_current_raises():
    with pytest.raises(ValueError, match="below I_B2"):
        design.vdd_min_bypassed(7500, 250, 90e-6, 100e-6, 0.3, 0.15)


# Window of node S

def _corner_at(width):
    # VDD that leaves exactly the given window with VOLTS
    return VOLTS["v_gs1"] + VOLTS["dv_m3"] + VOLTS["dv_ib1"] + width


def test_code0_just_short_and_just_met():
    # Code 0 runs on the code-1 tap behind the attenuator, so S swings as at code 1
    swing = design.s_swing(-6.0, 0.2)
    assert swing == pytest.approx(0.2, abs=0.001)

    # S at the centre of its window, which is then exactly as wide as the room
    for offset, met in ((-1e-4, False), (1e-4, True)):
        corners = {"tt": _corner_at(swing + offset)}
        window = design.corner_window("tt", corners, {"tt": VOLTS})
        centre = (window.floor + window.ceiling) / 2 - window.v_sg3
        code0, code1 = design.code_swings(window, centre, 0.2)[:2]
        assert (code0.code, code1.code) == (0, 1)
        assert code0.swing == pytest.approx(swing)
        assert code0.met is met and code1.met is met
        assert code0.margin == pytest.approx(offset, abs=1e-9)


def test_code0_without_code1_raises():
    window = design.corner_window("tt", {"tt": 1.2}, {"tt": VOLTS})
    with pytest.raises(ValueError, match="needs the nominal gain of code 1"):
        design.code_swings(window, 0.2, 0.2, {0: -12.0, 2: 0.0})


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


# Operating points of the op bench

def test_read_op_good_file():
    op = design.read_op(CASES / "good.txt", CORNERS)
    assert list(op) == ["tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]
    for points in op.values():
        assert list(points) == [0, 1, 2, 3, 4]
        for values in points.values():
            assert list(values) == list(design.OP_KEYS)
    assert len(design.OP_KEYS) == 82
    assert op["tt"][1]["vcm_out"] == 0.17751
    assert op["tt"][2]["i_by2"] == -0.9
    assert op["slow_cold"][4]["sat_m1"] == -0.01
    assert op["fast_hot"][3]["r_sw1"] == 1.8e11


def test_op_device_volts_against_hand_calculation():
    # slow_cold: dV_M1 is M1 and its cascode, 0.11 + 0.11 V, at every code of good.txt
    op = design.read_op(CASES / "good.txt", CORNERS)
    volts = design.op_device_volts(op)
    assert volts["slow_cold"] == pytest.approx(
        {"dv_ib1": 0.13, "dv_m3": 0.12, "dv_m1": 0.22, "v_gs1": 0.46, "v_sg3": 0.64})
    assert design.op_device_volts(op, 4) == volts
    with pytest.raises(ValueError, match="no operating point for corner tt at code 0"):
        design.op_device_volts(design.read_op(CASES / "two.txt", TWO_CORNERS, TWO_CODES), 0)


@pytest.mark.parametrize("name, message", [
    ("missing_corner.txt", "no operating point for corner slow_cold"),
    ("missing_code.txt", "corner slow_cold lacks code 4"),
    ("twice.txt", "line 4: corner tt code 1 is given twice"),
    ("missing_key.txt", "corner slow_cold code 4 lacks g_m3"),
    ("unit_in_value.txt", "v_s=0.78V of corner slow_cold code=1.0 is not a finite number"),
    ("nan_value.txt", "vd3_per_vgs3=nan of corner slow_cold code=1.0 is not a finite number"),
    ("infinite_value.txt", "g_m1=1e999 of corner slow_cold code=4.0 is not a finite number"),
    ("duplicate_key.txt", "v_s of corner tt code=1.0 is given twice"),
    ("stray_line.txt", "line 3: cannot parse 'Warning: op did not converge"),
    ("truncated.txt", "'vcm_out' of corner slow_cold code=4.0 is not key=value"),
    ("no_colon.txt", "line 4: cannot parse 'op slow_cold code=1.0 vcm_in"),
    ("unknown_corner.txt", "line 6: unknown corner 'typical'"),
    ("empty_item.txt", "'' of corner slow_cold code=1.0 is not key=value"),
    ("cut_short.txt", "'v_dsat_m1c=0.13 and 50 more' of corner tt code=1.0 is not key=value"),
    ("no_code.txt", "line 2: corner tt needs the parameters code, got none"),
    ("unknown_code.txt", "line 4: code=5 of corner tt is not one of the codes 1, 4"),
    ("fractional_code.txt", "line 4: code=1.5 of corner tt is not one of the codes 1, 4"),
    ("extra_parameter.txt", "corner tt needs the parameters code, got vdd=1.2 code=1"),
    ("code_twice.txt", "line 2: code of corner tt is given twice"),
    ("loop_line.txt", "line 6: cannot parse 'loop tt: a_follower=34.894"),
])
def test_bad_op_file_raises(name, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        design.read_op(CASES / name, TWO_CORNERS, TWO_CODES)


def test_op_file_needs_every_code():
    assert list(design.read_op(CASES / "two.txt", TWO_CORNERS, TWO_CODES)["tt"]) == [1, 4]
    with pytest.raises(ValueError, match="corner tt lacks code 0, 2, 3"):
        design.read_op(CASES / "two.txt", TWO_CORNERS)


def test_missing_op_file_raises(tmp_path):
    with pytest.raises(ValueError, match="op printout .* not found; make op writes it"):
        design.read_op(tmp_path / "op.txt", TWO_CORNERS)
    with pytest.raises(ValueError, match="corners are missing"):
        design.read_op(CASES / "pair.txt", None)


def test_comment_only_op_file_raises():
    with pytest.raises(ValueError, match="no operating point for corner tt, slow_cold"):
        design.read_op(CASES / "comment_only.txt", TWO_CORNERS, TWO_CODES)


def test_extra_op_key_is_read_and_kept():
    op = design.read_op(CASES / "extra_key.txt", TWO_CORNERS, TWO_CODES)
    plain = design.read_op(CASES / "two.txt", TWO_CORNERS, TWO_CODES)
    assert list(op["slow_cold"][4]) == list(design.OP_KEYS) + ["v_d3"]
    assert op["slow_cold"][4]["v_d3"] == 0.46
    assert op["tt"] == plain["tt"]


# Loop and ac printouts

def test_read_loop_good_file():
    loop = design.read_loop(PRINTOUTS / "loop_good.txt", CORNERS)
    assert list(loop) == list(CORNERS)
    assert loop["slow_cold"]["a_follower"] == 71.5
    assert list(loop["tt"]) == list(design.LOOP_KEYS)


@pytest.mark.parametrize("name, message", [
    ("loop_missing_corner.txt", "has no loop figures for corner slow_cold"),
    ("loop_twice.txt", "line 4: corner tt is given twice"),
    ("loop_missing_key.txt", "corner slow_cold lacks pm_cm_deg"),
    ("loop_parameter.txt", "line 2: corner tt takes no parameters"),
    ("loop_zero_a.txt", "a_follower of corner slow_cold in"),
    ("loop_nan.txt", "a_dm=nan of corner tt is not a finite number"),
    ("loop_unknown_corner.txt", "line 4: unknown corner 'typical'"),
    ("loop_truncated.txt", "corner slow_cold lacks fc_dm_mhz, fc_cm_mhz, pm_dm_deg, pm_cm_deg"),
])
def test_bad_loop_file_raises(name, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        design.read_loop(PRINTOUTS / name, TWO_CORNERS)


def test_missing_loop_file_raises(tmp_path):
    with pytest.raises(ValueError, match="loop printout .* not found; make loop writes it"):
        design.read_loop(tmp_path / "loop.txt", TWO_CORNERS)
    with pytest.raises(ValueError, match="cannot parse 'op tt code=1.0"):
        design.read_loop(CASES / "two.txt", TWO_CORNERS)


def test_read_ac_good_file():
    ac = design.read_ac(PRINTOUTS / "ac_good.txt")
    assert list(ac) == [0, 1, 2, 3, 4]
    assert ac[1]["g10"] == -5.9 and ac[4]["gain_error_db"] == -0.45


@pytest.mark.parametrize("name, message", [
    ("ac_missing_code.txt", "has no gain for code 3"),
    ("ac_truncated.txt", "line 4: 'gain_e' of corner tt cload=2e-13 code=2 is not key=value"),
    ("ac_cload.txt", "line 6: cload=1e-13 is not the 2e-13 F of the gain row"),
    ("ac_corner.txt", "line 6: corner 'slow_hot' is not tt, the corner of the gain check"),
    ("ac_inconsistent.txt", "line 3: g10=-5.9 is +0.1000 dB from code 1's nominal gain, but gain_error_db=0.2"),
    ("ac_twice.txt", "line 7: code 1 is given twice"),
    ("ac_no_g10.txt", "code 0 lacks g10"),
    ("ac_no_cload.txt", "line 5: corner tt needs the parameters cload, code, got code=3"),
])
def test_bad_ac_file_raises(name, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        design.read_ac(PRINTOUTS / name)


def test_missing_ac_file_raises(tmp_path):
    with pytest.raises(ValueError, match="ac printout .* not found; make gain writes it"):
        design.read_ac(tmp_path / "ac_tt.txt")


# Rest margins and switch currents

def margins(**codes):
    """Operating points {code: {sat_DEVICE: value}} from code_N={device: value}."""
    return {int(name.split("_")[1]): {f"sat_{device}": value for device, value in devices.items()}
            for name, devices in codes.items()}


@pytest.mark.parametrize("reverse", [False, True])
def test_least_rest_margin_either_order(reverse):
    # m1 at code 1 is 0.05 V, the least; m3 at code 0 is 0.1 V
    points = margins(code_0={"m3": 0.1, "m1": 0.2}, code_1={"m3": 0.15, "m1": 0.05})
    devices = ("m1", "m3") if reverse else ("m3", "m1")
    if reverse:
        points = dict(reversed(list(points.items())))
    assert design.least_rest_margin(points, devices) == (0.05, (("m1", 1),))

    # The other way round, m3 at code 0 is the least
    points = margins(code_0={"m3": 0.04, "m1": 0.2}, code_1={"m3": 0.15, "m1": 0.05})
    assert design.least_rest_margin(points, devices) == (0.04, (("m3", 0),))


@pytest.mark.parametrize("gap, named", [(0.9e-6, (("m3", 0), ("m1", 1))), (1.1e-6, (("m1", 1),))])
def test_least_rest_margin_ties_within_1_uv(gap, named):
    points = margins(code_0={"m3": 0.05 + gap, "m1": 0.2}, code_1={"m3": 0.15, "m1": 0.05})
    least, where = design.least_rest_margin(points, ("m3", "m1"))
    assert least == pytest.approx(0.05) and where == named


def test_least_rest_margin_negative_and_missing():
    points = margins(code_0={"m3": -0.02, "m1": 0.2}, code_4={"m3": 0.15, "m1": 0.05})
    assert design.least_rest_margin(points, ("m3", "m1")) == (-0.02, (("m3", 0),))
    with pytest.raises(ValueError, match="the operating point at code 0 lacks sat_m8"):
        design.least_rest_margin(points, ("m3", "m1", "m8"))
    with pytest.raises(ValueError, match="no operating points given"):
        design.least_rest_margin({})


def currents(**codes):
    return {int(name.split("_")[1]): {f"i_{switch}": value for switch, value in switches.items()}
            for name, switches in codes.items()}


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_switch_current_either_order(reverse):
    # Code 1 turns on sw1 alone and code 2 turns on sw2 and by2. sw2 carries 9 uA at code 1, where
    # it is off, so it does not count.
    points = currents(code_1={"sw1": -0.3, "sw2": 9.0}, code_2={"sw1": 9.0, "sw2": 0.2, "by2": 0.29})
    if reverse:
        points = dict(reversed(list(points.items())))
    assert design.largest_switch_current(points) == (0.3, (("sw1", 1),))

    points = currents(code_1={"sw1": -0.3, "sw2": 9.0}, code_2={"sw1": 9.0, "sw2": 0.2, "by2": -0.31})
    if reverse:
        points = dict(reversed(list(points.items())))
    assert design.largest_switch_current(points) == (0.31, (("by2", 2),))


@pytest.mark.parametrize("gap, named", [(0.9e-6, (("sw1", 0), ("sw4", 4))), (1.1e-6, (("sw4", 4),))])
def test_largest_switch_current_ties_within_1_pa(gap, named):
    # Currents are in uA, so TIE_UA is 1 pA. Code 0 runs on sw1 as code 1 does.
    points = currents(code_0={"sw1": 0.5 - gap}, code_4={"sw4": 0.5, "by4": 0.1})
    current, where = design.largest_switch_current(points)
    assert current == pytest.approx(0.5) and where == named


def test_largest_switch_current_needs_the_on_switches():
    with pytest.raises(ValueError, match="the operating point at code 3 lacks i_by3"):
        design.largest_switch_current(currents(code_3={"sw3": 0.2}))


# Equation against the ac bench

def test_string_gains_against_hand_calculation():
    # tt of good.txt and loop_good.txt on the drawn string, 2, 4, 8 and 17 units from the centre.
    # Code 1: R_c = 17 units = 3386.82 ohm, D = 11.905 + 3386.82 x 61/60 = 3455.17 ohm, so
    # G = 1593.80 x (289.421 + 30) uS = 0.50909, -5.864 dB.
    # Code 0 is code 1 behind the 0.5 of the attenuator, -5.864 - 6.021 = -11.885 dB.
    # Code 2: R_c = 8 units = 1593.80 ohm and R_byp = 150 || 9 units = 150 || 1793.02 = 138.42 ohm,
    # which adds 138.42/56 = 2.472 ohm. D = 11.905 + 1620.36 + 2.472 = 1634.74 ohm, so
    # G = 1593.80 x (611.72 + 30) uS = 1.02276, +0.196 dB.
    # Code 4: R_c = 2 units = 398.45 ohm and R_byp = 150 || 2988.37 = 142.83 ohm, so
    # D = 405.09 + 11.905 + 2.551 = 419.55 ohm and G = 1593.80 x 2413.53 uS = 3.84668, 11.702 dB.
    op, loop = read_cases()
    gains = {row.code: row for row in design.string_gains([2, 2, 4, 9], design.measured(op, loop, "tt"))}
    assert gains[1].gain_db == pytest.approx(-5.864, abs=1e-3)
    assert gains[0].gain_db == pytest.approx(-11.885, abs=1e-3) and gains[0].ratio == 0.5
    assert gains[0].r_c == gains[1].r_c == pytest.approx(3386.82, abs=0.01)
    assert gains[2].r_byp == pytest.approx(138.42, abs=0.01)
    assert gains[2].gain_db == pytest.approx(0.196, abs=1e-3)
    assert gains[4].r_byp == pytest.approx(142.83, abs=0.01)
    assert gains[4].gain_db == pytest.approx(11.702, abs=1e-3)
    assert gains[4].error_db == pytest.approx(-0.298, abs=1e-3)


def op_changed_at(tmp_path, code, key, factor):
    """good.txt with one value of the tt line of one code scaled, read back through read_op()."""
    lines = (CASES / "good.txt").read_text().splitlines()
    prefix = f"op tt code={code}.0: "
    found = [index for index, line in enumerate(lines) if line.startswith(prefix)]
    assert len(found) == 1, f"{len(found)} tt lines of code {code} in good.txt"
    line = lines[found[0]]
    value = re.search(rf"\b{key}=([^,]+)", line)
    assert value, f"no {key} on the tt line of code {code}"
    scaled = float(value.group(1)) * factor
    lines[found[0]] = line[:value.start(1)] + f"{scaled:.9g}" + line[value.end(1):]
    print(f"tt code {code}: {key} {value.group(1)} -> {scaled:.9g}", flush=True)
    path = tmp_path / "op.txt"
    path.write_text("\n".join(lines) + "\n")
    return design.read_op(path, CORNERS)


def gains_of(op):
    loop = design.read_loop(PRINTOUTS / "loop_good.txt", CORNERS)
    gains = design.string_gains([2, 2, 4, 9], design.measured(op, loop, "tt"))
    for row in gains:
        print(f"code {row.code}: {row.gain_db:+.4f} dB", flush=True)
    return {row.code: row.gain_db for row in gains}


@pytest.mark.parametrize("changed", [0, 1])
def test_doubled_copy_ratio_moves_its_own_code_only(tmp_path, changed):
    # Code 0 shares the tap of code 1 but reads its own line of the op printout, so twice the copy
    # ratio at one of the two codes adds 20 log10(2) = 6.0206 dB there and nothing at any other code
    before = gains_of(read_cases()[0])
    after = gains_of(op_changed_at(tmp_path, changed, "k_copy_ss", 2.0))
    assert after[changed] - before[changed] == pytest.approx(6.0206, abs=1e-4)
    for code in before:
        if code != changed:
            assert after[code] == before[code], f"code {code} moved with code {changed}"


@pytest.mark.parametrize("key, factor, code_0_db", [
    # g_m1 of 0.7 mS: D = 1/(0.7 mS x 60) + 3386.82 x 61/60 = 23.810 + 3443.27 = 3467.08 ohm, so
    # G = 0.5 x 1593.80 x (288.427 + 30) uS = 0.253754, -11.912 dB
    ("g_m1", 0.5, -11.912),
    # g_src of 60 uS: G = 0.5 x 1593.80 x (289.421 + 60) uS = 0.278454, -11.105 dB
    ("g_src", 2.0, -11.105),
    # g_ds8 of 20 uS: k_copy = 1.01593797/(1 + 1593.80 x 20 uS) = 0.984554, -0.135 dB on -11.885 dB
    ("g_ds8", 2.0, -12.020),
])
def test_code_0_takes_its_own_measured_values(tmp_path, key, factor, code_0_db):
    # Code 1 stays at -5.864 dB (test_string_gains_against_hand_calculation)
    gains = gains_of(op_changed_at(tmp_path, 0, key, factor))
    assert gains[0] == pytest.approx(code_0_db, abs=1e-3)
    assert gains[1] == pytest.approx(-5.864, abs=1e-3)


@pytest.mark.parametrize("units, message", [
    ([2, 2, 4], "a string needs 4 segments"),
    ([2, 0, 4, 9], "a string needs 4 segments"),
    ([2, 2.5, 4, 9], "a string needs 4 segments"),
    (None, "a string needs 4 segments"),
])
def test_string_gains_refuse_a_bad_string(units, message):
    op, loop = read_cases()
    with pytest.raises(ValueError, match=message):
        design.string_gains(units, design.measured(op, loop, "tt"))


def test_string_gains_need_every_code():
    op, loop = read_cases()
    del op["tt"][0]
    with pytest.raises(ValueError, match="no measured values at code 0 of corner tt"):
        design.string_gains([2, 2, 4, 9], design.measured(op, loop, "tt"))
    with pytest.raises(ValueError, match="r_by3 at tt code 3 is missing"):
        design.measured({"tt": {code: {**op["tt"][1], "r_by3": None} for code in range(5)}}, loop, "tt")


def equation_against_bench(op_path, loop_path, ac_path):
    op = design.read_op(op_path, CORNERS)
    loop = design.read_loop(loop_path, CORNERS)
    gains = design.string_gains(design.half_string_units(), design.measured(op, loop, "tt"))
    rows = {row.code: row for row in design.against_bench(gains, design.read_ac(ac_path))}
    for row in rows.values():
        print(f"code {row.code}: equation {row.equation_db:+.3f} dB, bench {row.bench_db:+.3f} dB, "
              f"error {row.error_db:+.3f} dB")
    return rows


# Code 1 runs on the outer tap with no bypass switch and no attenuator, so only g_m1, A, R_c,
# k_copy and g_src enter the gain there. It tests the equation itself.
BENCH_CODE = 1

def test_equation_holds_the_bench_at_code_1():
    rows = equation_against_bench(ROOT / design.OP_FILE, ROOT / design.LOOP_FILE, ROOT / design.AC_FILE)
    assert rows[BENCH_CODE].met(0.1), f"equation less bench {rows[BENCH_CODE].error_db:+.3f} dB"


@pytest.mark.parametrize("name, error, met", [
    ("ac_within_above.txt", -0.0998, True), ("ac_past_above.txt", -0.1002, False),
    ("ac_within_below.txt", 0.0998, True), ("ac_past_below.txt", 0.1002, False),
])
def test_equation_against_bench_at_0_1_db(name, error, met):
    # The equation gives -5.864062 dB at code 1, and each case puts the bench 0.0998 or 0.1002 dB
    # above or below it, rounded to five digits as the printout writes it
    rows = equation_against_bench(CASES / "good.txt", PRINTOUTS / "loop_good.txt", PRINTOUTS / name)
    assert rows[BENCH_CODE].error_db == pytest.approx(error, abs=1e-4)
    assert rows[BENCH_CODE].met(0.1) is met


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "not found; make gain writes it"),
    ("ac_truncated.txt", "is not key=value"),
    ("ac_missing_code.txt", "has no gain for code 3"),
])
def test_equation_against_a_missing_or_garbled_ac_printout(name, message):
    with pytest.raises(ValueError, match=message):
        equation_against_bench(CASES / "good.txt", PRINTOUTS / "loop_good.txt", PRINTOUTS / name)


def test_against_bench_needs_every_code():
    op, loop = read_cases()
    gains = design.string_gains([2, 2, 4, 9], design.measured(op, loop, "tt"))
    ac = design.read_ac(PRINTOUTS / "ac_good.txt")
    del ac[2]
    with pytest.raises(ValueError, match="the ac bench has no gain for code 2"):
        design.against_bench(gains, ac)
    with pytest.raises(ValueError, match="ac gains are missing"):
        design.against_bench(gains, None)


# Window of node S through the op printout

def _pair_windows(name, order):
    corners = {corner: TWO_CORNERS[corner] for corner in order}
    op = design.read_op(CASES / name, corners, PAIR_CODES)
    return op, design.corner_windows(corners, design.op_device_volts(op))


@pytest.mark.parametrize("order", [("tt", "slow_cold"), ("slow_cold", "tt")])
@pytest.mark.parametrize("name", ["pair.txt", "pair_reversed.txt"])
def test_worst_corner_through_read_op(name, order):
    # tt: S from 0.39771 + 0.15 = 0.54771 V to 1.2 - 0.155 = 1.045 V, 497.29 mV wide.
    # slow_cold: S from 0.46 + 0.12 = 0.58 V to 1.08 - 0.13 = 0.95 V, 370 mV wide.
    op, windows = _pair_windows(name, order)
    assert [window.corner for window in windows] == list(order)
    width, worst = design.worst_corners(windows)
    assert worst == ("slow_cold",)
    assert width == pytest.approx(0.370)

    # Code-1 swing 0.1 / 10^(-6/20) = 0.19953 Vpp, 99.763 mV a side. tt: 706.90 - 99.763 - 547.71
    # = 59.43 mV below. slow_cold: 950 - 780 - 99.763 = 70.24 mV above.
    rooms = {room.corner: room for room in design.op_rooms(windows, op, 0.2)}
    assert rooms["tt"].below == pytest.approx(0.059427, abs=1e-6)
    assert rooms["tt"].above == pytest.approx(0.238337, abs=1e-6)
    assert rooms["slow_cold"].below == pytest.approx(0.100237, abs=1e-6)
    assert rooms["slow_cold"].above == pytest.approx(0.070237, abs=1e-6)
    least, tight = design.least_room(rooms.values())
    assert tight == ("tt",)
    assert least == pytest.approx(0.059427, abs=1e-6)


@pytest.mark.parametrize("order", [("tt", "slow_cold"), ("slow_cold", "tt")])
@pytest.mark.parametrize("name", ["tie.txt", "tie_reversed.txt"])
def test_tied_corners_through_read_op(name, order):
    # tt: 0.55 to 0.95 V, slow_cold: 0.58 to 0.98 V, both 0.40 V wide. S sits at the centre of
    # each, 0.75 and 0.78 V, so both have 200 - 99.763 = 100.24 mV of room a side.
    op, windows = _pair_windows(name, order)
    width, worst = design.worst_corners(windows)
    assert worst == order
    assert width == pytest.approx(0.40)
    least, tight = design.least_room(design.op_rooms(windows, op, 0.2))
    assert tight == order
    assert least == pytest.approx(0.100237, abs=1e-6)


@pytest.mark.parametrize("order", [("tt", "slow_cold"), ("slow_cold", "tt")])
def test_least_room_either_order(order):
    def room(corner, below, above):
        return design.OpRoom(corner, 0.5, 1.0, 0.75, 0.15, 0.2, below, above)

    # slow_cold is tighter above than tt is below, by 2 uV, then by 0.5 uV
    for gap, named in ((2e-6, ("slow_cold",)), (0.5e-6, order)):
        rooms = {"tt": room("tt", 0.05, 0.2), "slow_cold": room("slow_cold", 0.3, 0.05 - gap)}
        least, tight = design.least_room([rooms[name] for name in order])
        assert tight == named, gap
        assert least == pytest.approx(0.05 - gap)


def test_op_rooms_of_code_0_match_code_1():
    op, windows = _pair_windows("pair.txt", ("tt", "slow_cold"))
    assert design.op_rooms(windows, op, 0.2, code=0) == design.op_rooms(windows, op, 0.2, code=1)

    # Code 4 swings S by 0.1 / 3.981 / 2 = 12.56 mV a side, so tt has 706.90 - 12.56 - 547.71
    # = 146.63 mV below
    tt = design.op_rooms(windows, op, 0.2, code=4)[0]
    assert tt.below == pytest.approx(0.146631, abs=1e-6)


def test_op_rooms_need_every_corner_and_code():
    op, windows = _pair_windows("pair.txt", ("tt", "slow_cold"))
    with pytest.raises(ValueError, match="no operating point for corner slow_cold"):
        design.op_rooms(windows, {"tt": op["tt"]}, 0.2)
    with pytest.raises(ValueError, match="no operating point for corner tt at code 3"):
        design.op_rooms(windows, op, 0.2, code=3)
    with pytest.raises(ValueError, match="no corner windows"):
        design.op_rooms([], op, 0.2)
    with pytest.raises(ValueError, match="no operating-point rooms"):
        design.least_room([])


def test_windows_take_each_corner_own_switches():
    # At tt a 2 kohm select switch and a 100 ohm bypass across 3 kohm carry 300 - 100 = 200 uA:
    # (3000 || 100 + 2000) x 200 uA + 0.26 - 0.529 = 2096.77 x 200 uA - 0.269 = 0.15035 V, above
    # V_GS1 - |V_th3| = 0.39771 - 0.379 = 0.0187 V. slow_cold takes 3 kohm: 3096.77 x 200 uA
    # + 0.22 - 0.64 = 0.19935 V.
    op, _ = _pair_windows("pair.txt", ("tt", "slow_cold"))
    volts = design.op_device_volts(op)
    windows = design.corner_windows(TWO_CORNERS, volts, r_r=3000.0, r_sw=100.0, i_b1=300e-6, i_b2=100e-6,
                                    r_select={"tt": 2000.0, "slow_cold": 3000.0})
    assert windows[0].icmr_low == pytest.approx(0.15035, abs=1e-5)
    assert windows[1].icmr_low == pytest.approx(0.19935, abs=1e-5)
    with pytest.raises(ValueError, match="r_select has no value for corner slow_cold"):
        design.corner_windows(TWO_CORNERS, volts, r_r=3000.0, r_sw=100.0, i_b1=300e-6, i_b2=100e-6,
                              r_select={"tt": 2000.0})


# Printed tables

def run_design(*arguments):
    result = subprocess.run([sys.executable, "-m", "wangaincell.design", *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout)
    return result


CASE_FILES = ("--op", str(CASES / "good.txt"), "--loop", str(PRINTOUTS / "loop_good.txt"),
              "--ac", str(PRINTOUTS / "ac_good.txt"))


@pytest.fixture(scope="module")
def printed():
    result = run_design(*CASE_FILES)
    assert result.returncode == 0, result.stderr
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


def test_printed_measured_values_against_hand_calculation(printed):
    # tt: A = 60, r_3 = 60/1.5 mS = 40 kohm. mnr has the least margin, 0.05 V at every code, and
    # by2 carries -0.9 uA at code 2, more than any switch that is on. sw3 carries 5 uA at code 1,
    # where it is off, so it does not count.
    # slow_hot: m3 at code 3 alone, 0.02 V, and sw4 at code 4, 0.5 uA; r_3 = 48.3/1.5 mS.
    # slow_cold: mib2c at code 0 and m1 at code 4 tie at -0.01 V, and sw1 carries 0.4 uA at codes
    # 0 and 1, negative at code 0; r_3 = 71.5/1.9 mS = 37.63 kohm.
    # fast_cold: every device but mnr starts at 0.3 V and rises, so mib1 is the least at every
    # code; by4 at code 4 carries 0.3 uA.
    text = printed
    heading = "Measured values per corner"
    assert printed_row(text, heading, "tt")[1:] == ["60.00", "40.00", "1.4000", "1.5000", "1.0000", "30.00",
                                                    "0.0500", "mnr(0,1,2,3,4)", "0.9000", "by2(2)"]
    assert printed_row(text, heading, "slow_hot")[1:3] == ["48.30", "32.20"]
    assert printed_row(text, heading, "slow_hot")[7:] == ["0.0200", "m3(3)", "0.5000", "sw4(4)"]
    assert printed_row(text, heading, "slow_cold")[1:3] == ["71.50", "37.63"]
    assert printed_row(text, heading, "slow_cold")[7:] == ["-0.0100", "mib2c(0),m1(4)", "0.4000", "sw1(0,1)"]
    assert printed_row(text, heading, "fast_cold")[7:] == ["0.3000", "mib1(0,1,2,3,4)", "0.3000", "by4(4)"]
    assert printed_row(text, heading, "fast_hot")[7:] == ["0.3000", "mib1(0,1,2,3,4)", "0.3000", "sw2(2)"]


def test_printed_string_against_hand_calculation(printed):
    # The unit is 260 x 0.5/1.006 + 2 x 35 = 199.22 ohm and R_L = 8 units = 1593.80 ohm, with
    # 1/(g_m1·A) = 1/(1.4 mS x 60) = 11.905 ohm and g_src = 30 uS from the tt lines.
    # Code 1 has no bypass: 1/D = 314.461 - 30 = 284.461 uS, so R_c = (3515.42 - 11.905) x 60/61
    # = 3446.1 ohm, 1813.8 ohm past the exact code-2 tap. It is drawn as 17 units, 3386.8 ohm:
    # D = 11.905 + 3443.27 = 3455.17 ohm, G = 1593.80 x (289.421 + 30) uS = 0.50909, -5.864 dB.
    # Code 4 is drawn as 2 units, 398.45 ohm, with R_byp = 150 || 15 units = 150 || 2988.37
    # = 142.83 ohm and g_m1·r_3 = 56: D = 405.09 + 11.905 + 2.551 = 419.55 ohm, so
    # G = 1593.80 x (2383.53 + 30) uS = 3.84668, 11.702 dB.
    text = printed
    assert "R_L = 8 units = 1593.8 ohm, unit 1 x 0.5 um = 199.2 ohm" in text
    assert printed_row(text, "Degeneration string per half", "4")[1:] == \
        ["1.4000", "1.0000", "30.00", "40.00", "576.0", "150.0"]
    heading = "Taps from the centre outward"
    assert printed_row(text, heading, "1") == ["1", "-6", "3446.1", "1813.8", "1.1381", "9", "3387", "0.0",
                                               "+0.136"]
    row = printed_row(text, heading, "4")
    assert row[5:] == ["2", "398", "142.8", "-0.298"]
    assert "Segments from the tt values: 2, 2, 4, 9. gc6_half draws 2, 2, 4, 9" in text

    # The exact code-4 tap of 384.3 ohm meets 1/(10^0.6 / 1593.80 - 30 uS) = 405.210 ohm of
    # denominator: (61/60) x 384.35 + 11.905 + (150 || (3446.08 - 384.35)) / 56
    # = 390.75 + 11.905 + 2.555
    r_c = float(row[2])
    r_byp = 150 * (3446.08 - r_c) / (150 + 3446.08 - r_c)
    assert 61 / 60 * r_c + 1 / 0.084 + r_byp / 56 == pytest.approx(405.210, abs=0.1)


def test_printed_gain_against_the_bench(printed):
    # The equation gives -11.885, -5.864, +0.196, +5.936 and +11.702 dB at codes 0 to 4 on the
    # drawn string (test_string_gains_against_hand_calculation), and ac_good.txt has the bench at
    # -11.95, -5.90, 0.25, 6.10 and 11.55 dB. Code 3 is furthest off, -0.164 dB, and codes 0, 1
    # and 2 lie within 0.1 dB.
    text = printed
    heading = "Gain at tt by the equation"
    assert "Code 0 runs on the tap of code 1 behind the drawn attenuator of 0.5000" in text
    assert printed_row(text, heading, "0")[1:] == ["-12", "3386.8", "0.0", "-11.885", "+0.115", "3386.8",
                                                   "-11.885", "+0.115", "-11.950", "+0.065"]
    assert printed_row(text, heading, "1")[-2:] == ["-5.900", "+0.036"]
    assert printed_row(text, heading, "2")[-2:] == ["+0.250", "-0.054"]
    assert printed_row(text, heading, "3")[-2:] == ["+6.100", "-0.164"]
    assert printed_row(text, heading, "4")[1:6] == ["+12", "398.4", "142.8", "+11.702", "-0.298"]
    assert printed_row(text, heading, "4")[-2:] == ["+11.550", "+0.152"]
    assert "Equation less bench: -0.164 dB at worst, at code 3; 3 of 5 codes within 0.1 dB" in text


def test_printed_attenuator_against_hand_calculation(printed):
    # One rppd unit of 0.5 x 20 um is 260 x 20/0.506 + 2 x 35/0.5 = 10416.68 ohm, so R_A and R_B
    # are 10 units = 104.167 kohm each, 208.333 kohm in all against 100 x 1593.80 ohm = 159.380 kohm.
    # The ratio is 1/2, -6.021 dB.
    # cap_cmim fits 49 a + 28 p = 74.6 fF and 100 a + 40 p = 151.6 fF with a = 1.50095 fF/um^2
    # and p = 0.037619 fF/um. C_A = 1.50095 x 246.49 + 0.037619 x 62.8 = 372.33 fF and
    # C_B = 1.50095 x 196 + 0.037619 x 56 = 296.29 fF. C_A·R_A/R_B = 372.33 fF, so the gate
    # must add 76.04 fF. R_A || R_B = 52.083 kohm with 372.33 + 372.33 = 744.67 fF is 38.785 ns,
    # a corner of 4.104 MHz.
    text = printed
    assert "R_A 10 and R_B 10 rppd units of 0.5 x 20 um = 10416.7 ohm" in text
    assert "cap_cmim C_A 15.7 x 15.7 um and C_B 14 x 14 um" in text
    assert printed_row(text, "Attenuator per half as drawn", "10/10")[1:] == \
        ["104.17", "104.17", "208.33", "159.38", "-6.021", "372.3", "296.3", "76.0", "4.104"]


def test_cmim_fit_reproduces_the_kit():
    # ngspice at tt: 74.6 fF at 7 x 7 um and 151.6 fF at 10 x 10 um
    assert design.cmim_farads(7.0, 7.0) == pytest.approx(74.6e-15, rel=1e-9, abs=0)
    assert design.cmim_farads(10.0, 10.0) == pytest.approx(151.6e-15, rel=1e-9, abs=0)
    assert design.CMIM_AREA == pytest.approx(1.500952e-15, rel=1e-6, abs=0)
    assert design.CMIM_PERIMETER == pytest.approx(0.0376190e-15, rel=1e-5, abs=0)

    # A rectangle uses both sides: 1.50095 x 70 + 0.037619 x 34 = 106.35 fF
    assert design.cmim_farads(7.0, 10.0) == pytest.approx(106.346e-15, abs=1e-18)
    assert design.cmim_farads(10.0, 7.0) == design.cmim_farads(7.0, 10.0)


@pytest.mark.parametrize("w, l, message", [
    (None, 7.0, "width is missing"),
    (7.0, math.nan, "length is NaN"),
    (0.0, 7.0, "width must be positive"),
    (7.0, -7.0, "length must be positive"),
])
def test_cmim_bad_sizes_raise(w, l, message):
    with pytest.raises(ValueError, match=f"cap_cmim {message}"):
        design.cmim_farads(w, l)


def test_drawn_attenuator_compensates():
    # R_A and R_B are both 10 units, so the ratio is 0.5 and the gate must make up C_A - C_B
    att = design.drawn_attenuator()
    assert att.r_a * att.c_a == pytest.approx(att.r_b * att.c_b)
    assert att.ratio == 0.5
    assert att.c_a == pytest.approx(design.cmim_farads(15.7, 15.7), rel=1e-6, abs=0)
    assert att.c_b_drawn == pytest.approx(design.cmim_farads(14.0, 14.0), rel=1e-6, abs=0)
    assert att.c_gate == pytest.approx(att.c_a - att.c_b_drawn, rel=1e-6, abs=0)


@pytest.mark.parametrize("side, accepted", [(14.005, True), (14.0, False)])
def test_drawn_attenuator_without_room_for_the_gate_raises(monkeypatch, side, accepted):
    # With R_A = R_B the gate adds C_A - C_B, which is positive only for a C_A wider than the
    # 14 um of C_B. One 5 nm grid step wider gives 1.50095 x 0.14 + 0.150476 x 0.005 = 0.211 fF.
    monkeypatch.setattr(design.equations, "ATT_C_A_SIDE", side)
    if accepted:
        assert design.drawn_attenuator().c_gate == pytest.approx(0.2109e-15, abs=1e-19)
    else:
        with pytest.raises(ValueError, match="no gate capacitance compensates it"):
            design.drawn_attenuator()


def test_printed_supply_against_hand_calculation(printed):
    # R_r = 17 - 2 = 15 units = 2988.4 ohm, by4 is 150 ohm and sw4 576 ohm at tt code 4, and
    # dV_IB1 = 0.155 V and dV_M1 = 0.13 + 0.13 V from the op file.
    # Equation (5): (2988.4 + 576) x 100 uA + 0.415 = 0.771 V, and x 4 uA 0.429 V.
    # Equation (8): (2988.4 || 150 + 576) = 718.8 ohm, so 0.487 V and 0.418 V.
    # Equation (9): 0.155 + 0.15 + 0.39771 = 0.703 V.
    text = printed
    assert "drawn R_r = 2988.4 ohm, bypass 150.0 ohm, select 576.0 ohm" in text
    assert printed_row(text, "Minimum supply", "M1")[-4:] == ["100", "0.771", "0.487", "0.703"]
    assert printed_row(text, "Minimum supply", "4")[-4:] == ["4", "0.429", "0.418", "0.703"]


def test_printed_window_against_hand_calculation(printed):
    # slow_cold: S from 0.46 + 0.12 = 0.580 V to 1.08 - 0.13 = 0.950 V, input from 0.58 - 0.64
    # = -0.060 V to 0.310 V. VDD,min is 0.13 + 0.12 + 0.46 = 0.710 V. The highest input floor is
    # tt's, 0.54771 - 0.529 = 0.0187 V, and the lowest top slow_cold's, so
    # V_CM = (0.0187 + 0.310) / 2 = 0.164 V and S rests at 0.164 + 0.64 = 0.804 V at slow_cold.
    text = printed
    assert text.startswith("Measured values per corner")
    assert f"Device voltages from {CASES / 'good.txt'}, the op bench on the schematic at code 1" in text
    assert printed_row(text, "Device voltages from", "slow_cold")[1:] == \
        ["0.130", "0.120", "0.220", "0.460", "0.640"]
    row = printed_row(text, "Window of node S", "slow_cold")
    assert row == ["slow_cold", "1.08", "0.710", "0.580", "0.950", "-0.060", "0.310", "-0.060", "0.310",
                   "0.804"]
    assert "V_CM = 0.164 V at every corner" in text
    assert "Common V_CM: 0.164 V, worst-case margin +146 mV" in text
    assert "Shared input window: 0.019 V (set by tt) to 0.310 V (set by slow_cold)" in text
    assert "Worst corner: slow_cold (window of S 370 mV)" in text


def test_printed_swing_against_hand_calculation(printed):
    # 200 mVpp differential is 100 mVpp a side at the output, so S swings 0.1 / 10^(G/20):
    # 0.200, 0.100, 0.050 and 0.025 Vpp at codes 1 to 4, and code 0 swings as code 1. At
    # slow_cold S rests at 0.804 V, 0.1456 V under its 0.950 V ceiling, so the room is
    # 0.2913 V and the margins are 0.2913 less each swing.
    text = printed
    heading = "Swing at S per side"
    assert printed_row(text, heading, "swing")[1:] == ["0.200", "0.200", "0.100", "0.050", "0.025"]
    assert printed_row(text, heading, "slow_cold")[1:] == ["met", "+0.092", "met", "+0.092", "met", "+0.191",
                                                         "met", "+0.241", "met", "+0.266"]


def test_printed_operating_point_against_hand_calculation(printed):
    # Code 1 swings S by 99.76 mV a side. tt: 706.90 - 99.76 - 547.71 = 59.4 mV below and
    # 1045.00 - 706.90 - 99.76 = 238.3 mV above. slow_cold: 780 - 99.76 - 580 = 100.2 mV below
    # and 950 - 780 - 99.76 = 70.2 mV above.
    text = printed
    heading = "S at its operating point"
    assert "code-1 swing of 200 mVpp" in text
    assert printed_row(text, heading, "tt")[1:] == ["0.548", "1.045", "0.707", "0.178", "+0.059", "+0.238"]
    assert printed_row(text, heading, "slow_cold")[1:] == ["0.580", "0.950", "0.780", "0.140", "+0.100",
                                                         "+0.070"]
    assert "Least room at code 1: +59 mV at tt" in text


def test_missing_default_op_file_fails(monkeypatch, capsys):
    monkeypatch.setattr(design.printouts, "OP_FILE", Path("tests/cases/op/absent.txt"))
    with pytest.raises(ValueError, match="absent.txt not found; make op writes it"):
        design.main([])
    assert "Window of node S" not in capsys.readouterr().out


def test_printed_default_files(monkeypatch, capsys):
    monkeypatch.setattr(design.printouts, "OP_FILE", Path("tests/cases/op/good.txt"))
    monkeypatch.setattr(design.printouts, "LOOP_FILE", Path("tests/cases/printout/loop_good.txt"))
    monkeypatch.setattr(design.printouts, "AC_FILE", Path("tests/cases/printout/ac_good.txt"))
    assert design.main([]) == 0
    text = capsys.readouterr().out
    assert "Least room at code 1: +59 mV at tt" in text
    assert "Equation less bench: -0.164 dB at worst, at code 3" in text


def test_printed_committed_printouts():
    result = run_design()
    assert result.returncode == 0, result.stderr
    assert "gc6_half draws 2, 2, 4, 9" in result.stdout


@pytest.mark.parametrize("option, path, message", [
    ("--op", "absent.txt", "not found; make op writes it"),
    ("--loop", "absent.txt", "not found; make loop writes it"),
    ("--ac", "absent.txt", "not found; make gain writes it"),
    ("--op", str(CASES / "stray_line.txt"), "cannot parse"),
    ("--loop", str(PRINTOUTS / "loop_nan.txt"), "a_dm=nan of corner tt is not a finite number"),
    ("--ac", str(PRINTOUTS / "ac_truncated.txt"), "is not key=value"),
])
def test_missing_or_garbled_printout_fails_the_printout(tmp_path, option, path, message):
    arguments = dict(zip(CASE_FILES[::2], CASE_FILES[1::2]))
    arguments[option] = str(tmp_path / path) if path == "absent.txt" else path
    result = run_design(*[item for pair in arguments.items() for item in pair])
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout.count("Window of node S") == 0


# Bench constants

def test_common_inc_is_regenerated_byte_for_byte(tmp_path):
    target = tmp_path / "common.inc"
    result = run_design("--common", str(target))
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""
    committed = ROOT / "benches" / "common.inc"
    assert committed.exists(), "benches/common.inc is missing"
    assert target.read_bytes() == committed.read_bytes()
    assert target.read_text().splitlines()[0] == (
        "* Bench constants of gaincell6, written by python -m wangaincell.design --common "
        "benches/common.inc; do not edit")


def test_follower_corner_and_resistor():
    # 1/(2 pi x 5 kohm x 32 uF) = 0.9947 Hz
    assert design.follower_corner_hz() == pytest.approx(0.9947, abs=1e-4)
    assert design.follower_corner_hz() < 1.0
    assert 1e3 <= design.R_FOLLOW <= 20e3
    with pytest.raises(ValueError, match="C_follow must be positive"):
        design.follower_corner_hz(5e3, 0.0)


@pytest.mark.parametrize("scale, accepted", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_follower_at_1_hz(monkeypatch, scale, accepted):
    # 5 kohm with 1/(2 pi x 5 kohm x 1 Hz) = 31.831 uF puts the corner at 1 Hz
    monkeypatch.setattr(design.report, "C_FOLLOW", 1 / (2 * math.pi * 5e3 * scale))
    if accepted:
        assert "cfollow=31.831" in design.common_text()
    else:
        with pytest.raises(ValueError, match="is not below 1 Hz"):
            design.common_text()


def test_uneven_gain_steps_are_refused(monkeypatch):
    monkeypatch.setattr(design.equations, "NOMINAL_GAIN_DB", {0: -12.0, 1: -6.0, 2: 0.0, 3: 6.0, 4: 11.0})
    with pytest.raises(ValueError, match="do not step evenly"):
        design.common_text()


COMMON_DECK = """common.inc in ngspice
.include {common}
IP 0 OUTP DC 100u AC 1
RP OUTP 0 2k
IN 0 OUTN DC 50u AC 1
RN OUTN 0 2k
XF OUTP OUTN VCM gc6_cmfollow
VG G 0 {{nominal_db(4)}}
.control
op
print v(vcm) v(g)
ac lin 1 {corner} {corner}
print vm(vcm)
.endc
.end
"""


def test_common_inc_runs_in_ngspice(tmp_path):
    # 100 uA and 50 uA into 2 kohm put OUTP at 0.2 V and OUTN at 0.1 V, so VCM is 0.15 V. The AC
    # current of 1 A into each gives 2 kV at both, which the follower passes as 2 kV / sqrt(2)
    # = 1414.2 V at its corner. nominal_db(4) is -12 + 6 x 4 = 12.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "common.sp"
    deck.write_text(COMMON_DECK.format(common=ROOT / "benches" / "common.inc",
                                       corner=design.follower_corner_hz()))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120,
                         cwd=tmp_path, env=dict(os.environ, OMP_NUM_THREADS="1"))
    print(run.stdout)
    found = {name: float(value) for name, value in re.findall(r"^(v\(\w+\)|vm\(\w+\)) = (\S+)",
                                                              run.stdout, re.M)}
    assert run.returncode == 0, run.stderr
    assert found["v(vcm)"] == pytest.approx(0.15, abs=1e-9)
    assert found["v(g)"] == pytest.approx(12.0)
    assert found["vm(vcm)"] == pytest.approx(2000 / math.sqrt(2), rel=1e-4)
