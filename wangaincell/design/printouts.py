"""Bench printouts and locked limits."""

import math
import re
import tomllib
from pathlib import Path

from .equations import NOMINAL_GAIN_DB, SWITCHES, _number

PROJECT_ROOT = Path(__file__).resolve().parents[2]
LIMITS_FILE = Path("signoff/gaincell6.limits.toml")
OP_FILE = Path("benches/op.txt")
LOOP_FILE = Path("benches/loop.txt")
AC_FILE = Path("benches/ac_tt.txt")

# Devices of half P and of the bias whose saturation margins the op bench prints
HALF_DEVICES = ("mib1", "mit", "m3", "m7", "m8", "mib2c", "mib2", "m1", "m1c", "m1a", "m1ac")
BIAS_DEVICES = ("mpd", "mpb1", "mpb2", "mpb3", "mb0", "mb1", "mnrc", "mnr", "mf", "mr1", "mrc")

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
