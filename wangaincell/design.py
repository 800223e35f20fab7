"""Gain cell design equations."""

import math
import numbers
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

PROJECT_ROOT = Path(__file__).resolve().parents[1]
LIMITS_FILE = Path("signoff/gaincell6.limits.toml")

# Codes and nominal gains
NOMINAL_GAIN_DB = {0: -12.0, 1: -6.0, 2: 0.0, 3: 6.0, 4: 12.0}

# Design point of gaincell6 until the ac bench measures g_m1 and A
R_L = 2000.0
G_M1 = 2e-3
LOOP_GAIN = 30.0
K_COPY = 1.0

# String unit in rppd, um
UNIT_W = 1.0
UNIT_L = 0.65

# rppd model constants at the typical corner (sheet ohm/sq, head ohm*m, width bias m)
RPPD_SHEET = 260.0
RPPD_HEAD = 35e-6
RPPD_WIDTH_BIAS = 0.006e-6

# Device voltages at each corner
DEVICE_KEYS = ("dv_ib1", "dv_m3", "dv_m1", "v_gs1", "v_sg3")

# These are starting estimates, not measurements. Replace them with the
# operating points of the ac bench once it runs. Every saturated device is
# given 0.15 V, and dv_ib1 holds MIB1 and its cascode.
STARTING_DEVICE_VOLTS = {
    "tt": {"dv_ib1": 0.30, "dv_m3": 0.15, "dv_m1": 0.15, "v_gs1": 0.50, "v_sg3": 0.55},
    "slow_hot": {"dv_ib1": 0.30, "dv_m3": 0.15, "dv_m1": 0.15, "v_gs1": 0.55, "v_sg3": 0.60},
    "slow_cold": {"dv_ib1": 0.30, "dv_m3": 0.15, "dv_m1": 0.15, "v_gs1": 0.60, "v_sg3": 0.65},
    "fast_cold": {"dv_ib1": 0.30, "dv_m3": 0.15, "dv_m1": 0.15, "v_gs1": 0.47, "v_sg3": 0.52},
    "fast_hot": {"dv_ib1": 0.30, "dv_m3": 0.15, "dv_m1": 0.15, "v_gs1": 0.42, "v_sg3": 0.47},
}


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


def half_string_units():
    """Units of each segment of one half string, centre outward, at the design point."""
    taps = design_string(G_M1, LOOP_GAIN, R_L, K_COPY, rppd_ohms(UNIT_W, UNIT_L))
    return [tap.units for tap in taps]


# Gain equation

def gain(g_m1, a, r_l, r_c, k_copy=1.0):
    """Linear gain of the cell from per-half R_L and R_c.

    This is equation (7) of "Design of a 2.5V 300MHz 80dB CMOS VGA Using a
    New Variable Degeneration Resistor" times k_copy. A and g_m1 may be
    math.inf for the ideal limit k_copy·R_L/R_c.
    """
    g_m1 = _number("g_m1", g_m1, infinite=True)
    a = _number("A", a, infinite=True)
    r_l = _number("R_L", r_l)
    r_c = _number("R_c", r_c)
    k_copy = _number("k_copy", k_copy)

    # The A/(1 + A) factor of equation (3) is the same factor as the
    # (1 + 1/A) on R_c of equation (7), so it must not be applied again.
    return k_copy * r_l / (1.0 / (g_m1 * a) + (1.0 + 1.0 / a) * r_c)


def gain_db(g_m1, a, r_l, r_c, k_copy=1.0):
    return _db(gain(g_m1, a, r_l, r_c, k_copy))


def r_c_for_gain(wanted_db, g_m1, a, r_l, k_copy=1.0):
    """R_c per half that gives wanted_db, from the inverse of gain()."""
    wanted_db = _number("wanted gain (dB)", wanted_db, signed=True)
    g_m1 = _number("g_m1", g_m1, infinite=True)
    a = _number("A", a, infinite=True)
    r_l = _number("R_L", r_l)
    k_copy = _number("k_copy", k_copy)

    target = 10.0 ** (wanted_db / 20.0)
    r_c = (k_copy * r_l / target - 1.0 / (g_m1 * a)) / (1.0 + 1.0 / a)
    if r_c <= 0:
        raise ValueError(
            f"{wanted_db:+.2f} dB cannot be reached: 1/(g_m1·A) = "
            f"{1.0 / (g_m1 * a):.4g} ohm already exceeds k_copy·R_L/G")
    return r_c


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


def design_string(g_m1, a, r_l, k_copy=1.0, r_unit=None, nominal_db=None):
    """Taps of one half string, from the centre outward.

    Each tap's R_c is solved from the full gain equation. With r_unit, the
    tap positions are rounded to whole rppd units and error_db is the gain
    of the rounded string less nominal.
    """
    if nominal_db is None:
        nominal_db = NOMINAL_GAIN_DB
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
    exact = [r_c_for_gain(gains[code], g_m1, a, r_l, k_copy) for code in codes]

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
        error = gain_db(g_m1, a, r_l, drawn_r_c, k_copy) - gains[code]
        taps.append(Tap(code, gains[code], r_c, segment, segment / r_l,
                        count, drawn_r_c, error))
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


def vdd_min_bypassed(r_r, r_sw, i_b1, i_b2, dv_ib1, dv_m1):
    """Equation (8): bypassed string, R_r shunted by its switch."""
    r_r = _number("R_r", r_r)
    r_sw = _number("R_sw", r_sw)
    current = _string_current(i_b1, i_b2)
    return ((_parallel(r_r, r_sw) + r_sw) * current + _number("dV_IB1", dv_ib1)
            + _number("dV_M1", dv_m1))


def vdd_min_follower(dv_ib1, dv_m3, v_gs1):
    """Equation (9): MIB1, M3 and M1's gate-source voltage in series."""
    return (_number("dV_IB1", dv_ib1) + _number("dV_M3", dv_m3)
            + _number("V_GS1", v_gs1))


def icmr(vdd, dv_ib1, dv_m1, v_gs1, v_sg3, v_th3, r_r, r_sw, i_b1, i_b2):
    """Input common-mode range (low, high) of equation (10)."""
    vdd = _number("VDD", vdd)
    dv_ib1 = _number("dV_IB1", dv_ib1)
    dv_m1 = _number("dV_M1", dv_m1)
    v_gs1 = _number("V_GS1", v_gs1)
    v_sg3 = _number("V_SG3", v_sg3)
    v_th3 = abs(_number("V_th3", v_th3, signed=True))
    r_r = _number("R_r", r_r)
    r_sw = _number("R_sw", r_sw)
    current = _string_current(i_b1, i_b2)

    # The paper prints dV_th1 in ICMR+; equation (6) and the circuit give dV_IB1
    high = vdd - dv_ib1 - v_sg3
    low = max((_parallel(r_r, r_sw) + r_sw) * current + dv_m1 - v_sg3, v_gs1 - v_th3)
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


# Window of node S

def s_swing(nominal_db, vout_pp):
    """Peak-to-peak swing at S on each side for a differential output vout_pp."""
    nominal_db = _number("nominal gain (dB)", nominal_db, signed=True)
    vout_pp = _number("output swing", vout_pp)
    return vout_pp / 10.0 ** (nominal_db / 20.0) / 2.0


# Two limits closer than this are one limit, and every corner that sets it is named
TIE_V = 1e-6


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


def corner_window(corner, corners, device_volts, r_r=None, r_sw=None, i_b1=None, i_b2=None):
    """Window of node S and of the input common mode at one corner.

    S must lie between V_GS1 + dV_M3 (M3 saturated) and VDD - dV_IB1 (top
    source saturated). The string term of ICMR- is counted only when r_r,
    r_sw, i_b1 and i_b2 are all given.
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
    elif any(value is None for value in string):
        raise ValueError("R_r, R_sw, I_B1 and I_B2 must be given together or not at all")
    else:
        # Take |V_th3| as V_SG3 less M3's saturation voltage
        icmr_low, icmr_high = icmr(vdd, volts["dv_ib1"], volts["dv_m1"], volts["v_gs1"],
                                   volts["v_sg3"], volts["v_sg3"] - volts["dv_m3"],
                                   r_r, r_sw, i_b1, i_b2)

    return CornerWindow(corner, vdd, vdd_min_follower(volts["dv_ib1"], volts["dv_m3"],
                                                      volts["v_gs1"]),
                        s_low, s_high, volts["v_sg3"], icmr_low, icmr_high)


def corner_windows(corners, device_volts, **string):
    """corner_window() at every corner, in the order of corners."""
    if corners is None or device_volts is None:
        raise ValueError("corners and device voltages must both be given")
    unknown = [name for name in device_volts if name not in corners]
    if unknown:
        raise ValueError(f"unknown corner {unknown[0]!r} in the device voltages; "
                         f"the locked corners are {', '.join(corners)}")
    return [corner_window(name, corners, device_volts, **string) for name in corners]


def code_swings(window, v_cm, vout_pp, nominal_db=None):
    """Swing at S and its margin for each code, with the input at v_cm.

    S rests at v_cm + V_SG3, so each side of the swing has the smaller
    distance from S to the floor or the ceiling of the window.
    """
    if nominal_db is None:
        nominal_db = NOMINAL_GAIN_DB
    if window is None:
        raise ValueError("corner window is missing (None)")
    v_cm = _number("V_CM", v_cm, signed=True)
    s_rest = v_cm + window.v_sg3
    room = 2.0 * min(s_rest - window.floor, window.ceiling - s_rest)
    return tuple(CodeSwing(code, swing, room - swing)
                 for code, swing in ((code, s_swing(nominal_db[code], vout_pp))
                                     for code in sorted(nominal_db)))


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


# Printed tables

def _print_table(header, rows):
    table = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in table) for column in range(len(header))]
    for index, row in enumerate(table):
        print("  ".join(cell.rjust(width) for cell, width in zip(row, widths)))
        if index == 0:
            print("  ".join("-" * width for width in widths))


def main():
    r_l, g_m1, a, k_copy = R_L, G_M1, LOOP_GAIN, K_COPY
    r_unit = rppd_ohms(UNIT_W, UNIT_L)

    # Segments per half
    print(f"Degeneration string per half (R_L = {r_l:g} ohm, g_m1 = {g_m1 * 1e3:g} mS, "
          f"A = {a:g}, k_copy = {k_copy:g}, unit {UNIT_W:g} x {UNIT_L:g} um = {r_unit:.1f} ohm)")
    print("Taps from the centre outward. Error is the drawn gain less nominal.")
    taps = design_string(g_m1, a, r_l, k_copy, r_unit)
    _print_table(["Code", "Nominal dB", "R_c ohm", "Segment ohm", "Segment/R_L",
                  "Units", "Drawn R_c ohm", "Error dB"],
                 [[tap.code, f"{tap.nominal_db:+.0f}", f"{tap.r_c:.1f}", f"{tap.segment:.1f}",
                   f"{tap.segment_rl:.4f}", tap.units, f"{tap.drawn_r_c:.0f}",
                   f"{tap.error_db:+.3f}"] for tap in taps])
    print()

    # Minimum supply at tt
    limits_corners = load_corners()
    vout_pp = load_hd3_swing()
    tt = STARTING_DEVICE_VOLTS["tt"]
    r_r = 3.75 * r_l
    r_sw = 250.0
    i_b2 = 100e-6
    print(f"Minimum supply, code 4 (R_r = {r_r:g} ohm, R_sw = {r_sw:g} ohm, "
          f"I_B2 = {i_b2 * 1e6:g} uA, tt device voltages)")
    rows = []
    for label, i_b1 in (("M1 current through the string", 200e-6),
                        ("4 % mismatch of I2 only (MIT feeds M1)", 104e-6)):
        rows.append([label, f"{(i_b1 - i_b2) * 1e6:g}",
                     f"{vdd_min_string(r_r, r_sw, i_b1, i_b2, tt['dv_ib1'], tt['dv_m1']):.3f}",
                     f"{vdd_min_bypassed(r_r, r_sw, i_b1, i_b2, tt['dv_ib1'], tt['dv_m1']):.3f}",
                     f"{vdd_min_follower(tt['dv_ib1'], tt['dv_m3'], tt['v_gs1']):.3f}"])
    _print_table(["Case", "I_B1-I_B2 uA", "Eq. (5) V", "Eq. (8) V", "Eq. (9) V"], rows)
    print()

    # Device voltages in use
    print("Device voltages (starting estimates, not measurements)")
    _print_table(["Corner", *DEVICE_KEYS],
                 [[name, *(f"{STARTING_DEVICE_VOLTS[name][key]:.2f}" for key in DEVICE_KEYS)]
                  for name in limits_corners])
    print()

    # Window of S at each corner and the shared common mode
    windows = corner_windows(limits_corners, STARTING_DEVICE_VOLTS,
                             r_r=r_r, r_sw=r_sw, i_b1=104e-6, i_b2=i_b2)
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

    # Common mode and worst corner
    width, worst = worst_corners(windows)
    print(f"Common V_CM: {common.v_cm:.3f} V, worst-case margin {common.margin * 1e3:+.0f} mV")
    print(f"Shared input window: {common.low:.3f} V (set by {', '.join(common.low_corners)}) "
          f"to {common.high:.3f} V (set by {', '.join(common.high_corners)})")
    print(f"Worst corner: {', '.join(worst)} (window of S {width * 1e3:.0f} mV)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
