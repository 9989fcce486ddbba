import numpy as np
import pytest

from benches.outbuf import deck, peak_to_peak, settled_swing, vctrl_for
from snipe.measure import MeasureError

TIME = np.linspace(0.0, 10e-9, 10001)


def sine(amplitude, frequency=6.05e9):
    return amplitude * np.sin(2 * np.pi * frequency * TIME)


# PEAK TO PEAK
def test_peak_to_peak_of_a_sine_in_its_window():
    assert peak_to_peak(TIME, sine(0.25), 5e-9) == pytest.approx(0.5, rel=1e-3)


def test_peak_to_peak_refuses_garbled_waveforms():
    values = sine(0.25)
    values[9000] = np.nan
    with pytest.raises(MeasureError):
        peak_to_peak(TIME, values, 5e-9)
    with pytest.raises(MeasureError):
        peak_to_peak(TIME, sine(0.25)[:-1], 5e-9)
    with pytest.raises(MeasureError):
        peak_to_peak(TIME, sine(0.25), 9.99e-9)
    with pytest.raises(MeasureError):
        peak_to_peak(np.array([]), np.array([]), 0.0)


# SETTLING
def test_settled_swing_takes_the_last_window():
    assert settled_swing(TIME, sine(0.25), 2e-9, 5e-9, 1e-3) == pytest.approx(0.5, rel=1e-3)


def test_settled_swing_refuses_a_drifting_swing():
    drifting = sine(0.25) * (1 - 0.02 * TIME / TIME[-1])
    with pytest.raises(MeasureError):
        settled_swing(TIME, drifting, 2e-9, 5e-9, 1e-3)


# TUNING
def test_vctrl_meets_the_target_on_a_quadratic_curve():
    points = [(v, 5.9e9 + 0.4e9 * (v - 0.6) - 0.1e9 * (v - 0.6) ** 2) for v in (0.45, 0.6, 0.75)]
    vctrl, _ = vctrl_for(points, 6.0e9)
    assert 5.9e9 + 0.4e9 * (vctrl - 0.6) - 0.1e9 * (vctrl - 0.6) ** 2 == pytest.approx(6.0e9, rel=1e-9)


def test_vctrl_stops_at_the_nearer_end_of_the_range():
    points = [(v, 5.9e9 + 0.1e9 * v) for v in (0.45, 0.6, 0.75)]
    assert vctrl_for(points, 7.0e9)[0] == 0.9
    assert vctrl_for(points, 5.0e9)[0] == 0.3


def test_vctrl_refuses_garbled_points():
    with pytest.raises(MeasureError):
        vctrl_for([(0.45, 5.9e9), (0.6, 6.0e9)], 6.0e9)
    with pytest.raises(MeasureError):
        vctrl_for([(0.45, 5.9e9), (0.6, np.nan), (0.75, 6.1e9)], 6.0e9)
    with pytest.raises(MeasureError):
        vctrl_for([(0.45, 6.1e9), (0.6, 6.0e9), (0.75, 5.9e9)], 6.0e9)


# DECK
def test_deck_sets_the_band_bits_and_vctrl():
    text = deck("title", 5, 0.7205, 1e-9, "table.txt")
    assert text.startswith("* title\n")
    assert "v_b0 b0_src 0 {1*vdd}" in text and "v_b1 b1_src 0 {0*vdd}" in text and "v_b2 b2_src 0 {1*vdd}" in text
    assert "v_vctrl vctrl_src 0 0.7205" in text
    assert "xprescaler VDDP VDD 0 cml_en ipsc bp bn mc prst pp pn prescaler" in text
