# ----------------------------------------------------------------------------
# fit.py    least-squares fit of a law to block simulation data
# ----------------------------------------------------------------------------

import numpy as np


class FitError(ValueError):
    pass


def _evaluate(residuals, p):
    """The residuals, or None where the law overflows or is not finite."""
    try:
        with np.errstate(all="ignore"):
            r = np.asarray(residuals(p), dtype=float)
    except (OverflowError, ZeroDivisionError, ValueError):
        return None
    return r if np.all(np.isfinite(r)) else None


def least_squares(residuals, start, iterations=200, tolerance=1e-12):
    """Levenberg-Marquardt: the parameters that minimise the sum of squares
    of residuals(p), from start, with a Jacobian by forward differences.
    Returns (parameters, sum of squares). Raises FitError when the residuals
    are not finite at the start."""
    p = np.array(start, dtype=float)
    r = _evaluate(residuals, p)
    if r is None:
        raise FitError(f"residuals not finite at the start {list(start)}")
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, p.size))
        for j in range(p.size):
            step = 1e-7 * max(abs(p[j]), 1e-3)
            shifted = p.copy()
            shifted[j] += step
            moved = _evaluate(residuals, shifted)
            if moved is None:
                raise FitError(f"residuals not finite next to {list(p)}")
            jacobian[:, j] = (moved - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            try:
                delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30),
                                        -gradient)
            except np.linalg.LinAlgError:
                delta = np.zeros_like(p)
            trial = p + delta
            r_trial = _evaluate(residuals, trial)
            cost_trial = np.inf if r_trial is None else float(r_trial @ r_trial)
            if cost_trial < cost:
                improvement = cost - cost_trial
                p, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
            if damping > 1e12:
                return p, cost
        if improvement <= tolerance * max(cost, 1e-300):
            break
    return p, cost


def line_through(x, y, x0, y0):
    """Slope of the least-squares line through (x0, y0) and the points."""
    x = np.asarray(x, dtype=float) - x0
    y = np.asarray(y, dtype=float) - y0
    if not np.any(x):
        raise FitError("no point away from the anchor")
    return float(x @ y / (x @ x))
