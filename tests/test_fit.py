import math

import pytest

from hakion import fit

PH = [2 + 1.25 * k for k in range(9)]


def test_straight_line_is_recovered():
    codes = [20 + 25 * x for x in PH]
    slope, intercept = fit.best_fit(PH, codes)
    assert slope == pytest.approx(25)
    assert intercept == pytest.approx(20)
    assert fit.worst_error(PH, codes) == pytest.approx(0, abs=1e-9)


def test_worst_error_of_one_bent_point():
    # one point 9 codes above a line of nine: the fit moves by 1 at that point
    codes = [10.0 * x for x in PH]
    codes[4] += 9
    assert fit.worst_error(PH, codes) == pytest.approx(8.0)


def test_worst_error_picks_the_largest_in_either_order():
    small_first = [5.0 * x for x in PH]
    small_first[1] += 1.0
    small_first[7] -= 6.0
    large_first = [5.0 * x for x in PH]
    large_first[1] += 6.0
    large_first[7] -= 1.0
    for codes in (small_first, large_first):
        worst = fit.worst_error(PH, codes)
        assert 4.0 < worst < 6.0
        assert worst == pytest.approx(max(abs(r) for r in fit.residuals(PH, codes)))
        assert fit.worst_error(list(reversed(PH)), list(reversed(codes))) == pytest.approx(worst)


def test_sign_of_slope():
    assert fit.best_fit([0, 1, 2], [3, 2, 1])[0] == pytest.approx(-1)


def test_share_of_span():
    # a parabola over 0..2: residuals of x^2 against its best line
    xs = [0, 1, 2]
    ys = [0, 1, 4]
    # line y = 2x - 1/3, residuals 1/3, -2/3, 1/3, span 4
    assert fit.share_of_span(xs, ys) == pytest.approx(100 * (2 / 3) / 4)


@pytest.mark.parametrize("xs, ys", [
    ([1, 2], [1, 2]),
    ([1, 2, 3], [1, 2]),
    ([1, 1, 1], [1, 2, 3]),
    ([1, 2, 3], [1, math.nan, 3]),
    ([1, 2, "x"], [1, 2, 3]),
])
def test_bad_input_fails(xs, ys):
    with pytest.raises(ValueError):
        fit.worst_error(xs, ys)


def test_flat_output_has_no_span():
    with pytest.raises(ValueError):
        fit.share_of_span([1, 2, 3], [5, 5, 5])
