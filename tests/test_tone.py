# ----------------------------------------------------------------------------
# test_tone.py    tone amplitude fit
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from lenbandtrim.measure import MeasureError
from lenbandtrim.tone import amplitude


def record(amp, freq=1e3, offset=0.9, phase=0.7, length=6e-3, step=1e-6):
    time = np.arange(0, length, step)
    return time, offset + amp * np.sin(2 * np.pi * freq * time + phase)


def test_known_amplitude_with_offset():
    time, signal = record(0.02)
    assert amplitude(time, signal, 1e3) == pytest.approx(0.02, rel=1e-4)


def test_peak_not_peak_to_peak_or_rms():
    time, signal = record(100e-6, offset=0.0)
    assert amplitude(time, signal, 1e3) == pytest.approx(100e-6, rel=1e-4)


def test_harmonic_is_kept_apart():
    time, signal = record(0.02)
    _, third = record(0.05, freq=3e3, offset=0.0, phase=0.0)
    assert amplitude(time, signal + third, 1e3) == pytest.approx(0.02, rel=1e-4)
    assert amplitude(time, signal + third, 3e3) == pytest.approx(0.05, rel=1e-4)


def test_uneven_steps():
    time = np.sort(np.random.default_rng(1).uniform(0, 6e-3, 8000))
    signal = 0.3 + 0.01 * np.cos(2 * np.pi * 1e3 * time)
    assert amplitude(time, signal, 1e3) == pytest.approx(0.01, rel=1e-3)


@pytest.mark.parametrize("case", ["short", "nan", "unequal", "backwards"])
def test_bad_records_fail(case):
    time, signal = record(0.02)
    if case == "short":
        time, signal = time[:1000], signal[:1000]
    elif case == "nan":
        signal[10] = np.nan
    elif case == "unequal":
        signal = signal[:-1]
    else:
        time = time[::-1]
    with pytest.raises(MeasureError):
        amplitude(time, signal, 1e3)
