"""Window of node S at each corner."""

from dataclasses import dataclass

from .equations import (ATTENUATED_CODE, ATTENUATED_TAP, BYPASS_SWITCH, NOMINAL_GAIN_DB,
                        SELECT_SWITCH, _number, icmr, vdd_min_follower)
from .printouts import BIAS_DEVICES, HALF_DEVICES

# Device voltages at each corner
DEVICE_KEYS = ("dv_ib1", "dv_m3", "dv_m1", "v_gs1", "v_sg3")

# Two limits closer than this are one limit, and every corner that sets it is named
TIE_V = 1e-6
TIE_UA = 1e-6


# Device voltages from the op bench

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
