"""Gain cell design equations."""

import argparse
import math
import numbers
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

PROJECT_ROOT = Path(__file__).resolve().parents[1]
LIMITS_FILE = Path("signoff/gaincell6.limits.toml")
OP_FILE = Path("benches/op.txt")
LOOP_FILE = Path("benches/loop.txt")
AC_FILE = Path("benches/ac_tt.txt")
COMMON_FILE = Path("benches/common.inc")

# Codes and nominal gains
NOMINAL_GAIN_DB = {0: -12.0, 1: -6.0, 2: 0.0, 3: 6.0, 4: 12.0}

# Codes 1 to 4 each pick a tap. Code 0 runs on the tap of code 1 behind the attenuator.
STRING_CODES = (1, 2, 3, 4)
ATTENUATED_CODE = 0
ATTENUATED_TAP = 1

# String unit in rppd, um, and R_L in string units
UNIT_W = 1.0
UNIT_L = 0.5
R_L_UNITS = 8

# Segments of one half string in gc6_half, centre outward (taps T4, T3, T2 and S)
DRAWN_STRING_UNITS = (2, 2, 4, 9)

# rppd model constants at the typical corner (sheet ohm/sq, head ohm*m, width bias m)
RPPD_SHEET = 260.0
RPPD_HEAD = 35e-6
RPPD_WIDTH_BIAS = 0.006e-6

# R_A + R_B of each half of the attenuator, in R_L of the driving cell
ATTENUATOR_MIN_LOAD = 100.0

# Attenuator of gc6_att as drawn: rppd units of R_A and R_B, and cap_cmim sides in um
ATT_UNIT_W = 0.5
ATT_UNIT_L = 20.0
ATT_UNITS_A = 10
ATT_UNITS_B = 10
ATT_C_A_SIDE = 15.7
ATT_C_B_SIDE = 14.0

# cap_cmim of the kit in ngspice at the typical corner, square side in um and farads
CMIM_SQUARES = ((7.0, 74.6e-15), (10.0, 151.6e-15))

# Bench constants of benches/common.inc
IBIAS = 10e-6
R_FOLLOW = 5e3
C_FOLLOW = 32e-6
FOLLOW_CORNER_MAX_HZ = 1.0

# Device voltages at each corner
DEVICE_KEYS = ("dv_ib1", "dv_m3", "dv_m1", "v_gs1", "v_sg3")

# Devices of half P and of the bias whose saturation margins the op bench prints
HALF_DEVICES = ("mib1", "mit", "m3", "m7", "m8", "mib2c", "mib2", "m1", "m1c", "m1a", "m1ac")
BIAS_DEVICES = ("mpd", "mpb1", "mpb2", "mpb3", "mb0", "mb1", "mnrc", "mnr", "mf", "mr1", "mrc")

# Select and bypass switches of half P, and the ones that each code turns on
SWITCHES = ("sw1", "sw2", "sw3", "sw4", "by2", "by3", "by4")
SELECT_SWITCH = {0: "sw1", 1: "sw1", 2: "sw2", 3: "sw3", 4: "sw4"}
BYPASS_SWITCH = {2: "by2", 3: "by3", 4: "by4"}

# Keys of each line of benches/op.txt, one line per corner and code
OP_KEYS = (("vcm_in", "vcm_out", "v_s", "v_gs1", "v_sg3", "v_dsat_ib1", "v_sd_ib1", "v_dsat_mit",
            "v_sd_mit", "v_dsat_m3", "v_sd_m3", "v_dsat_m1", "v_dsat_m1c", "g_m1", "g_m3", "g_src",
            "i_m1", "k_copy", "k_copy_ss", "g_ds8", "g_ds3", "g_sink", "a_hand", "vd3_per_vgs3")
           + tuple(f"sat_{device}" for device in HALF_DEVICES + BIAS_DEVICES)
           + tuple(f"{peak}_{device}" for peak in ("neg", "pos") for device in HALF_DEVICES)
           + tuple(f"{kind}_{switch}" for kind in ("i", "r") for switch in SWITCHES))

# Keys of each line of benches/loop.txt, one line per corner
LOOP_KEYS = ("a_follower", "a_dm", "a_cm", "fc_dm_mhz", "fc_cm_mhz", "pm_dm_deg", "pm_cm_deg",
             "a_bias", "fc_bias_mhz", "pm_bias_deg")

# Lines of benches/ac_tt.txt: the typical corner at the load of the gain_error row
AC_CORNER = "tt"
AC_CLOAD = 0.2e-12
AC_KEYS = ("g10", "gain_error_db")

# g10 less its nominal gain may differ from gain_error_db by the rounding of both
AC_ROUNDING_DB = 2e-3

# Equation and bench must agree this closely at the code that the tests hold them to
EQUATION_BENCH_DB = 0.1


def _number(name, value, *, zero=False, infinite=False, signed=False):
    if value is None:
        raise ValueError(f"{name} is missing (None)")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if math.isnan(value):
        raise ValueError(f"{name} is NaN")
    if math.isinf(value) and not infinite:
        raise ValueError(f"{name} must be finite, got {value}")
    if signed:
        return value
    if value < 0 or (value == 0 and not zero):
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _db(ratio):
    return 20.0 * math.log10(ratio)


def rppd_ohms(w_um, l_um):
    """Resistance of one straight rppd body with its two heads, from the kit's model."""
    w = _number("rppd width", w_um) * 1e-6
    l = _number("rppd length", l_um) * 1e-6
    return RPPD_SHEET * l / (w + RPPD_WIDTH_BIAS) + 2 * RPPD_HEAD / w


# R_L is drawn from the string unit, so it follows the unit
R_L = R_L_UNITS * rppd_ohms(UNIT_W, UNIT_L)


def _cmim_constants():
    (side_1, c_1), (side_2, c_2) = CMIM_SQUARES
    area_1, perimeter_1 = side_1 * side_1, 4.0 * side_1
    area_2, perimeter_2 = side_2 * side_2, 4.0 * side_2
    determinant = area_1 * perimeter_2 - area_2 * perimeter_1
    return ((c_1 * perimeter_2 - c_2 * perimeter_1) / determinant,
            (area_1 * c_2 - area_2 * c_1) / determinant)


# Area (F/um^2) and perimeter (F/um) terms of cap_cmim, fitted to the two squares
CMIM_AREA, CMIM_PERIMETER = _cmim_constants()


def cmim_farads(w_um, l_um):
    """Capacitance of one cap_cmim, from its area and perimeter."""
    w = _number("cap_cmim width", w_um)
    l = _number("cap_cmim length", l_um)
    return CMIM_AREA * w * l + CMIM_PERIMETER * 2.0 * (w + l)


def half_string_units():
    """Units of each segment of one half string, centre outward, as gc6_half draws them.

    The build draws rstring_half from this, so that it stays the string of the
    schematic. tt_string() designs the string from the measured tt values, and
    the printout sets the two side by side.
    """
    return list(DRAWN_STRING_UNITS)


# Gain equation

def _loop_terms(g_m1, a, r_byp, r_3):
    g_m1 = _number("g_m1", g_m1, infinite=True)
    a = _number("A", a, infinite=True)
    r_byp = _number("R_byp", r_byp, zero=True)
    r_3 = _number("r_3", r_3, infinite=True)
    return g_m1, a, 1.0 / (g_m1 * a) + r_byp / (g_m1 * r_3)


def _load(r_l, g_out):
    r_l = _number("R_L", r_l)
    g_out = _number("g_out", g_out, zero=True)
    return r_l / (1.0 + r_l * g_out)


def gain(g_m1, a, r_l, r_c, k_copy=1.0, r_byp=0.0, r_3=math.inf, g_src=0.0, ratio=1.0, g_out=0.0):
    """Linear gain of the cell from per-half R_L and R_c.

    This is equation (7) of "Design of a 2.5V 300MHz 80dB CMOS VGA Using a
    New Variable Degeneration Resistor" times k_copy, plus R_byp/(g_m1·r_3)
    for a bypass switch, where r_byp is the switch in parallel with the
    bypassed R_r and r_3 the resistance at D3. A and g_m1 may be math.inf
    for the ideal limit k_copy·R_L/R_c. g_src is the output conductance of
    MIB1 and MIT, whose current g_src·v_S the copy carries as well.

    Two terms lie outside the paper. ratio is the input attenuator ahead of
    the gate of M3 (R_B/(R_A + R_B) at code 0, 1 at the other codes), and
    g_out is the output conductance of M8, which sits beside R_L.
    """
    g_m1, a, loop = _loop_terms(g_m1, a, r_byp, r_3)
    r_out = _load(r_l, g_out)
    r_c = _number("R_c", r_c)
    k_copy = _number("k_copy", k_copy)
    g_src = _number("g_src", g_src, zero=True)
    ratio = _number("attenuator ratio", ratio)
    if ratio > 1.0:
        raise ValueError(f"attenuator ratio {ratio:.9g} is above 1")

    # The A/(1 + A) factor of equation (3) is the same factor as the
    # (1 + 1/A) on R_c of equation (7), so it must not be applied again.
    return ratio * k_copy * r_out * (1.0 / (loop + (1.0 + 1.0 / a) * r_c) + g_src)


def gain_db(g_m1, a, r_l, r_c, k_copy=1.0, r_byp=0.0, r_3=math.inf, g_src=0.0, ratio=1.0,
            g_out=0.0):
    return _db(gain(g_m1, a, r_l, r_c, k_copy, r_byp, r_3, g_src, ratio, g_out))


def r_c_for_gain(wanted_db, g_m1, a, r_l, k_copy=1.0, r_byp=0.0, r_3=math.inf, g_src=0.0,
                 g_out=0.0):
    """R_c per half that gives wanted_db, from the inverse of gain()."""
    wanted_db = _number("wanted gain (dB)", wanted_db, signed=True)
    g_m1, a, loop = _loop_terms(g_m1, a, r_byp, r_3)
    r_out = _load(r_l, g_out)
    k_copy = _number("k_copy", k_copy)
    g_src = _number("g_src", g_src, zero=True)

    # Take the sources' share off before inverting the denominator
    target = 10.0 ** (wanted_db / 20.0)
    conductance = target / (k_copy * r_out) - g_src
    if conductance <= 0:
        raise ValueError(
            f"{wanted_db:+.2f} dB cannot be reached: g_src = {g_src * 1e6:.5g} uS alone gives "
            f"k_copy·R_L·g_src = {_db(k_copy * r_out * g_src):+.3f} dB, no less than it")
    r_c = (1.0 / conductance - loop) / (1.0 + 1.0 / a)
    if r_c <= 0:
        raise ValueError(
            f"{wanted_db:+.2f} dB cannot be reached: the loop terms "
            f"{loop:.4g} ohm already exceed k_copy·R_L/G")
    return r_c


def bypass_resistance(r_switch, r_r):
    """Bypass switch in parallel with the bypassed part of the string.

    r_switch = 0 is an ideal switch and math.inf a missing one.
    """
    r_switch = _number("R_switch", r_switch, zero=True, infinite=True)
    r_r = _number("R_r", r_r, zero=True)
    if r_switch == 0.0 or r_r == 0.0:
        return 0.0
    if math.isinf(r_switch):
        return r_r
    return _parallel(r_switch, r_r)


# Degeneration string

@dataclass(frozen=True)
class Tap:
    code: int
    nominal_db: float
    r_c: float
    segment: float
    segment_rl: float
    units: int | None
    drawn_r_c: float
    error_db: float
    r_byp: float


def _per_code(name, value, codes, **kinds):
    """A number, or {code: number} with every code of codes, as {code: number}."""
    if isinstance(value, dict):
        missing = [code for code in codes if code not in value]
        if missing:
            raise ValueError(f"{name} has no value for code {missing[0]}")
        return {code: _number(f"{name} at code {code}", value[code], **kinds) for code in codes}
    value = _number(name, value, **kinds)
    return {code: value for code in codes}


def _bypassed_tap(wanted_db, g_m1, a, r_l, k_copy, r_switch, r_3, r_outer, g_src=0.0):
    """R_c of a tap whose bypass switch shunts the string from it out to r_outer."""
    def excess(r_c):
        r_byp = bypass_resistance(r_switch, r_outer - r_c)
        return gain_db(g_m1, a, r_l, r_c, k_copy, r_byp, r_3, g_src) - wanted_db

    # The gain falls as the tap moves out, and at r_outer it is the outer tap's
    low = r_outer * 1e-12
    if excess(low) <= 0.0:
        raise ValueError(f"{wanted_db:+.2f} dB cannot be reached with a {r_switch:g} ohm bypass")
    return brentq(excess, low, r_outer, xtol=1e-12, rtol=1e-15)


def design_string(g_m1, a, r_l, k_copy=1.0, r_unit=None, nominal_db=None,
                  r_switch=0.0, r_3=math.inf, g_src=0.0):
    """Taps of one half string, from the centre outward.

    Each tap's R_c is solved from the full gain equation. Every tap but the
    outermost has a bypass switch of r_switch ohm from the outermost tap, so
    it carries R_byp = r_switch in parallel with the string between the two,
    and r_switch of the outermost tap is never used.
    With r_unit, the tap positions are rounded to whole rppd units and
    error_db is the gain of the rounded string less nominal. g_m1, a,
    k_copy, r_switch, r_3 and g_src may each be one number or {code: number},
    as measured at each code.
    """
    if nominal_db is None:
        nominal_db = {code: NOMINAL_GAIN_DB[code] for code in STRING_CODES}
    if not nominal_db:
        raise ValueError("no codes given for the string")
    r_l = _number("R_L", r_l)
    if r_unit is not None:
        r_unit = _number("unit resistance", r_unit)

    # Order taps by falling gain
    gains = {code: _number(f"nominal gain of code {code}", value, signed=True)
             for code, value in nominal_db.items()}
    if len(set(gains.values())) != len(gains):
        raise ValueError(f"two codes share one nominal gain: {gains}")
    codes = sorted(gains, key=lambda code: -gains[code])
    g_m1 = _per_code("g_m1", g_m1, codes, infinite=True)
    a = _per_code("A", a, codes, infinite=True)
    k_copy = _per_code("k_copy", k_copy, codes)
    r_switch = _per_code("R_switch", r_switch, codes[:-1], zero=True, infinite=True)
    r_3 = _per_code("r_3", r_3, codes, infinite=True)
    g_src = _per_code("g_src", g_src, codes, zero=True)

    def terms(code):
        return g_m1[code], a[code], r_l, k_copy[code]

    # Solve the outer tap first, then the bypassed ones inside it
    outer = codes[-1]
    r_outer = r_c_for_gain(gains[outer], *terms(outer), g_src=g_src[outer])
    exact = []
    for code in codes[:-1]:
        if r_switch[code] == 0.0 or math.isinf(r_3[code]):
            exact.append(r_c_for_gain(gains[code], *terms(code), g_src=g_src[code]))
        else:
            exact.append(_bypassed_tap(gains[code], *terms(code), r_switch[code], r_3[code],
                                       r_outer, g_src[code]))
    exact.append(r_outer)

    # Round tap positions, not segments, so errors do not accumulate
    if r_unit is None:
        units = [None] * len(codes)
        drawn = exact
    else:
        positions = [round(r_c / r_unit) for r_c in exact]
        units = [positions[0]] + [outer - inner for inner, outer in zip(positions, positions[1:])]
        for code, count in zip(codes, units):
            if count < 1:
                raise ValueError(
                    f"unit resistance {r_unit:g} ohm is too coarse: the segment "
                    f"below the tap of code {code} rounds to {count} units")
        drawn = [position * r_unit for position in positions]

    taps = []
    inner_exact = 0.0
    for code, r_c, count, drawn_r_c in zip(codes, exact, units, drawn):
        segment = r_c - inner_exact
        inner_exact = r_c
        r_byp = bypass_resistance(r_switch.get(code, 0.0), drawn[-1] - drawn_r_c)
        error = gain_db(g_m1[code], a[code], r_l, drawn_r_c, k_copy[code], r_byp, r_3[code],
                        g_src[code]) - gains[code]
        taps.append(Tap(code, gains[code], r_c, segment, segment / r_l,
                        count, drawn_r_c, error, r_byp))
    return taps


def string_gain_errors(segments, nominal_db, g_m1, a, r_l, k_copy=1.0):
    """Gain less nominal at each tap of a given string.

    segments and nominal_db run from the centre outward, and the tap after
    segment i has nominal gain nominal_db[i].
    """
    if segments is None or nominal_db is None:
        raise ValueError("segments and nominal gains must both be given")
    if len(segments) != len(nominal_db) or not segments:
        raise ValueError(
            f"{len(segments)} segments and {len(nominal_db)} nominal gains do not pair up")
    errors = []
    r_c = 0.0
    for index, (segment, nominal) in enumerate(zip(segments, nominal_db)):
        r_c += _number(f"segment {index + 1}", segment)
        nominal = _number(f"nominal gain {index + 1}", nominal, signed=True)
        errors.append(gain_db(g_m1, a, r_l, r_c, k_copy) - nominal)
    return errors


# Input attenuator of code 0

@dataclass(frozen=True)
class Attenuator:
    r_a: float
    r_b: float
    ratio: float
    ratio_db: float
    c_gate: float
    c_b: float
    c_a: float
    tau: float
    corner_hz: float
    load_db: float

    @property
    def c_b_drawn(self):
        return self.c_b - self.c_gate


def attenuator(r_l, r_a, r_b, c_b_drawn, c_gate):
    """One half of the attenuator, compensated so that C_A·R_A = C_B·R_B.

    R_A runs from the input pin to the gate of M3 and R_B from the gate to
    the centre node. C_B is the drawn capacitor plus the gate's own, and c_a
    is the C_A to draw. load_db is the loss into a driving cell of R_L.
    """
    r_l = _number("R_L", r_l)
    r_a = _number("R_A", r_a)
    r_b = _number("R_B", r_b)
    c_b_drawn = _number("drawn C_B", c_b_drawn)
    c_gate = _number("gate capacitance", c_gate)

    # A smaller string loads the driving cell by more than the gain row allows
    if r_a + r_b < ATTENUATOR_MIN_LOAD * r_l:
        raise ValueError(
            f"R_A + R_B = {r_a + r_b:.6g} ohm is under {ATTENUATOR_MIN_LOAD:g} R_L = "
            f"{ATTENUATOR_MIN_LOAD * r_l:.6g} ohm per side, so it loads the driving cell too much")

    ratio = r_b / (r_a + r_b)
    c_b = c_b_drawn + c_gate
    c_a = c_b * r_b / r_a
    corner = 1.0 / (2.0 * math.pi * _parallel(r_a, r_b) * (c_a + c_b))
    return Attenuator(r_a, r_b, ratio, _db(ratio), c_gate, c_b, c_a, r_b * c_b, corner,
                      _db((r_a + r_b) / (r_a + r_b + r_l)))


def drawn_attenuator():
    """Attenuator of gc6_att as drawn, loading a driving cell of R_L.

    The gate capacitance is the one that makes C_A·R_A = C_B·R_B with the
    drawn C_A and C_B.
    """
    r_unit = rppd_ohms(ATT_UNIT_W, ATT_UNIT_L)
    r_a = ATT_UNITS_A * r_unit
    r_b = ATT_UNITS_B * r_unit
    c_a = cmim_farads(ATT_C_A_SIDE, ATT_C_A_SIDE)
    c_b = cmim_farads(ATT_C_B_SIDE, ATT_C_B_SIDE)
    c_gate = c_a * r_a / r_b - c_b
    if c_gate <= 0:
        raise ValueError(f"drawn C_B of {c_b * 1e15:.1f} fF already exceeds C_A·R_A/R_B = "
                         f"{c_a * r_a / r_b * 1e15:.1f} fF, so no gate capacitance compensates it")
    return attenuator(R_L, r_a, r_b, c_b, c_gate)


@dataclass(frozen=True)
class AttenuatorUnits:
    units_a: int
    units_b: int
    c_a: float
    c_b: float
    tau_error: float
    high_db: float


def attenuator_units(att, c_unit):
    """C_A and C_B of an attenuator rounded to whole cap_cmim units of c_unit.

    tau_error is R_A·C_A/(R_B·C_B) - 1 after rounding, and high_db the
    capacitive ratio C_A/(C_A + C_B) above the corner less the resistive one.
    """
    if att is None:
        raise ValueError("attenuator is missing (None)")
    c_unit = _number("unit capacitance", c_unit)
    units_b = round(att.c_b_drawn / c_unit)
    if units_b < 1:
        raise ValueError(f"unit capacitance {c_unit:g} F is too coarse for a drawn C_B of "
                         f"{att.c_b_drawn:g} F")
    c_b = units_b * c_unit + att.c_gate
    units_a = round(c_b * att.r_b / att.r_a / c_unit)
    if units_a < 1:
        raise ValueError(f"unit capacitance {c_unit:g} F is too coarse for C_A")
    c_a = units_a * c_unit
    return AttenuatorUnits(units_a, units_b, c_a, c_b, att.r_a * c_a / (att.r_b * c_b) - 1.0,
                           _db(c_a / (c_a + c_b)) - att.ratio_db)


# Centre capacitor of the string

def centre_capacitor(r_c, f_cm):
    """Smallest capacitor from the string centre to VSS whose zero lies at f_cm/3.

    The centre sees the R_c of both halves in parallel, so the zero is at
    1/(pi·R_c·C).
    """
    r_c = _number("R_c", r_c)
    f_cm = _number("common-mode crossover", f_cm)
    return 3.0 / (math.pi * r_c * f_cm)


# Minimum supply, VGA paper equations (5), (8) and (9)

def _string_current(i_b1, i_b2):
    i_b1 = _number("I_B1", i_b1, zero=True)
    i_b2 = _number("I_B2", i_b2, zero=True)
    if i_b1 < i_b2:
        raise ValueError(
            f"I_B1 ({i_b1:g} A) is below I_B2 ({i_b2:g} A); the string current "
            "would reverse, which equations (5), (8) and (10) do not cover")
    return i_b1 - i_b2


def _parallel(first, second):
    return first * second / (first + second)


def vdd_min_string(r_r, r_sw, i_b1, i_b2, dv_ib1, dv_m1):
    """Equation (5): plain resistor string, M1's current through R_r."""
    r_r = _number("R_r", r_r)
    r_sw = _number("R_sw", r_sw)
    current = _string_current(i_b1, i_b2)
    return ((r_r + r_sw) * current + _number("dV_IB1", dv_ib1)
            + _number("dV_M1", dv_m1))


def _select(r_sw, r_select):
    return r_sw if r_select is None else _number("R_select", r_select)


def vdd_min_bypassed(r_r, r_sw, i_b1, i_b2, dv_ib1, dv_m1, r_select=None):
    """Equation (8): bypassed string, R_r shunted by its switch.

    r_sw is the bypass switch and r_select the select switch in series with
    the string, the same as r_sw unless given.
    """
    r_r = _number("R_r", r_r)
    r_sw = _number("R_sw", r_sw)
    r_select = _select(r_sw, r_select)
    current = _string_current(i_b1, i_b2)
    return ((_parallel(r_r, r_sw) + r_select) * current + _number("dV_IB1", dv_ib1)
            + _number("dV_M1", dv_m1))


def vdd_min_follower(dv_ib1, dv_m3, v_gs1):
    """Equation (9): MIB1, M3 and M1's gate-source voltage in series."""
    return (_number("dV_IB1", dv_ib1) + _number("dV_M3", dv_m3)
            + _number("V_GS1", v_gs1))


def icmr(vdd, dv_ib1, dv_m1, v_gs1, v_sg3, v_th3, r_r, r_sw, i_b1, i_b2, r_select=None):
    """Input common-mode range (low, high) of equation (10), switches as in vdd_min_bypassed()."""
    vdd = _number("VDD", vdd)
    dv_ib1 = _number("dV_IB1", dv_ib1)
    dv_m1 = _number("dV_M1", dv_m1)
    v_gs1 = _number("V_GS1", v_gs1)
    v_sg3 = _number("V_SG3", v_sg3)
    v_th3 = abs(_number("V_th3", v_th3, signed=True))
    r_r = _number("R_r", r_r)
    r_sw = _number("R_sw", r_sw)
    r_select = _select(r_sw, r_select)
    current = _string_current(i_b1, i_b2)

    # The paper prints dV_th1 in ICMR+; equation (6) and the circuit give dV_IB1
    high = vdd - dv_ib1 - v_sg3
    low = max((_parallel(r_r, r_sw) + r_select) * current + dv_m1 - v_sg3, v_gs1 - v_th3)
    return low, high


# Locked corners

def _read_limits(path):
    path = PROJECT_ROOT / LIMITS_FILE if path is None else Path(path)
    if not path.is_absolute():
        path = PROJECT_ROOT / path
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"limits file {path} not found") from None
    try:
        return path, tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"limits file {path} cannot be parsed: {error}") from None


def load_corners(path=None):
    """VDD of each locked corner, {name: vdd}, in the file's order."""
    path, limits = _read_limits(path)
    entries = limits.get("corner")
    if not isinstance(entries, list) or not entries:
        raise ValueError(f"limits file {path} has no [[corner]] tables")
    corners = {}
    for index, entry in enumerate(entries):
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not name:
            raise ValueError(f"limits file {path}: corner {index + 1} has no name")
        if name in corners:
            raise ValueError(f"limits file {path}: corner {name} is given twice")
        corners[name] = _number(f"vdd of corner {name} in {path}", entry.get("vdd"))
    return corners


def load_hd3_swing(path=None):
    """Differential output swing (Vpp) of the hd3 row."""
    path, limits = _read_limits(path)
    rows = [row for row in limits.get("spec", [])
            if isinstance(row, dict) and row.get("name") == "hd3"]
    if len(rows) != 1:
        raise ValueError(f"limits file {path} must hold exactly one hd3 row, found {len(rows)}")
    at = rows[0].get("at")
    if not isinstance(at, dict):
        raise ValueError(f"limits file {path}: the hd3 row has no 'at' table")
    return _number(f"vout_pp of the hd3 row in {path}", at.get("vout_pp"))


# Bench printouts

_PRINTOUT_LINE = re.compile(r"([a-z][a-z0-9_]*)\s+([A-Za-z_][A-Za-z0-9_]*)((?:\s+[a-z_][a-z0-9_]*=\S+)*):\s*(.*)")
_PAIR = re.compile(r"([a-z_][a-z0-9_]*)=(\S+)")
_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def _finite(path, number, where, key, text):
    value = float(text) if _NUMBER.fullmatch(text) else math.nan
    if not math.isfinite(value):
        raise ValueError(f"{path}, line {number}: {key}={text} of {where} is not a finite number")
    return value


def _printout_values(path, number, where, body):
    values = {}
    for item in body.split(","):
        pair = _PAIR.fullmatch(item.strip())
        if pair is None:
            raise ValueError(f"{path}, line {number}: {item.strip()!r} of {where} is not key=value")
        key, text = pair.groups()
        if key in values:
            raise ValueError(f"{path}, line {number}: {key} of {where} is given twice")
        values[key] = _finite(path, number, where, key, text)
    return values


def _printout_lines(path, bench, corners, make,
                    unknown="unknown corner {corner!r}; the locked corners are {corners}"):
    """(line number, corner, parameters, values) of each line of a bench printout.

    Every line is blank, a # comment or 'BENCH CORNER[ NAME=VALUE ...]: key=value, ...'
    with a corner of corners.
    """
    if corners is None:
        raise ValueError("corners are missing (None)")
    corners = list(corners)
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ValueError(f"{bench} printout {path} not found; make {make} writes it") from None

    found = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = _PRINTOUT_LINE.fullmatch(text)
        if match is None or match.group(1) != bench:
            shown = text if len(text) <= 60 else text[:60] + "..."
            raise ValueError(f"{path}, line {number}: cannot parse {shown!r}")
        _, corner, head, body = match.groups()
        if corner not in corners:
            raise ValueError(f"{path}, line {number}: "
                             + unknown.format(corner=corner, corners=", ".join(corners)))
        parameters = {}
        for item in head.split():
            name, value = item.split("=", 1)
            if name in parameters:
                raise ValueError(f"{path}, line {number}: {name} of corner {corner} is given twice")
            parameters[name] = _finite(path, number, f"corner {corner}", name, value)
        where = " ".join([f"corner {corner}"] + head.split())
        found.append((number, corner, parameters, _printout_values(path, number, where, body)))
    return found


def _code_of(path, number, corner, parameters, names, codes):
    """Code of a printout line whose parameters must be exactly names, code last."""
    if sorted(parameters) != sorted(names):
        given = " ".join(f"{name}={value:g}" for name, value in parameters.items()) or "none"
        raise ValueError(f"{path}, line {number}: corner {corner} needs the parameters "
                         f"{', '.join(names)}, got {given}")
    value = parameters["code"]
    if value != int(value) or int(value) not in codes:
        raise ValueError(f"{path}, line {number}: code={value:g} of corner {corner} is not one of "
                         f"the codes {', '.join(str(code) for code in codes)}")
    return int(value)


def _lacking(path, where, values, keys):
    lacking = [key for key in keys if key not in values]
    if lacking:
        raise ValueError(f"{path}: {where} lacks {', '.join(lacking)}")


def read_op(path, corners, codes=None):
    """Operating points of the op printout, {corner: {code: {key: value}}}.

    Every line is 'op CORNER code=K: key=value, ...'. Every corner of
    corners must appear once at every code with every key of OP_KEYS, and
    other keys must hold numbers too. Corners come in the order of corners
    and codes in rising order.
    """
    codes = sorted(NOMINAL_GAIN_DB if codes is None else codes)
    found = {}
    for number, corner, parameters, values in _printout_lines(path, "op", corners, "op"):
        code = _code_of(path, number, corner, parameters, ("code",), codes)
        if code in found.setdefault(corner, {}):
            raise ValueError(f"{path}, line {number}: corner {corner} code {code} is given twice")
        found[corner][code] = values

    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise ValueError(f"{path} has no operating point for corner {', '.join(missing)}")
    for corner in corners:
        absent = [str(code) for code in codes if code not in found[corner]]
        if absent:
            raise ValueError(f"{path}: corner {corner} lacks code {', '.join(absent)}")
        for code in codes:
            _lacking(path, f"corner {corner} code {code}", found[corner][code], OP_KEYS)
    return {corner: {code: found[corner][code] for code in codes} for corner in corners}


def read_loop(path, corners):
    """Loop figures of the loop printout, {corner: {key: value}}.

    Every line is 'loop CORNER: key=value, ...', once for every corner of
    corners with every key of LOOP_KEYS. a_follower is A = g_m3·r_3 of
    equation (7), with the gates of M1 and M1a open for signals.
    """
    found = {}
    for number, corner, parameters, values in _printout_lines(path, "loop", corners, "loop"):
        if parameters:
            raise ValueError(f"{path}, line {number}: corner {corner} takes no parameters")
        if corner in found:
            raise ValueError(f"{path}, line {number}: corner {corner} is given twice")
        found[corner] = values

    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise ValueError(f"{path} has no loop figures for corner {', '.join(missing)}")
    for corner in corners:
        _lacking(path, f"corner {corner}", found[corner], LOOP_KEYS)
        _number(f"a_follower of corner {corner} in {path}", found[corner]["a_follower"])
    return {corner: found[corner] for corner in corners}


def read_ac(path, codes=None):
    """Gains of the ac printout at the typical corner, {code: {key: value}}.

    Every line is 'ac tt cload=2e-13 code=K: key=value, ...' at the load
    AC_CLOAD, once for every code with every key of AC_KEYS, and the
    gain_error_db of each line must be its g10 less the nominal gain.
    """
    codes = sorted(NOMINAL_GAIN_DB if codes is None else codes)
    found = {}
    for number, corner, parameters, values in _printout_lines(
            path, "ac", [AC_CORNER], "gain", "corner {corner!r} is not {corners}, the corner of the gain check"):
        code = _code_of(path, number, corner, parameters, ("cload", "code"), codes)
        if not math.isclose(parameters["cload"], AC_CLOAD, rel_tol=1e-9):
            raise ValueError(f"{path}, line {number}: cload={parameters['cload']:g} is not the "
                             f"{AC_CLOAD:g} F of the gain row")
        if code in found:
            raise ValueError(f"{path}, line {number}: code {code} is given twice")
        _lacking(path, f"code {code}", values, AC_KEYS)
        error = values["g10"] - NOMINAL_GAIN_DB[code]
        if abs(error - values["gain_error_db"]) > AC_ROUNDING_DB:
            raise ValueError(f"{path}, line {number}: g10={values['g10']:g} is {error:+.4f} dB from "
                             f"code {code}'s nominal gain, but gain_error_db={values['gain_error_db']:g}")
        found[code] = values

    absent = [str(code) for code in codes if code not in found]
    if absent:
        raise ValueError(f"{path} has no gain for code {', '.join(absent)}")
    return {code: found[code] for code in codes}


def op_device_volts(op, code=ATTENUATED_TAP):
    """Device voltages of the window at one code, {corner: {DEVICE_KEYS}}, from read_op()."""
    if op is None:
        raise ValueError("operating points are missing (None)")
    volts = {}
    for corner, points in op.items():
        if code not in points:
            raise ValueError(f"no operating point for corner {corner} at code {code}")
        values = points[code]
        volts[corner] = {"dv_ib1": values["v_dsat_ib1"],
                         "dv_m3": values["v_dsat_m3"],
                         "dv_m1": values["v_dsat_m1"] + values["v_dsat_m1c"],
                         "v_gs1": values["v_gs1"],
                         "v_sg3": values["v_sg3"]}
    return volts


# Measured values of the gain equation

@dataclass(frozen=True)
class Measured:
    """Values of one corner that the gain equation takes, each {code: value} but A."""
    corner: str
    a: float
    g_m1: dict
    g_m3: dict
    k_copy: dict
    g_src: dict
    r_3: dict
    r_select: dict
    r_bypass: dict


def measured(op, loop, corner):
    """The gain equation's values at one corner, from read_op() and read_loop().

    A is a_follower of the loop bench, and r_3 = A/g_m3 at each code. The
    select and bypass on-resistances are those of the switches that each
    code turns on, at that code. k_copy is the copy ratio for signals
    (k_copy_ss of the op bench) times R_L·r_o8/(R_L + r_o8)/R_L, which folds
    the output conductance of M8 (g_ds8) beside R_L into it.
    """
    if op is None or loop is None:
        raise ValueError("operating points and loop figures must both be given")
    if corner not in op or corner not in loop:
        raise ValueError(f"no operating point and loop figures for corner {corner}")
    points = op[corner]
    a = _number(f"a_follower at {corner}", loop[corner].get("a_follower"))

    def each(key):
        return {code: _number(f"{key} at {corner} code {code}", values.get(key))
                for code, values in points.items()}

    g_m3 = each("g_m3")
    missing = [code for code in BYPASS_SWITCH if code not in points]
    if missing:
        raise ValueError(f"no operating point for corner {corner} at code {missing[0]}, "
                         "whose bypass switch the string needs")
    k_copy = {code: value / (1.0 + R_L * g_ds8)
              for (code, value), g_ds8 in zip(each("k_copy_ss").items(), each("g_ds8").values())}
    return Measured(corner, a, each("g_m1"), g_m3, k_copy, each("g_src"),
                    {code: a / value for code, value in g_m3.items()},
                    {code: _number(f"r_{SELECT_SWITCH[code]} at {corner} code {code}",
                                   points[code].get(f"r_{SELECT_SWITCH[code]}")) for code in points},
                    {code: _number(f"r_{switch} at {corner} code {code}", points[code].get(f"r_{switch}"))
                     for code, switch in BYPASS_SWITCH.items()})


def tt_string(op, loop, r_l=None, r_unit=None):
    """Taps of one half string designed from the measured values at tt."""
    point = measured(op, loop, "tt")
    return design_string(point.g_m1, point.a, R_L if r_l is None else r_l, point.k_copy,
                         rppd_ohms(UNIT_W, UNIT_L) if r_unit is None else r_unit,
                         r_switch=point.r_bypass, r_3=point.r_3, g_src=point.g_src)


@dataclass(frozen=True)
class CodeGain:
    code: int
    r_c: float
    r_byp: float
    ratio: float
    gain_db: float

    @property
    def error_db(self):
        return self.gain_db - NOMINAL_GAIN_DB[self.code]


def string_gains(units, point, r_l=None, r_unit=None, ratio=None):
    """Gain of every code from the equation, for a string of units from the centre outward.

    units run over the taps of codes 4, 3, 2 and 1, and code 0 runs on the
    tap of code 1 behind the attenuator of ratio (the drawn one unless
    given). Each code takes the measured values of point at that code.
    """
    units = list(units or [])
    if len(units) != len(STRING_CODES) or any(not isinstance(count, int) or count < 1
                                               for count in units):
        raise ValueError(f"a string needs {len(STRING_CODES)} segments of whole units, got {units}")
    r_l = R_L if r_l is None else r_l
    r_unit = rppd_ohms(UNIT_W, UNIT_L) if r_unit is None else _number("unit resistance", r_unit)
    ratio = drawn_attenuator().ratio if ratio is None else ratio
    missing = [code for code in NOMINAL_GAIN_DB if code not in point.g_m1]
    if missing:
        raise ValueError(f"no measured values at code {missing[0]} of corner {point.corner}")
    positions = dict(zip(sorted(STRING_CODES, reverse=True),
                         [sum(units[:index + 1]) for index in range(len(units))]))
    outer = positions[min(STRING_CODES)] * r_unit

    gains = []
    for code in sorted(NOMINAL_GAIN_DB):
        tap = ATTENUATED_TAP if code == ATTENUATED_CODE else code
        r_c = positions[tap] * r_unit
        r_byp = bypass_resistance(point.r_bypass[tap], outer - r_c) if tap in BYPASS_SWITCH else 0.0
        code_ratio = ratio if code == ATTENUATED_CODE else 1.0
        gains.append(CodeGain(code, r_c, r_byp, code_ratio,
                              gain_db(point.g_m1[code], point.a, r_l, r_c, point.k_copy[code], r_byp,
                                      point.r_3[code], point.g_src[code], code_ratio)))
    return gains


@dataclass(frozen=True)
class BenchGain:
    code: int
    equation_db: float
    bench_db: float

    @property
    def error_db(self):
        """Equation less bench."""
        return self.equation_db - self.bench_db

    def met(self, limit=EQUATION_BENCH_DB):
        return abs(self.error_db) <= limit


def against_bench(gains, ac):
    """The equation's gain of every code beside g10 of the ac bench, from string_gains() and read_ac()."""
    if ac is None:
        raise ValueError("ac gains are missing (None)")
    rows = []
    for row in gains:
        if row.code not in ac:
            raise ValueError(f"the ac bench has no gain for code {row.code}")
        rows.append(BenchGain(row.code, row.gain_db, ac[row.code]["g10"]))
    return rows


# Margins and switch currents at rest

def _point(points, code, key):
    values = points[code]
    if key not in values:
        raise ValueError(f"the operating point at code {code} lacks {key}")
    return values[key]


def _each_extreme(found, largest, tie):
    """The extreme value of [(value, where)], and every where within tie of it, in order."""
    if not found:
        raise ValueError("nothing to compare")
    values = [value for value, _ in found]
    extreme = max(values) if largest else min(values)
    return extreme, tuple(where for value, where in found if abs(value - extreme) <= tie)


def least_rest_margin(points, devices=None):
    """Least V_DS - V_dsat at rest over the codes and devices of one corner, {code: values}.

    Returns the margin and every (device, code) within TIE_V of it, by code and then device.
    """
    if not points:
        raise ValueError("no operating points given")
    devices = HALF_DEVICES + BIAS_DEVICES if devices is None else devices
    found = [(_point(points, code, f"sat_{device}"), (device, code))
             for code in sorted(points) for device in devices]
    return _each_extreme(found, largest=False, tie=TIE_V)


def largest_switch_current(points):
    """Largest |DC current| in uA through a switch that is on, over the codes of one corner.

    Each code turns on its select switch and, at codes 2 to 4, its bypass
    switch. Returns the current and every (switch, code) within TIE_UA of it.
    """
    if not points:
        raise ValueError("no operating points given")
    found = []
    for code in sorted(points):
        for switch in (SELECT_SWITCH[code],) + ((BYPASS_SWITCH[code],) if code in BYPASS_SWITCH else ()):
            found.append((abs(_point(points, code, f"i_{switch}")), (switch, code)))
    return _each_extreme(found, largest=True, tie=TIE_UA)


# Window of node S

def tap_code(code):
    """Code whose tap a code runs on, which sets the swing at S."""
    return ATTENUATED_TAP if code == ATTENUATED_CODE else code


def s_swing(nominal_db, vout_pp):
    """Peak-to-peak swing at S on each side for a differential output vout_pp."""
    nominal_db = _number("nominal gain (dB)", nominal_db, signed=True)
    vout_pp = _number("output swing", vout_pp)
    return vout_pp / 10.0 ** (nominal_db / 20.0) / 2.0


# Two limits closer than this are one limit, and every corner that sets it is named
TIE_V = 1e-6
TIE_UA = 1e-6


@dataclass(frozen=True)
class CodeSwing:
    code: int
    swing: float
    margin: float

    @property
    def met(self):
        return self.margin >= 0.0


@dataclass(frozen=True)
class CornerWindow:
    corner: str
    vdd: float
    vdd_min: float
    s_low: float
    s_high: float
    v_sg3: float
    icmr_low: float
    icmr_high: float

    @property
    def input_low(self):
        """Lowest input common mode, the larger of the window's floor and ICMR-."""
        return max(self.s_low - self.v_sg3, self.icmr_low)

    @property
    def input_high(self):
        return min(self.s_high - self.v_sg3, self.icmr_high)

    @property
    def floor(self):
        """Lowest voltage of S that both lower limits allow."""
        return self.input_low + self.v_sg3

    @property
    def ceiling(self):
        return self.input_high + self.v_sg3

    @property
    def width(self):
        return self.ceiling - self.floor


def _device_volts(corner, device_volts):
    if device_volts is None:
        raise ValueError("device voltages are missing (None)")
    if corner not in device_volts:
        raise ValueError(f"no device voltages given for corner {corner}")
    volts = device_volts[corner]
    if not isinstance(volts, dict):
        raise ValueError(f"device voltages of corner {corner} must be a table, got {volts!r}")
    missing = [key for key in DEVICE_KEYS if key not in volts]
    if missing:
        raise ValueError(f"device voltages of corner {corner} lack {', '.join(missing)}")
    return {key: _number(f"{key} at {corner}", volts[key]) for key in DEVICE_KEYS}


def corner_window(corner, corners, device_volts, r_r=None, r_sw=None, i_b1=None, i_b2=None,
                  r_select=None):
    """Window of node S and of the input common mode at one corner.

    S must lie between V_GS1 + dV_M3 (M3 saturated) and VDD - dV_IB1 (top
    source saturated). The string term of ICMR- is counted only when r_r,
    r_sw, i_b1 and i_b2 are all given, with r_sw the bypass switch and
    r_select the select switch as in vdd_min_bypassed().
    """
    if corners is None:
        raise ValueError("corners are missing (None)")
    if corner not in corners:
        raise ValueError(f"unknown corner {corner!r}; the locked corners are {', '.join(corners)}")
    vdd = _number(f"vdd of corner {corner}", corners[corner])
    volts = _device_volts(corner, device_volts)

    s_low = volts["v_gs1"] + volts["dv_m3"]
    s_high = vdd - volts["dv_ib1"]

    string = (r_r, r_sw, i_b1, i_b2)
    if all(value is None for value in string):
        icmr_low = s_low - volts["v_sg3"]
        icmr_high = s_high - volts["v_sg3"]
    elif any(value is None for value in string) or (r_select is not None and r_sw is None):
        raise ValueError("R_r, R_sw, I_B1 and I_B2 must be given together or not at all")
    else:
        # Take |V_th3| as V_SG3 less M3's saturation voltage
        icmr_low, icmr_high = icmr(vdd, volts["dv_ib1"], volts["dv_m1"], volts["v_gs1"],
                                   volts["v_sg3"], volts["v_sg3"] - volts["dv_m3"],
                                   r_r, r_sw, i_b1, i_b2, r_select)

    return CornerWindow(corner, vdd, vdd_min_follower(volts["dv_ib1"], volts["dv_m3"],
                                                      volts["v_gs1"]),
                        s_low, s_high, volts["v_sg3"], icmr_low, icmr_high)


def corner_windows(corners, device_volts, **string):
    """corner_window() at every corner, in the order of corners.

    Each string value may be one number or {corner: number}, each corner's own.
    """
    if corners is None or device_volts is None:
        raise ValueError("corners and device voltages must both be given")
    unknown = [name for name in device_volts if name not in corners]
    if unknown:
        raise ValueError(f"unknown corner {unknown[0]!r} in the device voltages; "
                         f"the locked corners are {', '.join(corners)}")

    def at(name, corner):
        value = string[name]
        if not isinstance(value, dict):
            return value
        if corner not in value:
            raise ValueError(f"{name} has no value for corner {corner}")
        return value[corner]

    return [corner_window(corner, corners, device_volts, **{name: at(name, corner) for name in string})
            for corner in corners]


def code_swings(window, v_cm, vout_pp, nominal_db=None):
    """Swing at S and its margin for each code, with the input at v_cm.

    S rests at v_cm + V_SG3, so each side of the swing has the smaller
    distance from S to the floor or the ceiling of the window. The
    attenuated code runs on the tap of its shared code, so S swings as at
    that code.
    """
    if nominal_db is None:
        nominal_db = NOMINAL_GAIN_DB
    if window is None:
        raise ValueError("corner window is missing (None)")
    if ATTENUATED_CODE in nominal_db and ATTENUATED_TAP not in nominal_db:
        raise ValueError(f"code {ATTENUATED_CODE} needs the nominal gain of code {ATTENUATED_TAP}, "
                         "whose tap it runs on")
    v_cm = _number("V_CM", v_cm, signed=True)
    s_rest = v_cm + window.v_sg3
    room = 2.0 * min(s_rest - window.floor, window.ceiling - s_rest)
    swings = []
    for code in sorted(nominal_db):
        swing = s_swing(nominal_db[tap_code(code)], vout_pp)
        swings.append(CodeSwing(code, swing, room - swing))
    return tuple(swings)


def _extreme(windows, value, largest):
    """The extreme value over the windows, and every corner within TIE_V of it, in order."""
    values = [value(window) for window in windows]
    extreme = max(values) if largest else min(values)
    return extreme, tuple(window.corner for window, found in zip(windows, values)
                          if abs(found - extreme) <= TIE_V)


def worst_corners(windows):
    """Narrowest window of S, and the corners that have it."""
    windows = list(windows or [])
    if not windows:
        raise ValueError("no corner windows given")
    return _extreme(windows, lambda window: window.width, largest=False)


@dataclass(frozen=True)
class CommonMode:
    v_cm: float
    low: float
    high: float
    low_corners: tuple
    high_corners: tuple

    @property
    def margin(self):
        return (self.high - self.low) / 2.0


def common_vcm(windows):
    """One V_CM for every corner, the centre of the shared input window.

    A negative margin means the input windows of the corners do not overlap.
    """
    windows = list(windows or [])
    if not windows:
        raise ValueError("no corner windows given")
    low, low_corners = _extreme(windows, lambda window: window.input_low, largest=True)
    high, high_corners = _extreme(windows, lambda window: window.input_high, largest=False)
    return CommonMode((low + high) / 2.0, low, high, low_corners, high_corners)


# Node S at its operating point

@dataclass(frozen=True)
class OpRoom:
    corner: str
    floor: float
    ceiling: float
    v_s: float
    vcm_out: float
    swing: float
    below: float
    above: float

    @property
    def least(self):
        return min(self.below, self.above)


def op_rooms(windows, op, vout_pp, code=1):
    """Room left below and above each peak of S, with S at its measured operating point.

    S rests where the op bench finds it at code, and swings by half the
    peak-to-peak swing of code on each side, between the floor and the
    ceiling of each corner's window. The attenuated code swings as the code
    whose tap it shares.
    """
    windows = list(windows or [])
    if not windows:
        raise ValueError("no corner windows given")
    if op is None:
        raise ValueError("operating points are missing (None)")
    if code not in NOMINAL_GAIN_DB:
        raise ValueError(f"unknown code {code!r}")
    half = s_swing(NOMINAL_GAIN_DB[tap_code(code)], vout_pp) / 2.0
    rooms = []
    for window in windows:
        if window.corner not in op:
            raise ValueError(f"no operating point for corner {window.corner}")
        if code not in op[window.corner]:
            raise ValueError(f"no operating point for corner {window.corner} at code {code}")
        values = op[window.corner][code]
        v_s = _number(f"v_s at {window.corner} code {code}", values.get("v_s"))
        vcm_out = _number(f"vcm_out at {window.corner} code {code}", values.get("vcm_out"))
        rooms.append(OpRoom(window.corner, window.floor, window.ceiling, v_s, vcm_out, 2.0 * half,
                            v_s - half - window.floor, window.ceiling - v_s - half))
    return rooms


def least_room(rooms):
    """Least room on either side of S, and the corners that have it."""
    rooms = list(rooms or [])
    if not rooms:
        raise ValueError("no operating-point rooms given")
    return _extreme(rooms, lambda room: room.least, largest=False)


# Bench constants

def _spice_number(value):
    for scale, suffix in ((1e12, "T"), (1e9, "G"), (1e6, "Meg"), (1e3, "k"), (1.0, ""),
                          (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= scale * (1.0 - 1e-9):
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6g}"


def follower_corner_hz(r_follow=None, c_follow=None):
    """Corner of the bench common-mode follower."""
    r_follow = _number("R_follow", R_FOLLOW if r_follow is None else r_follow)
    c_follow = _number("C_follow", C_FOLLOW if c_follow is None else c_follow)
    return 1.0 / (2.0 * math.pi * r_follow * c_follow)


def common_text():
    """Text of benches/common.inc."""
    # Check that the gains step evenly from code 0, as nominal_db(c) is written
    codes = sorted(NOMINAL_GAIN_DB)
    first = NOMINAL_GAIN_DB[0] if 0 in NOMINAL_GAIN_DB else math.nan
    step = NOMINAL_GAIN_DB.get(1, math.nan) - first
    if codes != list(range(len(codes))) or any(NOMINAL_GAIN_DB[code] != first + step * code
                                               for code in codes):
        raise ValueError(f"nominal gains {NOMINAL_GAIN_DB} do not step evenly from code 0")
    if follower_corner_hz() >= FOLLOW_CORNER_MAX_HZ:
        raise ValueError(f"the follower's corner {follower_corner_hz():.3g} Hz is not below "
                         f"{FOLLOW_CORNER_MAX_HZ:g} Hz")
    return (f"* Bench constants of gaincell6, written by python -m wangaincell.design --common "
            f"{COMMON_FILE}; do not edit\n"
            f".param ibias={_spice_number(IBIAS)}\n"
            f".param rfollow={_spice_number(R_FOLLOW)} cfollow={_spice_number(C_FOLLOW)}\n"
            "* nominal gain of each code in dB\n"
            f".func nominal_db(c) {{{first:g} + {step:g}*c}}\n"
            "* common-mode follower: the input common mode follows the average of OUTP and OUTN "
            f"below {FOLLOW_CORNER_MAX_HZ:g} Hz\n"
            ".subckt gc6_cmfollow OUTP OUTN VCM\n"
            "BAV avg 0 V=(V(OUTP)+V(OUTN))/2\n"
            "RF avg VCM {rfollow}\n"
            "CF VCM 0 {cfollow}\n"
            ".ends gc6_cmfollow\n")


def write_common(path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(common_text())
    return path


# Printed tables

def _print_table(header, rows):
    table = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in table) for column in range(len(header))]
    for index, row in enumerate(table):
        print("  ".join(cell.rjust(width) for cell, width in zip(row, widths)))
        if index == 0:
            print("  ".join("-" * width for width in widths))


def _where(places):
    """(name, code) pairs as name(code,code), names in order of first appearance."""
    grouped = {}
    for name, code in places:
        grouped.setdefault(name, []).append(str(code))
    return ",".join(f"{name}({','.join(codes)})" for name, codes in grouped.items())


def _units(units):
    return ", ".join(str(count) for count in units)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wangaincell.design",
                                     description="Print the design tables of gaincell6.")
    parser.add_argument("--common", metavar="PATH",
                        help="write the bench constants to PATH and print nothing")
    parser.add_argument("--op", metavar="PATH",
                        help=f"operating points printed by make op (default {OP_FILE})")
    parser.add_argument("--loop", metavar="PATH",
                        help=f"loop figures printed by make loop (default {LOOP_FILE})")
    parser.add_argument("--ac", metavar="PATH",
                        help=f"gains at tt printed by make gain (default {AC_FILE})")
    args = parser.parse_args(argv)

    if args.common:
        write_common(args.common)
        return 0

    # Read the bench printouts
    corners = load_corners()
    vout_pp = load_hd3_swing()
    op_path, loop_path, ac_path = (PROJECT_ROOT / default if given is None else Path(given)
                                   for given, default in ((args.op, OP_FILE), (args.loop, LOOP_FILE),
                                                          (args.ac, AC_FILE)))
    op = read_op(op_path, corners)
    loop = read_loop(loop_path, corners)
    ac = read_ac(ac_path)
    points = {corner: measured(op, loop, corner) for corner in corners}
    if "tt" not in points:
        raise ValueError("the locked corners have no tt, from which the string is designed")
    tt = points["tt"]
    r_l = R_L
    r_unit = rppd_ohms(UNIT_W, UNIT_L)
    att = drawn_attenuator()

    # Measured values at each corner
    print(f"Measured values per corner from {op_path} and {loop_path}")
    print("A is a_follower of the loop bench and r_3 = A/g_m3. The least rest margin (V_DS - V_dsat) "
          "runs over every code and every device of half P and of the bias, and the largest current "
          "over the switches that each code turns on. The other values are at code 1.")
    rows = []
    for corner, point in points.items():
        margin, margin_at = least_rest_margin(op[corner])
        current, current_at = largest_switch_current(op[corner])
        rows.append([corner, f"{point.a:.2f}", f"{point.r_3[1] / 1e3:.2f}", f"{point.g_m1[1] * 1e3:.4f}",
                     f"{point.g_m3[1] * 1e3:.4f}", f"{point.k_copy[1]:.4f}", f"{point.g_src[1] * 1e6:.2f}",
                     f"{margin:.4f}", _where(margin_at), f"{current:.4f}", _where(current_at)])
    _print_table(["Corner", "A", "r_3 kohm", "g_m1 mS", "g_m3 mS", "k_copy", "g_src uS",
                  "Least margin V", "Device(codes)", "Largest on uA", "Switch(codes)"], rows)
    print()

    # Segments per half from the tt values
    print(f"Degeneration string per half from the tt values (R_L = {R_L_UNITS} units = {r_l:.1f} ohm, "
          f"unit {UNIT_W:g} x {UNIT_L:g} um = {r_unit:.1f} ohm)")
    _print_table(["Code", "g_m1 mS", "k_copy", "g_src uS", "r_3 kohm", "Select ohm", "Bypass ohm"],
                 [[code, f"{tt.g_m1[code] * 1e3:.4f}", f"{tt.k_copy[code]:.4f}",
                   f"{tt.g_src[code] * 1e6:.2f}", f"{tt.r_3[code] / 1e3:.2f}", f"{tt.r_select[code]:.1f}",
                   f"{tt.r_bypass[code]:.1f}" if code in BYPASS_SWITCH else "-"]
                  for code in sorted(NOMINAL_GAIN_DB)])
    print("Taps from the centre outward. R_byp is the bypass switch in parallel with the string "
          "outside the tap. Error is the rounded gain less nominal.")
    taps = tt_string(op, loop, r_l, r_unit)
    _print_table(["Code", "Nominal dB", "R_c ohm", "Segment ohm", "Segment/R_L",
                  "Units", "Drawn R_c ohm", "R_byp ohm", "Error dB"],
                 [[tap.code, f"{tap.nominal_db:+.0f}", f"{tap.r_c:.1f}", f"{tap.segment:.1f}",
                   f"{tap.segment_rl:.4f}", tap.units, f"{tap.drawn_r_c:.0f}", f"{tap.r_byp:.1f}",
                   f"{tap.error_db:+.3f}"] for tap in taps])
    designed = [tap.units for tap in taps]
    drawn = half_string_units()
    print(f"Segments from the tt values: {_units(designed)}. gc6_half draws {_units(drawn)}, "
          "and the build draws rstring_half as the schematic does.")
    print()

    # Gain of both strings and of the bench at tt
    print(f"Gain at tt by the equation with the tt values, for the drawn string and for the string "
          f"from the tt values, beside g10 of {ac_path}")
    print(f"Code {ATTENUATED_CODE} runs on the tap of code {ATTENUATED_TAP} behind the drawn attenuator "
          f"of {att.ratio:.4f}. k_copy is the copy ratio for signals with the output conductance "
          "of M8 beside R_L folded in.")
    on_drawn = string_gains(drawn, tt, r_l, r_unit, att.ratio)
    on_designed = string_gains(designed, tt, r_l, r_unit, att.ratio)
    bench = against_bench(on_drawn, ac)
    _print_table(["Code", "Nominal dB", "Drawn R_c ohm", "R_byp ohm", "Drawn dB", "Drawn error",
                  "tt R_c ohm", "tt dB", "tt error", "Bench dB", "Drawn - bench"],
                 [[row.code, f"{NOMINAL_GAIN_DB[row.code]:+.0f}", f"{row.r_c:.1f}", f"{row.r_byp:.1f}",
                   f"{row.gain_db:+.3f}", f"{row.error_db:+.3f}", f"{other.r_c:.1f}",
                   f"{other.gain_db:+.3f}", f"{other.error_db:+.3f}", f"{versus.bench_db:+.3f}",
                   f"{versus.error_db:+.3f}"]
                  for row, other, versus in zip(on_drawn, on_designed, bench)])
    worst = max(bench, key=lambda row: abs(row.error_db))
    print(f"Equation less bench: {worst.error_db:+.3f} dB at worst, at code {worst.code}; "
          f"{sum(row.met() for row in bench)} of {len(bench)} codes within {EQUATION_BENCH_DB:g} dB")
    print()

    # Drawn attenuator of code 0
    print(f"Attenuator per half as drawn (R_A {ATT_UNITS_A} and R_B {ATT_UNITS_B} rppd units of "
          f"{ATT_UNIT_W:g} x {ATT_UNIT_L:g} um = {rppd_ohms(ATT_UNIT_W, ATT_UNIT_L):.1f} ohm, "
          f"cap_cmim C_A {ATT_C_A_SIDE:g} x {ATT_C_A_SIDE:g} um and C_B {ATT_C_B_SIDE:g} x "
          f"{ATT_C_B_SIDE:g} um)")
    print("C_gate is the gate capacitance that makes C_A·R_A = C_B·R_B.")
    _print_table(["Units", "R_A kohm", "R_B kohm", "R_A+R_B kohm", f"{ATTENUATOR_MIN_LOAD:g} R_L kohm",
                  "Ratio dB", "C_A fF", "C_B fF", "C_gate fF", "Corner MHz"],
                 [[f"{ATT_UNITS_A}/{ATT_UNITS_B}", f"{att.r_a / 1e3:.2f}", f"{att.r_b / 1e3:.2f}",
                   f"{(att.r_a + att.r_b) / 1e3:.2f}", f"{ATTENUATOR_MIN_LOAD * r_l / 1e3:.2f}",
                   f"{att.ratio_db:+.3f}", f"{att.c_a * 1e15:.1f}", f"{att.c_b_drawn * 1e15:.1f}",
                   f"{att.c_gate * 1e15:.1f}", f"{att.corner_hz / 1e6:.3f}"]])
    print()

    # Minimum supply at tt, code 4
    volts = _device_volts("tt", op_device_volts(op, 4))
    r_r = (sum(drawn) - drawn[0]) * r_unit
    r_bypass, r_select = tt.r_bypass[4], tt.r_select[4]
    i_b2 = 100e-6
    print(f"Minimum supply, code 4 (drawn R_r = {r_r:.1f} ohm, bypass {r_bypass:.1f} ohm, "
          f"select {r_select:.1f} ohm, I_B2 = {i_b2 * 1e6:g} uA, tt device voltages at code 4)")
    rows = []
    for label, i_b1 in (("M1 current through the string", 200e-6),
                        ("4 % mismatch of I2 only (MIT feeds M1)", 104e-6)):
        rows.append([label, f"{(i_b1 - i_b2) * 1e6:g}",
                     f"{vdd_min_string(r_r, r_select, i_b1, i_b2, volts['dv_ib1'], volts['dv_m1']):.3f}",
                     f"{vdd_min_bypassed(r_r, r_bypass, i_b1, i_b2, volts['dv_ib1'], volts['dv_m1'], r_select):.3f}",
                     f"{vdd_min_follower(volts['dv_ib1'], volts['dv_m3'], volts['v_gs1']):.3f}"])
    _print_table(["Case", "I_B1-I_B2 uA", "Eq. (5) V", "Eq. (8) V", "Eq. (9) V"], rows)
    print()

    device_volts = op_device_volts(op)
    print(f"Device voltages from {op_path}, the op bench on the schematic at code {ATTENUATED_TAP}")
    _print_table(["Corner", *DEVICE_KEYS],
                 [[name, *(f"{device_volts[name][key]:.3f}" for key in DEVICE_KEYS)]
                  for name in corners])
    print()

    # Window of S at each corner and the shared common mode
    windows = corner_windows(corners, device_volts, r_r=r_r, i_b1=104e-6, i_b2=i_b2,
                             r_sw={corner: point.r_bypass[4] for corner, point in points.items()},
                             r_select={corner: point.r_select[4] for corner, point in points.items()})
    common = common_vcm(windows)
    print(f"Window of node S and input common mode (V_CM = {common.v_cm:.3f} V at every corner)")
    _print_table(["Corner", "VDD", "VDD,min (9)", "S low", "S high", "ICMR- (10)", "ICMR+",
                  "Input low", "Input high", "S at V_CM"],
                 [[window.corner, f"{window.vdd:.2f}", f"{window.vdd_min:.3f}",
                   f"{window.s_low:.3f}", f"{window.s_high:.3f}", f"{window.icmr_low:.3f}",
                   f"{window.icmr_high:.3f}", f"{window.input_low:.3f}", f"{window.input_high:.3f}",
                   f"{common.v_cm + window.v_sg3:.3f}"]
                  for window in windows])
    print()

    print(f"Swing at S per side, Vpp, for {vout_pp * 1e3:g} mVpp differential out; margin is twice "
          "the room from S to the nearer edge, less the swing")
    header = ["Corner"] + [f"Code {code} ({NOMINAL_GAIN_DB[code]:+.0f} dB)"
                           for code in sorted(NOMINAL_GAIN_DB)]
    rows = [["swing"] + [f"{swing.swing:.3f}" for swing in code_swings(windows[0], common.v_cm, vout_pp)]]
    for window in windows:
        rows.append([window.corner] + [f"{'met' if swing.met else 'SHORT'} {swing.margin:+.3f}"
                                       for swing in code_swings(window, common.v_cm, vout_pp)])
    _print_table(header, rows)
    print()

    # S at its measured operating point
    rooms = op_rooms(windows, op, vout_pp)
    print(f"S at its operating point with the code-1 swing of {rooms[0].swing * 1e3:.0f} mVpp; "
          "the floor is the higher of V_GS1 + dV_M3 and ICMR- + V_SG3, the ceiling VDD - dV_IB1")
    _print_table(["Corner", "Floor", "Ceiling", "S", "I_out*R_L", "Room below", "Room above"],
                 [[room.corner, f"{room.floor:.3f}", f"{room.ceiling:.3f}", f"{room.v_s:.3f}",
                   f"{room.vcm_out:.3f}", f"{room.below:+.3f}", f"{room.above:+.3f}"]
                  for room in rooms])
    least, tight = least_room(rooms)
    print(f"Least room at code 1: {least * 1e3:+.0f} mV at {', '.join(tight)}")
    print()

    # Common mode and worst corner
    width, worst = worst_corners(windows)
    print(f"Common V_CM: {common.v_cm:.3f} V, worst-case margin {common.margin * 1e3:+.0f} mV")
    print(f"Shared input window: {common.low:.3f} V (set by {', '.join(common.low_corners)}) "
          f"to {common.high:.3f} V (set by {', '.join(common.high_corners)})")
    print(f"Worst corner: {', '.join(worst)} (window of S {width * 1e3:.0f} mV)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        sys.exit(f"python -m wangaincell.design: {error}")
