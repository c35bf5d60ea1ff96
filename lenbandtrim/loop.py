# ----------------------------------------------------------------------------
# loop.py    phase margin of a loop gain from wrdata files
# ----------------------------------------------------------------------------
# T is the loop gain of a negative-feedback loop with closed loop ~ 1/(1 + T),
# so its phase is near 0 deg where |T| is large. A file holding the return
# ratio of the other convention (phase near -180 deg there) is refused rather
# than flipped, because a sign error in the loop would look just the same.

import os
import sys
from pathlib import Path

import numpy as np

from lenbandtrim.measure import MeasureError, read_wrdata


def unity_crossing(freq, loop_gain):
    """(frequency, phase margin in deg) where |T| first falls through 1."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.ndim != 1 or loop_gain.shape != freq.shape or freq.size < 2:
        raise MeasureError("loop gain needs matching frequency and T vectors of two points or more")
    if not (np.isfinite(freq).all() and np.isfinite(loop_gain).all()):
        raise MeasureError("NaN or inf in the loop gain")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and strictly increasing")

    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    if magnitude_db[0] <= 0:
        raise MeasureError(f"|T| starts at {magnitude_db[0]:.1f} dB at {freq[0]:g} Hz, "
                           f"not above 1")

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) >= 90:
        raise MeasureError(f"T starts at {phase[0]:.0f} deg at {freq[0]:g} Hz, not near 0: "
                           f"positive feedback, or T given as -T (closed loop ~ 1/(1 - T))")

    fallen = np.flatnonzero(magnitude_db <= 0)
    if fallen.size == 0:
        raise MeasureError(f"|T| never falls to 1 up to {freq[-1]:g} Hz")
    k = fallen[0]
    share = magnitude_db[k - 1] / (magnitude_db[k - 1] - magnitude_db[k])

    log_f = np.log10(freq)
    crossover = 10 ** (log_f[k - 1] + share * (log_f[k] - log_f[k - 1]))
    margin = 180 + phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(crossover), float(margin)


def phase_margin_deg(freq, loop_gain):
    """180 deg plus the phase of T where |T| first falls through 1."""
    return unity_crossing(freq, loop_gain)[1]


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def _locate(name):
    """A bare name lives in $SIGNOFF_DIR when that is set."""
    path = Path(name)
    run_dir = os.environ.get("SIGNOFF_DIR")
    if run_dir and path.name == name:
        return Path(run_dir) / name
    return path


def main(argv=None):
    names = sys.argv[1:] if argv is None else list(argv)
    if not names:
        print("usage: python3 -m lenbandtrim.loop FILE [FILE ...]", file=sys.stderr)
        return 2

    margins = []
    failed = False
    for name in names:
        try:
            freq, loop_gain = read_wrdata(_locate(name))
        except MeasureError as error:
            print(error, file=sys.stderr)
            failed = True
            continue
        try:
            crossover, margin = unity_crossing(freq, loop_gain)
        except MeasureError as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{name}: phase margin {margin:.1f} deg at {crossover:.3g} Hz")
        margins.append(margin)

    if failed:
        return 1
    print(f"phase_margin_deg = {min(margins):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
