"""Gain cell design equations."""

from .equations import (ATTENUATED_CODE, ATTENUATED_TAP, ATTENUATOR_MIN_LOAD, ATT_C_A_SIDE,
                        ATT_C_B_SIDE, ATT_UNITS_A, ATT_UNITS_B, ATT_UNIT_L, ATT_UNIT_W, Attenuator,
                        AttenuatorUnits, BYPASS_SWITCH, BenchGain, CMIM_AREA, CMIM_PERIMETER,
                        CMIM_SQUARES, CodeGain, DRAWN_STRING_UNITS, EQUATION_BENCH_DB, Measured,
                        NOMINAL_GAIN_DB, RPPD_HEAD, RPPD_SHEET, RPPD_WIDTH_BIAS, R_L, R_L_UNITS,
                        SELECT_SWITCH, STRING_CODES, SWITCHES, Tap, UNIT_L, UNIT_W, against_bench,
                        attenuator, attenuator_units, bypass_resistance, centre_capacitor,
                        cmim_farads, design_string, drawn_attenuator, gain, gain_db,
                        half_string_units, icmr, measured, r_c_for_gain, rppd_ohms,
                        string_gain_errors, string_gains, tt_string, vdd_min_bypassed,
                        vdd_min_follower, vdd_min_string)
from .printouts import (AC_CLOAD, AC_CORNER, AC_FILE, AC_KEYS, AC_ROUNDING_DB, BIAS_DEVICES,
                        HALF_DEVICES, LIMITS_FILE, LOOP_FILE, LOOP_KEYS, OP_FILE, OP_KEYS,
                        PROJECT_ROOT, load_corners, load_hd3_swing, read_ac, read_loop, read_op)
from .window import (CodeSwing, CommonMode, CornerWindow, DEVICE_KEYS, OpRoom, TIE_UA, TIE_V,
                     code_swings, common_vcm, corner_window, corner_windows, largest_switch_current,
                     least_rest_margin, least_room, op_device_volts, op_rooms, s_swing, tap_code,
                     worst_corners)
from .report import (COMMON_FILE, C_FOLLOW, FOLLOW_CORNER_MAX_HZ, IBIAS, R_FOLLOW, common_text,
                     follower_corner_hz, main, write_common)
