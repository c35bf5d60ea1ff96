# ----------------------------------------------------------------------------
# curve.py    trim curve checks and trim code choice
# ----------------------------------------------------------------------------

import math
from pathlib import Path
from typing import NamedTuple

from lenbandtrim.measure import Bound

CODES = range(64)
TARGET_HZ = 1.6

# Where junction leakage shunts the pseudo-resistor, the curve flattens and
# neighbouring codes differ by less than the low cut-off can be read (0.1 %
# at 10 points a decade). A step back smaller than this share is taken as
# flat, not as a reversal.
RESOLUTION = 0.005


class TrimError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Text form
# ----------------------------------------------------------------------------

def parse_curve(text):
    """(code, Hz or Bound) pairs from '<code> <value>' lines, in file order."""
    points = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise TrimError(f"line {number}: expected '<code> <value>', got {line!r}")
        try:
            code = int(fields[0])
        except ValueError:
            raise TrimError(f"line {number}: code {fields[0]!r} is not an integer") from None
        value = _parse_value(fields[1], number)
        points.append((code, value))

    _check_entries(points)
    return points


def _parse_value(word, number):
    for bound in Bound:
        if word == bound.value:
            return bound
    try:
        return float(word)
    except ValueError:
        raise TrimError(f"line {number}: value {word!r} is neither a number nor "
                        f"'below' or 'above'") from None


def _check_entries(points):
    seen = set()
    for code, value in points:
        if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
            raise TrimError(f"code {code!r} outside {CODES.start}..{CODES.stop - 1}")
        if code in seen:
            raise TrimError(f"code {code} appears twice")
        seen.add(code)
        if isinstance(value, Bound):
            continue
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise TrimError(f"code {code}: value {value!r} is neither a frequency nor a Bound")
        if not math.isfinite(value) or value <= 0:
            raise TrimError(f"code {code}: low cut-off {value!r} Hz is not a positive frequency")


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def check_curve(points, codes=None, target_hz=TARGET_HZ):
    """The curve sorted by code, once it is complete, fresh, monotonic and
    brackets target_hz. A curve of every code that does not bracket
    target_hz is valid too: the target then lies outside the channel's
    curve, and choose() takes the nearer end."""
    points = list(points)
    if not points:
        raise TrimError("empty trim curve")
    _check_entries(points)
    points = sorted((code, value if isinstance(value, Bound) else float(value))
                    for code, value in points)
    measured_codes = [code for code, _ in points]

    # completeness
    first, last = measured_codes[0], measured_codes[-1]
    missing = sorted(set(range(first, last + 1)) - set(measured_codes))
    if missing:
        raise TrimError(f"codes missing inside the curve: {_listing(missing)}")
    if codes is not None:
        missing = sorted(set(codes) - set(measured_codes))
        extra = sorted(set(measured_codes) - set(codes))
        if missing:
            raise TrimError(f"codes missing from the curve: {_listing(missing)}")
        if extra:
            raise TrimError(f"codes outside the expected range: {_listing(extra)}")

    # stale entries: a failed measure keeps the previous value
    for (code_a, value_a), (code_b, value_b) in zip(points, points[1:]):
        if not isinstance(value_a, Bound) and value_a == value_b:
            raise TrimError(f"code {code_b} repeats the {value_a!r} Hz of code {code_a}: stale measure")

    # bounds only as runs at the ends
    measured = [i for i, (_, value) in enumerate(points) if not isinstance(value, Bound)]
    if not measured:
        raise TrimError("no code measured inside the window, only bounds")
    head, tail = points[:measured[0]], points[measured[-1] + 1:]
    for code, value in points[measured[0]:measured[-1] + 1]:
        if isinstance(value, Bound):
            raise TrimError(f"code {code}: bound '{value.value}' inside the curve")

    # monotonic, in either direction, flat within the resolution
    values = [points[i][1] for i in measured]
    steps = [b - a for a, b in zip(values, values[1:])]
    falling = _direction(head, tail, values)
    for i, step in enumerate(steps):
        backwards = step > 0 if falling else step < 0
        if backwards and abs(step) > RESOLUTION * max(values[i], values[i + 1]):
            code = points[measured[i + 1]][0]
            raise TrimError(f"curve not monotonic at code {code}: "
                            f"{values[i]:g} Hz then {values[i + 1]:g} Hz")

    # bounds at the ends monotonicity implies
    low_end, high_end = (Bound.ABOVE, Bound.BELOW) if falling else (Bound.BELOW, Bound.ABOVE)
    for run, expected, end in ((head, low_end, "low"), (tail, high_end, "high")):
        for code, value in run:
            if value is not expected:
                raise TrimError(f"code {code}: bound '{value.value}' at the {end}-code end of a "
                                f"{'falling' if falling else 'rising'} curve, expected "
                                f"'{expected.value}'")

    if _bracket(points, target_hz) is None and measured_codes != list(CODES):
        raise TrimError(f"no two neighbouring measured codes bracket {target_hz:g} Hz "
                        f"(measured {min(values):g} Hz to {max(values):g} Hz)")
    return points


def _direction(head, tail, values):
    """True for a curve falling with code."""
    if len(values) > 1 and values[-1] != values[0]:
        return values[-1] < values[0]
    if head:
        return head[0][1] is Bound.ABOVE
    if tail:
        return tail[0][1] is Bound.BELOW
    return True


def _bracket(points, target_hz):
    """Index of the first measured neighbour pair that brackets target_hz."""
    for i, ((code_a, value_a), (code_b, value_b)) in enumerate(zip(points, points[1:])):
        if isinstance(value_a, Bound) or isinstance(value_b, Bound) or code_b != code_a + 1:
            continue
        if min(value_a, value_b) <= target_hz <= max(value_a, value_b):
            return i
    return None


def _listing(codes):
    return ", ".join(str(code) for code in codes)


# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

class Choice(NamedTuple):
    """The trimmed code, and whether target_hz lay outside the curve."""

    code: int
    outside: bool


def choose(points, target_hz=TARGET_HZ):
    """The bracketing code nearest target_hz on a log scale; a tie picks the
    lower code. On a curve of every code that does not bracket target_hz,
    the measured code nearest it on a log scale, which is an end of the
    measured run, with outside set."""
    if not isinstance(target_hz, (int, float)) or not math.isfinite(target_hz) or target_hz <= 0:
        raise TrimError(f"target {target_hz!r} Hz is not a positive frequency")
    points = check_curve(points, target_hz=target_hz)

    i = _bracket(points, target_hz)
    if i is None:
        measured = [(code, value) for code, value in points if not isinstance(value, Bound)]
        code, _ = min(measured, key=lambda point: (abs(math.log(point[1] / target_hz)), point[0]))
        return Choice(code, True)

    (code_a, value_a), (code_b, value_b) = points[i], points[i + 1]
    distance_a = abs(math.log(value_a / target_hz))
    distance_b = abs(math.log(value_b / target_hz))
    return Choice(code_a if distance_a <= distance_b else code_b, False)


def pick_code(points, target_hz=TARGET_HZ):
    """The code that choose() picks."""
    return choose(points, target_hz).code


def load_curve(path, codes=None, target_hz=TARGET_HZ):
    """Parse and check the trim curve in a file."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: no such trim curve")
    try:
        return check_curve(parse_curve(path.read_text()), codes=codes, target_hz=target_hz)
    except TrimError as error:
        raise TrimError(f"{path}: {error}") from None
