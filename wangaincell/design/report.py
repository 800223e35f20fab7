"""Bench constants and design tables."""

import argparse
import math
from pathlib import Path

from . import equations, printouts
from .equations import (ATT_C_A_SIDE, ATT_C_B_SIDE, ATT_UNIT_L, ATT_UNIT_W, ATT_UNITS_A, ATT_UNITS_B,
                        ATTENUATED_CODE, ATTENUATED_TAP, ATTENUATOR_MIN_LOAD, BYPASS_SWITCH,
                        EQUATION_BENCH_DB, NOMINAL_GAIN_DB, R_L, R_L_UNITS, UNIT_L, UNIT_W, _number,
                        against_bench, drawn_attenuator, half_string_units, measured, rppd_ohms,
                        string_gains, tt_string, vdd_min_bypassed, vdd_min_follower, vdd_min_string)
from .printouts import PROJECT_ROOT, load_corners, load_hd3_swing, read_ac, read_loop, read_op
from .window import (DEVICE_KEYS, _device_volts, code_swings, common_vcm, corner_windows,
                     largest_switch_current, least_rest_margin, least_room, op_device_volts, op_rooms,
                     worst_corners)

# Bench constants of benches/common.inc
IBIAS = 10e-6
R_FOLLOW = 5e3
C_FOLLOW = 32e-6
FOLLOW_CORNER_MAX_HZ = 1.0
COMMON_FILE = Path("benches/common.inc")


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
    # Take the gains off their own module when called, so that a value set there is the one checked
    nominal = equations.NOMINAL_GAIN_DB

    # Check that the gains step evenly from code 0, as nominal_db(c) is written
    codes = sorted(nominal)
    first = nominal[0] if 0 in nominal else math.nan
    step = nominal.get(1, math.nan) - first
    if codes != list(range(len(codes))) or any(nominal[code] != first + step * code
                                               for code in codes):
        raise ValueError(f"nominal gains {nominal} do not step evenly from code 0")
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
    # Take the default printouts off their own module when called, so that a path set there is used
    parser = argparse.ArgumentParser(prog="python -m wangaincell.design",
                                     description="Print the design tables of gaincell6.")
    parser.add_argument("--common", metavar="PATH",
                        help="write the bench constants to PATH and print nothing")
    parser.add_argument("--op", metavar="PATH",
                        help=f"operating points printed by make op (default {printouts.OP_FILE})")
    parser.add_argument("--loop", metavar="PATH",
                        help=f"loop figures printed by make loop (default {printouts.LOOP_FILE})")
    parser.add_argument("--ac", metavar="PATH",
                        help=f"gains at tt printed by make gain (default {printouts.AC_FILE})")
    args = parser.parse_args(argv)

    if args.common:
        write_common(args.common)
        return 0

    # Read the bench printouts
    corners = load_corners()
    vout_pp = load_hd3_swing()
    op_path, loop_path, ac_path = (PROJECT_ROOT / default if given is None else Path(given)
                                   for given, default in ((args.op, printouts.OP_FILE),
                                                          (args.loop, printouts.LOOP_FILE),
                                                          (args.ac, printouts.AC_FILE)))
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
