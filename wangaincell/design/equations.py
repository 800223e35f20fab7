"""Gain equations of gaincell6."""

import math
import numbers
from dataclasses import dataclass

from scipy.optimize import brentq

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

# Select and bypass switches of half P, and the ones that each code turns on
SWITCHES = ("sw1", "sw2", "sw3", "sw4", "by2", "by3", "by4")
SELECT_SWITCH = {0: "sw1", 1: "sw1", 2: "sw2", 3: "sw3", 4: "sw4"}
BYPASS_SWITCH = {2: "by2", 3: "by3", 4: "by4"}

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
