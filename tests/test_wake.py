import pytest

from hakion import wake


def test_first_settled_code_after_release():
    strobes = [(1.2e-6, 90), (2.2e-6, 131), (3.2e-6, 130), (4.2e-6, 130), (5.2e-6, 130)]
    assert wake.wake_time(0.1e-6, strobes) == pytest.approx(2.1e-6)


def test_order_of_strobes_does_not_matter():
    strobes = [(1.2e-6, 90), (2.2e-6, 131), (3.2e-6, 130), (4.2e-6, 130), (5.2e-6, 130)]
    assert wake.wake_time(0.1e-6, list(reversed(strobes))) == pytest.approx(2.1e-6)


def test_a_code_that_leaves_the_band_restarts_the_count():
    strobes = [(1e-6, 130), (2e-6, 126), (3e-6, 130), (4e-6, 130), (5e-6, 130)]
    assert wake.wake_time(0.0, strobes) == pytest.approx(3e-6)


def test_early_codes_both_sides():
    low = [(1e-6, 120), (2e-6, 130), (3e-6, 130), (4e-6, 130)]
    high = [(1e-6, 140), (2e-6, 130), (3e-6, 130), (4e-6, 130)]
    assert wake.wake_time(0.0, low) == wake.wake_time(0.0, high) == pytest.approx(2e-6)


def test_unsettled_tail_fails():
    with pytest.raises(ValueError):
        wake.wake_time(0.0, [(1e-6, 100), (2e-6, 110), (3e-6, 120)])


def test_no_strobes_fails():
    with pytest.raises(ValueError):
        wake.wake_time(0.0, [])


def test_strobe_before_release_fails():
    with pytest.raises(ValueError):
        wake.wake_time(2e-6, [(1e-6, 130), (3e-6, 130), (4e-6, 130), (5e-6, 130)])


def test_three_agreeing_codes_settle():
    assert wake.settled_code([90, 130, 131, 130], 3) == pytest.approx(391 / 3)


def test_two_agreeing_codes_are_not_enough_for_three():
    with pytest.raises(ValueError):
        wake.settled_code([90, 126, 130, 130], 3)


def test_garbled_code_fails():
    with pytest.raises(ValueError):
        wake.wake_time(0.0, [(1e-6, "x"), (2e-6, 130), (3e-6, 130), (4e-6, 130)])
