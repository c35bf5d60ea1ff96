# ----------------------------------------------------------------------------
# measure.py    gain, cut-off and noise measurements
# ----------------------------------------------------------------------------

import enum
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


class Bound(enum.Enum):
    """A low cut-off outside the measurable window."""

    BELOW = "below"
    ABOVE = "above"


# ----------------------------------------------------------------------------
# ngspice wrdata files
# ----------------------------------------------------------------------------

def read_wrdata(path, vectors=1, complex_values=True):
    """Read vectors written by wrdata: scale, real, imaginary each (scale, value if real)."""
    path = Path(path)
    if not isinstance(vectors, int) or vectors < 1:
        raise MeasureError(f"{path}: vectors must be a positive integer, got {vectors!r}")
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    width = 3 if complex_values else 2
    kind = "complex" if complex_values else "real"
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width * vectors:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected "
                               f"{width * vectors} for {vectors} {kind} vector(s)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsable number in {line.strip()!r}") from None
    if not rows:
        raise MeasureError(f"{path}: no data")

    data = np.array(rows)
    bad = ~np.isfinite(data).all(axis=1)
    if bad.any():
        raise MeasureError(f"{path}: NaN or inf in data row {np.flatnonzero(bad)[0] + 1}")

    scale = data[:, 0]
    for vector in range(1, vectors):
        if not np.array_equal(data[:, width * vector], scale):
            raise MeasureError(f"{path}: scale column of vector {vector + 1} "
                               f"differs from that of vector 1")
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: scale (frequency or time) not strictly increasing")

    if complex_values:
        values = (data[:, 1::3] + 1j * data[:, 2::3]).T
    else:
        values = data[:, 1::2].T
    return scale, values[0] if vectors == 1 else values


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------

def _checked(freq, y):
    freq = np.asarray(freq, dtype=float)
    y = np.asarray(y)
    if freq.ndim != 1 or y.shape != freq.shape:
        raise MeasureError(f"frequency and data shapes differ: {freq.shape} and {y.shape}")
    if freq.size < 2:
        raise MeasureError("fewer than two frequency points")
    if not (np.isfinite(freq).all() and np.isfinite(y).all()):
        raise MeasureError("NaN or inf in the data")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and strictly increasing")
    return freq, y


def _covers(freq, f_lo, f_hi, what):
    if f_lo < freq[0] or f_hi > freq[-1]:
        raise MeasureError(f"{what} {f_lo:g} Hz to {f_hi:g} Hz lies outside the data "
                           f"({freq[0]:g} Hz to {freq[-1]:g} Hz)")


def _crossing(x0, x1, d0, d1):
    """Root of d, linear between (x0, d0) and (x1, d1), as a frequency."""
    return float(10 ** (x0 + (x1 - x0) * d0 / (d0 - d1)))


def gain_db(values):
    return 20 * np.log10(np.abs(values))


def value_at(freq, y, f):
    """y at f, interpolated linearly against log10 f."""
    freq, y = _checked(freq, y)
    _covers(freq, f, f, "frequency")
    return np.interp(np.log10(f), np.log10(freq), y)


def lowcut_hz(freq, gain_db, ref_db, window=(0.01, 200.0)):
    """Low -3 dB point inside window, or a Bound.

    The highest upward crossing of ref_db - 3 above which the gain stays up to the window top.
    """
    freq, gain = _checked(freq, gain_db)
    f_lo, f_hi = window
    _covers(freq, f_lo, f_hi, "window")

    inside = (freq > f_lo) & (freq < f_hi)
    log_f = np.concatenate(([np.log10(f_lo)], np.log10(freq[inside]), [np.log10(f_hi)]))
    excess = np.interp(log_f, np.log10(freq), gain) - (ref_db - 3.0)

    if excess[-1] < 0:
        return Bound.ABOVE
    below = np.flatnonzero(excess < 0)
    if below.size == 0:
        return Bound.BELOW
    k = below[-1]
    return _crossing(log_f[k], log_f[k + 1], excess[k], excess[k + 1])


def highcut_hz(freq, gain_db, ref_freq):
    """First frequency above ref_freq where the gain is 3 dB under its value there."""
    freq, gain = _checked(freq, gain_db)
    ref_db = value_at(freq, gain, ref_freq)

    above = freq > ref_freq
    log_f = np.concatenate(([np.log10(ref_freq)], np.log10(freq[above])))
    excess = np.concatenate(([ref_db], gain[above])) - (ref_db - 3.0)

    fallen = np.flatnonzero(excess <= 0)
    if fallen.size == 0:
        raise MeasureError(f"gain never falls 3 dB below its value at {ref_freq:g} Hz "
                           f"up to {freq[-1]:g} Hz")
    k = fallen[0]
    return _crossing(log_f[k - 1], log_f[k], excess[k - 1], excess[k])


def peaking_db(freq, gain_db, ref_freq):
    """Highest gain above ref_freq over the gain at ref_freq; 0 when none is higher."""
    freq, gain = _checked(freq, gain_db)
    ref_db = value_at(freq, gain, ref_freq)

    above = np.flatnonzero(freq > ref_freq)
    if above.size == 0:
        return 0.0
    k = above[np.argmax(gain[above])]
    peak = gain[k]

    # vertex of a parabola through the top three points, on log f
    if above[0] < k < freq.size - 1:
        x = np.log10(freq[k - 1:k + 2])
        a, b, c = np.polyfit(x - x[1], gain[k - 1:k + 2], 2)
        if a < 0:
            peak = max(peak, c - b * b / (4 * a))

    return float(max(peak - ref_db, 0.0))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def integrate_noise(freq, density, f_lo, f_hi):
    """rms of a density in V/sqrt(Hz) over f_lo..f_hi, exact for a power law between points."""
    freq, density = _checked(freq, density)
    density = density.astype(float)
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    if not f_lo < f_hi:
        raise MeasureError(f"empty noise band {f_lo:g} Hz to {f_hi:g} Hz")
    _covers(freq, f_lo, f_hi, "noise band")

    inside = (freq > f_lo) & (freq < f_hi)
    f = np.concatenate(([f_lo], freq[inside], [f_hi]))
    power = np.concatenate(([_power_at(freq, density, f_lo)],
                            density[inside] ** 2,
                            [_power_at(freq, density, f_hi)]))

    # each segment: S = S0 (f/f0)^a, integral S0 f0 L (e^bL - 1)/(bL), b = a + 1
    f0, f1 = f[:-1], f[1:]
    s0, s1 = power[:-1], power[1:]
    span = np.log(f1 / f0)
    law = (s0 > 0) & (s1 > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.where(law, np.log(s1 / s0) / span, 0.0)
        bl = (slope + 1) * span
        growth = np.where(np.abs(bl) < 1e-12, 1.0, np.expm1(bl) / bl)
    segments = np.where(law, s0 * f0 * span * growth, 0.5 * (s0 + s1) * (f1 - f0))
    return float(np.sqrt(segments.sum()))


def _power_at(freq, density, f):
    """Density squared at f, interpolated as a power law where it can be."""
    k = min(max(np.searchsorted(freq, f) - 1, 0), freq.size - 2)
    f0, f1 = freq[k], freq[k + 1]
    s0, s1 = density[k] ** 2, density[k + 1] ** 2
    if s0 > 0 and s1 > 0:
        return float(s0 * (s1 / s0) ** (np.log(f / f0) / np.log(f1 / f0)))
    return float(s0 + (s1 - s0) * (f - f0) / (f1 - f0))


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settle_time(time, deviations, band, event=0.0, earliest=None):
    """Time from event until every deviation stays within +-band to the end
    of the record: the last sample outside the band, or 0 when none is.
    With earliest (a time at or after event, such as the switch to the
    trimmed code), the record counts as settled no sooner than earliest, so
    the result is at least earliest - event."""
    time = np.asarray(time, dtype=float)
    deviations = np.atleast_2d(np.asarray(deviations, dtype=float))
    if time.ndim != 1 or deviations.shape[1] != time.size or time.size < 2:
        raise MeasureError("settling: time and deviations do not match")
    if not (np.isfinite(time).all() and np.isfinite(deviations).all()):
        raise MeasureError("settling: NaN or inf in the record")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("settling: time is not increasing")
    if not band > 0:
        raise MeasureError(f"settling: band {band!r} is not positive")
    after = time >= event
    if not after.any():
        raise MeasureError(f"settling: the record ends before the event at {event:g} s")
    if earliest is not None:
        if not earliest >= event:
            raise MeasureError(f"settling: the earliest settled time {earliest!r} s lies "
                               f"before the event at {event:g} s")
        if earliest >= time[-1]:
            raise MeasureError(f"settling: the record ends at {time[-1]:g} s, not after "
                               f"the earliest settled time {earliest:g} s")

    outside = (np.abs(deviations) > band).any(axis=0) & after
    if outside[-1]:
        worst = np.abs(deviations[:, -1]).max()
        raise MeasureError(f"settling: still {1e3 * worst:.1f} mV from the target at the end "
                           f"of the record ({time[-1]:g} s)")
    settled = float(time[np.flatnonzero(outside)[-1]] - event) if outside.any() else 0.0
    if earliest is not None:
        settled = max(settled, float(earliest - event))
    return settled
