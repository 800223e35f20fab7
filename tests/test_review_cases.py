"""Record length of the spur bench (second review, case 5)."""

import numpy as np
import pytest

RATE = 10e9
TONE = 20e6


def leakage(record):
    """Next-bin and 100-bin leakage of a pure tone, in dBc, rectangular window."""
    samples = int(round(record * RATE))
    spectrum = np.abs(np.fft.rfft(np.sin(2 * np.pi * TONE * np.arange(samples) / RATE)))
    peak = int(np.argmax(spectrum))
    return tuple(20 * np.log10(max(spectrum[peak + offset], 1e-300) / spectrum[peak]) for offset in (1, 100))


def test_counter_period_alone_leaks():
    next_bin, far = leakage(2.56e-6)
    print(f"2.56 us: {next_bin:.1f} dBc next bin, {far:.1f} dBc 100 bins away")
    assert next_bin == pytest.approx(-12.0, abs=0.5)
    assert far > -60


def test_common_period_is_clean():
    next_bin, far = leakage(12.8e-6)
    print(f"12.8 us: {next_bin:.1f} dBc next bin, {far:.1f} dBc 100 bins away")
    assert next_bin < -200 and far < -200
