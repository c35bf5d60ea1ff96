# ----------------------------------------------------------------------------
# tone.py    amplitude of a known tone in a transient
# ----------------------------------------------------------------------------

import numpy as np

from lenbandtrim.measure import MeasureError


def amplitude(time, signal, freq_hz, cycles=3):
    """Peak amplitude of the tone at freq_hz, fitted with its offset by least
    squares over the last whole cycles of the record."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 8:
        raise MeasureError("tone: too few or unequal samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("tone: NaN or inf in the record")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("tone: time is not increasing")
    start = time[-1] - cycles / freq_hz
    if start < time[0]:
        raise MeasureError(f"tone: record shorter than {cycles} cycles")

    keep = time >= start
    phase = 2 * np.pi * freq_hz * time[keep]
    basis = np.column_stack((np.sin(phase), np.cos(phase), np.ones_like(phase)))
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, signal[keep], rcond=None)
    return float(np.hypot(sine, cosine))
