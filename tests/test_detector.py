import numpy as np
import pytest

from snipe import detector
from snipe.measure import MeasureError

PERIOD = 5e-9


def pulses(phases, up=150e-6, dn=120e-6, reset=200e-12, step=1e-12):
    """Pump current of a run whose fb lags each reference edge by phases[k]: up from the reference edge and dn from
    the fb edge, both until reset after the later one."""
    t = np.arange(0, (len(phases) + 1) * PERIOD, step)
    current = np.zeros_like(t)
    ref_edges = PERIOD * (0.5 + np.arange(len(phases)))
    fb_edges = ref_edges + np.asarray(phases)
    for ref, fb in zip(ref_edges, fb_edges):
        end = max(ref, fb) + reset
        current += up * ((t >= ref) & (t < end)) - dn * ((t >= fb) & (t < end))
    return t, current, ref_edges, fb_edges


def test_cycle_charges_give_the_up_current_times_the_lag():
    phases = [0.0, 20e-12, 20e-12, -20e-12, 20e-12]
    t, current, ref_edges, fb_edges = pulses(phases, up=100e-6, dn=100e-6)
    phase, charge = detector.cycle_charges(t, current, ref_edges, fb_edges, PERIOD)
    assert phase == pytest.approx(phases[1:], abs=1e-15)
    assert charge == pytest.approx([2e-15, 2e-15, -2e-15, 2e-15], rel=0.06)


def test_cycle_charges_refuse_garbled_input():
    t, current, ref_edges, fb_edges = pulses([0.0] * 4)
    with pytest.raises(MeasureError):
        detector.cycle_charges(t, current[:-1], ref_edges, fb_edges, PERIOD)
    with pytest.raises(MeasureError):
        detector.cycle_charges(t, np.where(t > 1e-9, np.nan, current), ref_edges, fb_edges, PERIOD)
    with pytest.raises(MeasureError):
        detector.cycle_charges(t, current, ref_edges, fb_edges[:0], PERIOD)
    with pytest.raises(MeasureError):
        detector.cycle_charges(t, current, ref_edges, fb_edges[:1] + 3 * PERIOD, PERIOD)
    with pytest.raises(MeasureError):
        detector.cycle_charges(t, current, ref_edges[:1], fb_edges, PERIOD)


def test_secant_step_lands_on_the_zero_of_a_line():
    line = lambda x: 150e-6 * (x - 12e-12)
    points = [(0.0, line(0.0)), (10e-12, line(10e-12))]
    assert detector.secant_step(points) == pytest.approx(12e-12)
    assert detector.secant_step(points[::-1]) == pytest.approx(12e-12)
    assert detector.secant_step(points[:1]) == pytest.approx(10e-12)
    assert detector.secant_step([(0.0, -line(0.0))]) == pytest.approx(-10e-12)


def test_secant_step_refuses_a_falling_or_flat_charge():
    with pytest.raises(MeasureError):
        detector.secant_step([(0.0, 1e-15), (10e-12, -1e-15)])
    with pytest.raises(MeasureError):
        detector.secant_step([(0.0, 1e-15), (10e-12, 1e-15)])
    with pytest.raises(MeasureError):
        detector.secant_step([])


def test_zero_of_interpolates_between_the_nearest_points_either_side():
    points = [(-20e-12, -3e-15), (-10e-12, -1e-15), (10e-12, 3e-15), (30e-12, 9e-15)]
    assert detector.zero_of(points) == pytest.approx(-5e-12)
    assert detector.zero_of(points[::-1]) == pytest.approx(-5e-12)
    with pytest.raises(MeasureError):
        detector.zero_of([(0.0, 1e-15), (10e-12, 2e-15)])
    with pytest.raises(MeasureError):
        detector.zero_of([(0.0, -1e-15), (float("nan"), 2e-15)])


def test_slopes_about_the_zero_separate_the_two_sides():
    zero = 3e-12
    offsets = np.array([0, 5, 10, 5, 0, -5, -10, -5, 0]) * 1e-12
    charge = np.where(offsets >= 0, 150e-6 * offsets, 120e-6 * offsets)
    slopes = detector.slopes_about(offsets + zero, charge, zero)
    assert slopes["up"] == pytest.approx(150e-6)
    assert slopes["dn"] == pytest.approx(120e-6)
    swapped = detector.slopes_about(zero - offsets, -charge[::1], zero)
    assert swapped["up"] == pytest.approx(120e-6)
    assert swapped["dn"] == pytest.approx(150e-6)


def test_slopes_about_refuse_one_sided_points():
    with pytest.raises(MeasureError):
        detector.slopes_about([0, 5e-12, 10e-12], [0, 1e-15, 2e-15], 0.0)
    with pytest.raises(MeasureError):
        detector.slopes_about([0, 5e-12], [0, 1e-15, 2e-15], 0.0)


def test_zero_spread_takes_the_farther_end_in_either_order():
    assert detector.zero_spread({0.4: -12e-12, 0.6: 2e-12, 0.8: 9e-12}, 0.6) == pytest.approx(14e-12)
    assert detector.zero_spread({0.4: 9e-12, 0.6: 2e-12, 0.8: -12e-12}, 0.6) == pytest.approx(14e-12)
    with pytest.raises(MeasureError):
        detector.zero_spread({0.4: 1e-12, 0.8: 2e-12}, 0.6)
    with pytest.raises(MeasureError):
        detector.zero_spread({0.6: 1e-12}, 0.6)
    with pytest.raises(MeasureError):
        detector.zero_spread({0.4: float("nan"), 0.6: 1e-12}, 0.6)


def test_trim_step_error_of_exact_and_slipped_legs():
    units = [32, 31, 30, 29]
    exact = [2.7e-6 * u for u in units]
    assert detector.trim_step_error(exact, units) == pytest.approx(0.0, abs=1e-12)
    # a second leg of four units instead of two: 34, 33, 30 and 29 units, a step of three units in the middle
    slipped = [2.7e-6 * u for u in (34, 33, 30, 29)]
    unit = np.mean([34 / 32, 33 / 31, 1.0, 1.0])
    assert detector.trim_step_error(slipped, units) == pytest.approx(3 / unit - 1, rel=1e-9)


def test_trim_step_error_takes_the_worse_step_in_either_order():
    units = [32, 31, 30, 29]
    short_first = [2.7e-6 * u for u in (32, 31.5, 30.5, 29.5)]  # steps of 0.5, 1 and 1 units
    short_last = [2.7e-6 * u for u in (32, 31, 30, 29.5)]  # steps of 1, 1 and 0.5 units
    for currents in (short_first, short_last):
        unit = np.mean(np.array(currents) / np.array(units)) / 2.7e-6
        assert detector.trim_step_error(currents, units) == pytest.approx(1 - 0.5 / unit, rel=1e-9)


def test_trim_step_error_refuses_garbled_input():
    with pytest.raises(MeasureError):
        detector.trim_step_error([80e-6], [31])
    with pytest.raises(MeasureError):
        detector.trim_step_error([80e-6, np.nan], [31, 30])
    with pytest.raises(MeasureError):
        detector.trim_step_error([80e-6, -77e-6], [31, 30])
    with pytest.raises(MeasureError):
        detector.trim_step_error([80e-6, 77e-6], [31, 31])
    with pytest.raises(MeasureError):
        detector.trim_step_error([80e-6, 77e-6, 75e-6], [31, 30])


def test_resonance_of_a_parallel_tank():
    inductance, capacitance, conductance = 1e-9, 0.7e-12, -5e-3
    freq = np.linspace(5e9, 7e9, 201)
    w = 2 * np.pi * freq
    z = 1 / (conductance + 1j * (w * capacitance - 1 / (w * inductance)))
    expected = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    assert detector.resonance(freq, z.real, z.imag) == pytest.approx(expected, rel=1e-4)
    with pytest.raises(MeasureError):
        detector.resonance(freq[:50], z.real[:50], z.imag[:50])
    with pytest.raises(MeasureError):
        detector.resonance(freq[::-1], z.real, z.imag)


def test_largest_slope_and_where_it_lies():
    slope, level = detector.largest_slope([0.4, 0.5, 0.6, 0.7], [5.80e9, 5.84e9, 5.885e9, 5.92e9])
    assert slope == pytest.approx(450e6)
    assert level == pytest.approx(0.55)
    with pytest.raises(MeasureError):
        detector.largest_slope([0.4, 0.4], [5.8e9, 5.9e9])


def test_refined_zero_moves_each_point_along_its_side():
    slopes = dict(up=100e-6, dn=50e-6)
    assert detector.refined_zero([(2e-12, 0.1e-15)], slopes) == pytest.approx(1e-12)
    assert detector.refined_zero([(2e-12, -0.1e-15)], slopes) == pytest.approx(4e-12)
    assert detector.refined_zero([(2e-12, 0.1e-15), (2e-12, -0.1e-15)], slopes) == pytest.approx(2.5e-12)
    with pytest.raises(MeasureError):
        detector.refined_zero([], slopes)
    with pytest.raises(MeasureError):
        detector.refined_zero([(2e-12, 0.1e-15)], dict(up=100e-6, dn=-50e-6))


# START AFTER WAKE
def start_charges(first, settled=20e-15, count=20):
    """Charges of a start run whose first cycles are given and whose later cycles all carry settled."""
    return list(first) + [settled] * (count - len(first))


def test_start_charge_error_reads_the_worst_first_cycle():
    late = start_charges([19e-15, 19.8e-15])
    early = start_charges([-21e-15], settled=-20e-15)
    error, ratios = detector.start_charge_error([late, early])
    assert error == pytest.approx(0.05)
    assert ratios[0][:3] == pytest.approx([0.95, 0.99, 1.0])
    assert ratios[1][0] == pytest.approx(1.05)
    assert len(ratios[0]) == 10


def test_start_charge_error_catches_a_doubled_cycle_in_either_run_and_order():
    good = start_charges([20.2e-15])
    doubled = start_charges([20e-15, 40e-15])
    for runs in ([good, doubled], [doubled, good]):
        error, _ = detector.start_charge_error(runs)
        assert error == pytest.approx(1.0)
    # a doubled cycle after the first ten is not a start error
    error, _ = detector.start_charge_error([start_charges([20e-15] * 10 + [40e-15])])
    assert error == pytest.approx(0.0)


def test_start_charge_error_refuses_garbled_runs():
    with pytest.raises(MeasureError):
        detector.start_charge_error([])
    with pytest.raises(MeasureError):
        detector.start_charge_error([start_charges([], count=19)])
    with pytest.raises(MeasureError):
        detector.start_charge_error([start_charges([np.nan])])
    with pytest.raises(MeasureError):
        detector.start_charge_error([start_charges([20e-15] * 14 + [-20e-15])])
    with pytest.raises(MeasureError):
        detector.start_charge_error([start_charges([20e-15] * 19 + [21e-15])])
    with pytest.raises(MeasureError):
        detector.start_charge_error([start_charges([], settled=0.0)])
    with pytest.raises(MeasureError):
        detector.start_charge_error([start_charges([])], first=15)


def test_settling_time_of_an_exponential_from_either_side():
    t = np.linspace(0, 5e-6, 50001)
    start, tau = 0.5e-6, 0.4e-6
    rise = np.where(t < start, 0.0, 0.6 - 0.6 * np.exp(-(t - start) / tau))
    assert detector.settling_time(t, rise, 0.6, start, 1e-3) == pytest.approx(tau * np.log(600), rel=1e-3)
    fall = 1.2 - rise
    assert detector.settling_time(t, fall, 0.6, start, 1e-3) == pytest.approx(tau * np.log(600), rel=1e-3)
    assert detector.settling_time(t, rise, 0.6, start, 2e-3) == pytest.approx(tau * np.log(300), rel=1e-3)


def test_settling_time_refuses_runs_that_never_settle_or_are_garbled():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        detector.settling_time(t, 0.59 * t / t[-1], 0.6, 0.0, 1e-3)
    with pytest.raises(MeasureError):
        detector.settling_time(t, np.full_like(t, 0.6), 0.6, 0.0, 1e-3)
    with pytest.raises(MeasureError):
        detector.settling_time(t, np.where(t > 0.5e-6, np.nan, 0.6), 0.6, 0.0, 1e-3)
    with pytest.raises(MeasureError):
        detector.settling_time(t[::-1], t, 0.6, 0.0, 1e-3)
    with pytest.raises(MeasureError):
        detector.settling_time(t, t, 0.6, 2e-6, 1e-3)
