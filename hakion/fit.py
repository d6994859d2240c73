"""Best-fit line and its worst error, the measure of the transfer rows."""

import math


def _check(xs, ys):
    xs = [float(x) for x in xs]
    ys = [float(y) for y in ys]
    if len(xs) != len(ys):
        raise ValueError(f"{len(xs)} inputs against {len(ys)} outputs")
    if len(xs) < 3:
        raise ValueError(f"a best-fit line needs at least 3 points, got {len(xs)}")
    if any(math.isnan(v) or math.isinf(v) for v in xs + ys):
        raise ValueError("inputs or outputs hold a value that is not a number")
    if max(xs) == min(xs):
        raise ValueError("all inputs are equal, so no line fits")
    return xs, ys


def best_fit(xs, ys):
    """Least-squares line through (xs, ys): returns (slope, intercept)."""
    xs, ys = _check(xs, ys)
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    sxx = sum((x - mean_x) ** 2 for x in xs)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x


def residuals(xs, ys):
    slope, intercept = best_fit(xs, ys)
    return [float(y) - (slope * float(x) + intercept) for x, y in zip(xs, ys)]


def worst_error(xs, ys):
    """Largest distance of a point from the best-fit line, in the unit of ys."""
    return max(abs(r) for r in residuals(xs, ys))


def span(ys):
    ys = [float(y) for y in ys]
    return max(ys) - min(ys)


def share_of_span(xs, ys):
    """Worst error from the best-fit line as a percentage of the outputs' span."""
    width = span(ys)
    if width <= 0:
        raise ValueError("the outputs have no span")
    return 100.0 * worst_error(xs, ys) / width
