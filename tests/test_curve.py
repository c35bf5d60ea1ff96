# ----------------------------------------------------------------------------
# test_curve.py    trim curve check and code choice tests
# ----------------------------------------------------------------------------

import pytest

from conftest import CASES
from lenbandtrim.curve import TrimError, check_curve, choose, load_curve, parse_curve, pick_code
from lenbandtrim.measure import Bound


def full_curve(nearest, falling=True, step=1.28):
    """All 64 codes, a quarter-ish per step, bounds outside 0.01 Hz to 200 Hz."""
    lines = []
    for code in range(64):
        offset = nearest - code if falling else code - nearest
        value = 1.6 * step ** offset
        if value > 200:
            lines.append(f"{code} above")
        elif value < 0.01:
            lines.append(f"{code} below")
        else:
            lines.append(f"{code} {value:.6g}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Known curves
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("falling, nearest, code", [
    (True, 37.3, 37),
    (True, 37.7, 38),
    (False, 25.6, 26),
    (False, 25.4, 25),
])
def test_full_curve(falling, nearest, code):
    points = check_curve(parse_curve(full_curve(nearest, falling)), codes=range(64))

    assert pick_code(points) == code
    assert isinstance(points[0][1], Bound) and isinstance(points[-1][1], Bound)


@pytest.mark.parametrize("case, code", [
    ("curve_falling_lower_code_nearer", 30),
    ("curve_falling_upper_code_nearer", 31),
    ("curve_rising_lower_code_nearer", 30),
    ("curve_rising_upper_code_nearer", 31),
    ("curve_falling_bounded_ends", 7),
    ("curve_rising_bounded_ends", 8),
    ("curve_geometric_mean_tie", 20),
    ("curve_exact_hit", 21),
])
def test_pick(case, code):
    assert pick_code(load_curve(CASES / f"{case}.txt")) == code


# ----------------------------------------------------------------------------
# Complete curves that do not bracket the target
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, code", [
    ("curve_complete_falling_above", 63),
    ("curve_complete_falling_below", 0),
    ("curve_complete_rising_above", 0),
    ("curve_complete_rising_below", 63),
    ("curve_complete_bound_next_to_target", 40),
])
def test_complete_curve_without_bracket_takes_nearer_end(case, code):
    points = load_curve(CASES / f"{case}.txt", codes=range(64))

    assert choose(points) == (code, True)
    assert pick_code(points) == code


def test_bracketed_curve_is_not_outside():
    points = check_curve(parse_curve(full_curve(37.3)), codes=range(64))

    assert choose(points) == (37, False)


def test_incomplete_curve_without_bracket_stays_an_error():
    text = (CASES / "curve_complete_falling_above.txt").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("0 ")]
    with pytest.raises(TrimError, match="bracket"):
        pick_code(parse_curve("\n".join(lines)))


def test_pick_other_target():
    points = load_curve(CASES / "curve_falling_bounded_ends.txt")
    assert pick_code(points, target_hz=50.0) == 4


def test_parse_keeps_file_order_and_bounds():
    points = parse_curve("# sweep from the top\n3 0.5\n\n1 above\n2 1.9\n")
    assert points == [(3, 0.5), (1, Bound.ABOVE), (2, 1.9)]
    assert check_curve(points) == [(1, Bound.ABOVE), (2, 1.9), (3, 0.5)]


# ----------------------------------------------------------------------------
# Bad curves
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("curve_comments_only", "empty"),
    ("curve_garbled_fields", "expected '<code> <value>'"),
    ("curve_garbled_code", "not an integer"),
    ("curve_garbled_value", "neither a number"),
    ("curve_code_out_of_range", "outside 0..63"),
    ("curve_repeated_code", "appears twice"),
    ("curve_zero_value", "not a positive frequency"),
    ("curve_negative_value", "not a positive frequency"),
    ("curve_nan_value", "not a positive frequency"),
    ("curve_missing_code", "missing"),
    ("curve_stale", "stale"),
    ("curve_bound_inside", "inside the curve"),
    ("curve_bound_at_wrong_end", "expected 'above'"),
    ("curve_not_monotonic", "not monotonic at code 23"),
    ("curve_flat_tail_reversal", "not monotonic at code 14"),
    ("curve_not_bracketing", "bracket"),
    ("curve_bound_next_to_target", "bracket"),
])
def test_bad_curve(case, message):
    with pytest.raises(TrimError, match=message):
        load_curve(CASES / f"{case}.txt")
    with pytest.raises(TrimError, match=message):
        pick_code(parse_curve((CASES / f"{case}.txt").read_text()))


def test_missing_file():
    with pytest.raises(TrimError, match="no such trim curve"):
        load_curve(CASES / "curve_absent.txt")


def test_codes_outside_the_expected_range():
    with pytest.raises(TrimError, match="missing from the curve"):
        load_curve(CASES / "curve_exact_hit.txt", codes=range(64))
    with pytest.raises(TrimError, match="outside the expected range"):
        load_curve(CASES / "curve_exact_hit.txt", codes=range(19, 23))


def test_only_bounds():
    with pytest.raises(TrimError, match="only bounds"):
        check_curve([(0, Bound.ABOVE), (1, Bound.BELOW)])


@pytest.mark.parametrize("target", [0.0, -1.6, float("nan")])
def test_bad_target(target):
    with pytest.raises(TrimError, match="target"):
        pick_code(parse_curve((CASES / "curve_exact_hit.txt").read_text()), target_hz=target)


def test_flat_tail_within_resolution_is_accepted():
    assert pick_code(load_curve(CASES / "curve_falling_flat_tail.txt")) == 10
