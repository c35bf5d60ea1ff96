# ----------------------------------------------------------------------------
# test_fit.py    Levenberg-Marquardt fit and anchored line tests
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from lenbandtrim.fit import FitError, least_squares, line_through

X = np.linspace(0.0, 40.0, 41)


def decay(a, b):
    return a * np.exp(-X / b)


# ----------------------------------------------------------------------------
# least_squares on laws with a known answer
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("a, b, start", [
    (3.7, 12.5, [1.0, 1.0]),       # start a factor 3.7 and 12.5 low
    (0.02, 4.0, [5.0, 30.0]),      # start a factor 250 and 7.5 high
])
def test_exponential_decay_recovered_from_a_poor_start(a, b, start):
    y = decay(a, b)
    p, cost = least_squares(lambda q: decay(*q) - y, start)

    assert p[0] == pytest.approx(a, rel=1e-8)
    assert p[1] == pytest.approx(b, rel=1e-8)
    assert cost < 1e-20 * float(y @ y)


def test_three_parameters_with_offset():
    a, b, c = 2.5, 7.0, -0.4
    y = decay(a, b) + c
    p, _ = least_squares(lambda q: decay(q[0], q[1]) + q[2] - y, [1.0, 2.0, 0.0])

    assert p == pytest.approx([a, b, c], rel=1e-7)


def test_sum_of_squares_is_returned():
    """Data off the law by a known amount: a constant fitted to 1, 2, 3, 6
    is their mean 3, and the sum of squares is 4 + 1 + 0 + 9 = 14. The fit
    stops once a step gains less than 1e-12 of the cost, which leaves the
    parameter within about sqrt(1e-12) of the answer."""
    y = np.array([1.0, 2.0, 3.0, 6.0])
    p, cost = least_squares(lambda q: q[0] - y, [100.0])

    assert p[0] == pytest.approx(3.0, rel=1e-6)
    assert cost == pytest.approx(14.0, rel=1e-9)


def test_start_at_the_answer_stays():
    y = decay(3.7, 12.5)
    p, cost = least_squares(lambda q: decay(*q) - y, [3.7, 12.5])

    assert p == pytest.approx([3.7, 12.5], rel=1e-12)
    assert cost < 1e-25


# ----------------------------------------------------------------------------
# Residuals that are not finite
# ----------------------------------------------------------------------------

def test_nan_residuals_at_the_start_fail():
    y = np.log(decay(3.7, 12.5))
    # log of a negative amplitude: NaN at the start
    with pytest.raises(FitError, match="not finite at the start"):
        least_squares(lambda q: np.log(decay(*q)) - y, [-1.0, 10.0])


def test_infinite_residuals_at_the_start_fail():
    with pytest.raises(FitError, match="not finite at the start"):
        least_squares(lambda q: np.exp(q[0] * X) - 1.0, [1e5])


def test_overflow_error_at_the_start_fails():
    """math.exp raises where numpy gives inf: both are a failed start."""
    with pytest.raises(FitError, match="not finite at the start"):
        least_squares(lambda q: np.array([math.exp(q[0]) - 1.0]), [1e4])


def test_division_by_zero_at_the_start_fails():
    with pytest.raises(FitError, match="not finite at the start"):
        least_squares(lambda q: np.array([1.0 / q[0] - 2.0]), [0.0])


# ----------------------------------------------------------------------------
# line_through
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [2.5e-3, -2.5e-3])
def test_line_through_exact_points(slope):
    x0, y0 = 27.0, 1.0
    x = np.array([0.0, 35.0, 70.0])
    assert line_through(x, y0 + slope * (x - x0), x0, y0) == pytest.approx(slope, rel=1e-12)


def test_line_through_is_anchored():
    """Points (1, 2) and (2, 3) from the anchor (0, 0): the line through the
    anchor has slope (1*2 + 2*3)/(1 + 4) = 1.6, not the free fit's 1."""
    assert line_through([1.0, 2.0], [2.0, 3.0], 0.0, 0.0) == pytest.approx(1.6, rel=1e-12)
    # the same points seen from an anchor moved by (10, 5)
    assert line_through([11.0, 12.0], [7.0, 8.0], 10.0, 5.0) == pytest.approx(1.6, rel=1e-12)


def test_line_through_ignores_points_on_the_anchor():
    assert line_through([27.0, 37.0], [9.0, 1.0 + 0.5], 27.0, 1.0) == pytest.approx(0.05, rel=1e-12)


@pytest.mark.parametrize("x", [[27.0, 27.0], []])
def test_line_through_no_point_away_from_the_anchor(x):
    with pytest.raises(FitError, match="no point away from the anchor"):
        line_through(x, [1.0] * len(x), 27.0, 1.0)
