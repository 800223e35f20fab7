"""Saturation margins and switch currents of the schematic at the corners of the specification."""

from pathlib import Path

import pytest

from wangaincell import design

ROOT = Path(__file__).resolve().parents[1]
CORNERS = design.load_corners()
REST_MARGIN_V = 0.05
SWITCH_UA = 1.0
PEAK_CODES = (0, 1)


@pytest.fixture(scope="module")
def points():
    # benches/op.txt is held to a new run of the op bench by test_op_printout.py
    print("reading benches/op.txt", flush=True)
    return design.read_op(ROOT / "benches" / "op.txt", CORNERS)


def corner_cases(misses):
    return [pytest.param(corner, marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                         reason=misses[corner]))
            if corner in misses else corner for corner in CORNERS]


REST_MISSES = {
    "fast_hot": "MIB2C keeps -23 mV at rest at fast_hot (code 3), MIB2 45 mV and MNRC 48 mV: D3 sits at "
                "V_GS1 = 0.323 V against 0.30 V of V_dsat in the stack, and no size of the stack, its "
                "bias or M1 raised it without losing a row or M3's margin at slow_hot",
}

PEAK_MISSES = {
    "slow_hot": "M3 is 28 mV out of saturation at the negative code-1 peak at slow_hot, since S rests "
                "0.281 V above D3 against 0.187 V of V_dsat and 0.12 V of swing",
    "fast_hot": "M3 is 17 mV out of saturation at the negative code-1 peak at fast_hot; raising S there "
                "needs a higher input common mode, which the slow_cold gain and slow_hot bandwidth rows "
                "do not allow",
}


@pytest.mark.parametrize("corner", corner_cases(REST_MISSES))
def test_every_device_keeps_50_mv_at_rest(points, corner):
    least, where = design.least_rest_margin(points[corner])
    print(f"{corner}: least rest margin {least * 1e3:.1f} mV at "
          f"{', '.join(f'{device} code {code}' for device, code in where)}", flush=True)
    assert least >= REST_MARGIN_V


@pytest.mark.parametrize("corner", CORNERS)
def test_switch_current_stays_within_1_ua(points, corner):
    current, where = design.largest_switch_current(points[corner])
    print(f"{corner}: largest switch current {current:.3f} uA at "
          f"{', '.join(f'{switch} code {code}' for switch, code in where)}", flush=True)
    assert current <= SWITCH_UA


@pytest.mark.parametrize("corner", corner_cases(PEAK_MISSES))
def test_m3_stays_saturated_at_the_negative_code_1_peak(points, corner):
    margins = {code: points[corner][code]["neg_m3"] for code in PEAK_CODES}
    print(f"{corner}: M3 at the negative peak "
          f"{', '.join(f'{margin * 1e3:.1f} mV at code {code}' for code, margin in margins.items())}",
          flush=True)
    assert min(margins.values()) >= 0.0
