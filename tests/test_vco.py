import numpy as np
import pytest

from benches.vco import KVCO_CENTRES, KVCO_HALF_SPAN, KVCO_SWEEP, kvco_ratio, secant_kvco
from snipe.measure import MeasureError


def quadratic(vctrl, linear, square):
    vctrl = np.asarray(vctrl, dtype=float)
    return 5.8e9 + linear * vctrl + square * vctrl ** 2


# SECANT
def test_secant_of_a_quadratic_is_its_slope_at_the_centre():
    slopes = secant_kvco(KVCO_SWEEP, quadratic(KVCO_SWEEP, 300e6, 200e6), KVCO_CENTRES, KVCO_HALF_SPAN)
    assert slopes == pytest.approx([300e6 + 400e6 * centre for centre in KVCO_CENTRES], rel=1e-9)


def test_secant_follows_a_falling_curve():
    slopes = secant_kvco(KVCO_SWEEP, quadratic(KVCO_SWEEP, -300e6, 0.0), KVCO_CENTRES, KVCO_HALF_SPAN)
    assert slopes == pytest.approx([-300e6] * len(KVCO_CENTRES), rel=1e-9)


def test_secant_ignores_the_order_of_the_points():
    reversed_sweep = KVCO_SWEEP[::-1]
    slopes = secant_kvco(reversed_sweep, quadratic(reversed_sweep, 300e6, 200e6), KVCO_CENTRES, KVCO_HALF_SPAN)
    assert slopes[0] == pytest.approx(460e6, rel=1e-9)
    assert slopes[-1] == pytest.approx(620e6, rel=1e-9)


def test_secant_refuses_a_missing_point():
    sweep = KVCO_SWEEP[1:]
    with pytest.raises(MeasureError):
        secant_kvco(sweep, quadratic(sweep, 300e6, 0.0), KVCO_CENTRES, KVCO_HALF_SPAN)


def test_secant_refuses_garbled_points():
    frequency = quadratic(KVCO_SWEEP, 300e6, 0.0)
    frequency[3] = np.nan
    with pytest.raises(MeasureError):
        secant_kvco(KVCO_SWEEP, frequency, KVCO_CENTRES, KVCO_HALF_SPAN)
    with pytest.raises(MeasureError):
        secant_kvco(KVCO_SWEEP, frequency[:-1], KVCO_CENTRES, KVCO_HALF_SPAN)
    with pytest.raises(MeasureError):
        secant_kvco(KVCO_SWEEP + (0.375,), quadratic(KVCO_SWEEP + (0.375,), 300e6, 0.0), KVCO_CENTRES,
                    KVCO_HALF_SPAN)


# RATIO
def test_ratio_takes_the_worst_at_either_end():
    rising = secant_kvco(KVCO_SWEEP, quadratic(KVCO_SWEEP, 300e6, 200e6), KVCO_CENTRES, KVCO_HALF_SPAN)
    falling = secant_kvco(KVCO_SWEEP, quadratic(KVCO_SWEEP, 780e6, -200e6), KVCO_CENTRES, KVCO_HALF_SPAN)
    for slopes in (rising, falling):
        assert kvco_ratio(KVCO_CENTRES, slopes, 0.45, 0.75) == pytest.approx(480 / 600, rel=1e-9)
        assert kvco_ratio(KVCO_CENTRES, slopes, 0.40, 0.80) == pytest.approx(460 / 620, rel=1e-9)


def test_ratio_sees_a_dip_inside_the_window():
    slopes = np.full(len(KVCO_CENTRES), 500e6)
    slopes[4] = 400e6
    slopes[0] = 300e6
    assert kvco_ratio(KVCO_CENTRES, slopes, 0.45, 0.75) == pytest.approx(0.8)
    assert kvco_ratio(KVCO_CENTRES, slopes, 0.40, 0.80) == pytest.approx(0.6)


def test_ratio_refuses_a_window_it_does_not_cover():
    slopes = np.full(len(KVCO_CENTRES), 500e6)
    with pytest.raises(MeasureError):
        kvco_ratio(KVCO_CENTRES, slopes, 0.35, 0.80)
    with pytest.raises(MeasureError):
        kvco_ratio(KVCO_CENTRES[:-1], slopes[:-1], 0.40, 0.80)


def test_ratio_refuses_garbled_or_falling_slopes():
    slopes = np.full(len(KVCO_CENTRES), 500e6)
    slopes[2] = np.nan
    with pytest.raises(MeasureError):
        kvco_ratio(KVCO_CENTRES, slopes, 0.40, 0.80)
    with pytest.raises(MeasureError):
        kvco_ratio(KVCO_CENTRES, np.full(len(KVCO_CENTRES) - 1, 500e6), 0.40, 0.80)
    with pytest.raises(MeasureError):
        kvco_ratio(KVCO_CENTRES, np.full(len(KVCO_CENTRES), -500e6), 0.40, 0.80)


def test_sweep_holds_both_ends_of_every_secant():
    for centre in KVCO_CENTRES:
        for edge in (centre - KVCO_HALF_SPAN, centre + KVCO_HALF_SPAN):
            assert min(abs(point - edge) for point in KVCO_SWEEP) < 1e-9
