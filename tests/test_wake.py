import numpy as np
import pytest

from snipe.wake import (held_changes, largest_change, leakage_current, network_capacitance, settling_time,
                        start_figures, value_at, wake_error, worst)
from snipe.measure import MeasureError

PERIOD = 5e-9


# HELD NODES
def ramps(slopes, stop=200e-6, points=201):
    t = np.linspace(0.0, stop, points)
    return {"time": t, **{column: 0.6 + slope * t for column, slope in slopes.items()}}


def test_held_changes_of_known_ramps():
    table = ramps({"v(vctrl)": -25.0, "v(xfilter.net)": -20.0, "v(xfilter.zero)": 10.0})
    changes = held_changes(table, 0.0, 200e-6)
    assert changes["vctrl"] == pytest.approx(-5e-3)
    assert changes["net"] == pytest.approx(-4e-3)
    assert changes["zero"] == pytest.approx(2e-3)
    assert held_changes(table, 50e-6, 150e-6)["vctrl"] == pytest.approx(-2.5e-3)


def test_held_changes_refuse_a_missing_node_or_span():
    table = ramps({"v(vctrl)": -25.0, "v(xfilter.net)": -20.0})
    with pytest.raises(MeasureError):
        held_changes(table, 0.0, 200e-6)
    table = ramps({"v(vctrl)": -25.0, "v(xfilter.net)": -20.0, "v(xfilter.zero)": 10.0})
    with pytest.raises(MeasureError):
        held_changes(table, 0.0, 300e-6)
    table["v(vctrl)"][5] = np.nan
    with pytest.raises(MeasureError):
        held_changes(table, 0.0, 200e-6)


def test_value_at_interpolates():
    assert value_at([0.0, 1.0], [1.0, 3.0], 0.25) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        value_at([0.0], [1.0], 0.0)


# CAPACITANCE AND LEAKAGE
def test_capacitance_from_a_test_current():
    # 100 nA for 10 us on 182 pF, with and without a leak of its own
    assert network_capacitance(100e-9, 1e-12 / 182e-12, 0.0, 10e-6) == pytest.approx(182e-12)
    assert network_capacitance(100e-9, 1e-12 / 182e-12 - 2e-4, -2e-4, 10e-6) == pytest.approx(182e-12)


def test_capacitance_refuses_no_rise_or_a_fall():
    with pytest.raises(MeasureError):
        network_capacitance(100e-9, 1e-3, 1e-3, 10e-6)
    with pytest.raises(MeasureError):
        network_capacitance(100e-9, -1e-3, 0.0, 10e-6)


def test_leakage_of_the_plan_budget_keeps_its_sign():
    assert leakage_current(180e-12, -5e-3, 200e-6) == pytest.approx(-4.5e-9)
    assert leakage_current(180e-12, 5e-3, 200e-6) == pytest.approx(4.5e-9)
    with pytest.raises(MeasureError):
        leakage_current(0.0, -5e-3, 200e-6)
    with pytest.raises(MeasureError):
        leakage_current(180e-12, float("nan"), 200e-6)


# WAKE ERROR
# The reference rises every 5 ns from 3 ns and lclk on every other edge, 50 ps after it; run rises a logic delay
# after lclk and the release flip-flop retimes it on the edge at 8 ns.
REF = np.array([3e-9, 8e-9, 13e-9, 18e-9])
LCLK = np.array([3.05e-9, 13.05e-9])
RELEASE = [8.25e-9]


def test_wake_error_of_a_retimed_release_and_a_late_and_an_early_first_edge():
    late = wake_error(REF, LCLK, [3.35e-9], RELEASE, [13.2e-9, 18.2e-9], PERIOD)
    assert late["error"] == pytest.approx(200e-12)
    assert late["retime_delay"] == pytest.approx(250e-12)
    assert late["delay"] == pytest.approx(5.2e-9)
    assert late["logic_delay"] == pytest.approx(300e-12)
    assert late["setup"] == pytest.approx(4.65e-9)
    early = wake_error(REF, LCLK, [3.35e-9], RELEASE, [12.9e-9], PERIOD)
    assert early["error"] == pytest.approx(-100e-12)


def test_wake_error_does_not_move_with_the_logic_delay():
    short = wake_error(REF, LCLK, [3.35e-9], RELEASE, [13.1e-9], PERIOD)
    long = wake_error(REF, LCLK, [6.05e-9], RELEASE, [13.1e-9], PERIOD)
    assert short["error"] == pytest.approx(100e-12) and long["error"] == pytest.approx(100e-12)
    assert long["logic_delay"] == pytest.approx(3e-9)
    assert long["setup"] == pytest.approx(1.95e-9)


def test_wake_error_ignores_fb_edges_before_release():
    result = wake_error(REF, LCLK, [3.35e-9], RELEASE, [1.0e-9, 7.9e-9, 13.1e-9], PERIOD)
    assert result["error"] == pytest.approx(100e-12)


def test_wake_error_refuses_missing_edges():
    with pytest.raises(MeasureError):
        wake_error(REF, LCLK, [], RELEASE, [13.1e-9], PERIOD)
    with pytest.raises(MeasureError):
        wake_error(REF, LCLK, [3.35e-9], [], [13.1e-9], PERIOD)
    with pytest.raises(MeasureError):
        wake_error(REF, [], [3.35e-9], RELEASE, [13.1e-9], PERIOD)
    with pytest.raises(MeasureError):
        wake_error(REF[:2], LCLK, [3.35e-9], RELEASE, [13.1e-9], PERIOD)
    with pytest.raises(MeasureError):
        wake_error(REF, LCLK, [3.35e-9], RELEASE, [7.0e-9], PERIOD)


def test_wake_error_refuses_a_release_that_no_reference_edge_retimed():
    # the release 3 ns after the last edge, and run a period and more before the release edge
    with pytest.raises(MeasureError):
        wake_error(REF, LCLK, [3.35e-9], [11e-9], [13.1e-9], PERIOD)
    with pytest.raises(MeasureError):
        wake_error(REF, LCLK, [2.9e-9], RELEASE, [13.1e-9], PERIOD)
    with pytest.raises(MeasureError):
        wake_error(REF, LCLK, [8.1e-9], RELEASE, [13.1e-9], PERIOD)


def test_wake_error_refuses_a_wrong_first_count_and_garbled_edges():
    with pytest.raises(MeasureError):
        wake_error(REF, LCLK, [3.35e-9], RELEASE, [16.0e-9], PERIOD)
    with pytest.raises(MeasureError):
        wake_error(REF[::-1], LCLK, [3.35e-9], RELEASE, [13.1e-9], PERIOD)
    with pytest.raises(MeasureError):
        wake_error(REF, LCLK[::-1], [3.35e-9], RELEASE, [13.1e-9], PERIOD)
    with pytest.raises(MeasureError):
        wake_error(REF, LCLK, [3.35e-9], RELEASE, [np.nan], PERIOD)


def test_largest_change_at_one_phase_in_either_order():
    # rows are delays, columns phases; the second phase moves most, by 4 ps
    errors = np.array([[100e-12, -50e-12, 20e-12], [101e-12, -54e-12, 19e-12], [99e-12, -52e-12, 21e-12]])
    assert largest_change(errors) == pytest.approx(4e-12)
    assert largest_change(errors[::-1]) == pytest.approx(4e-12)
    assert largest_change(errors[:, ::-1]) == pytest.approx(4e-12)
    # a phase offset between the phases is no change
    assert largest_change([[0.0, 150e-12], [0.0, 150e-12]]) == 0.0
    with pytest.raises(MeasureError):
        largest_change([[1e-12, 2e-12]])
    with pytest.raises(MeasureError):
        largest_change([[1e-12], [np.nan]])


def test_worst_keeps_the_sign_in_either_order():
    errors = [100e-12, -300e-12, 200e-12]
    assert worst(errors) == pytest.approx(-300e-12)
    assert worst(errors[::-1]) == pytest.approx(-300e-12)
    assert worst([300e-12, -100e-12]) == pytest.approx(300e-12)
    assert worst([-100e-12, 300e-12]) == pytest.approx(300e-12)
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1e-12, np.inf])


# SETTLING
def test_settling_of_an_exponential():
    tau, start = 0.1e-6, 0.1e-6
    t = np.linspace(0.0, 5e-6, 50001)
    v = np.where(t > start, 0.6 * (1 - np.exp(-(t - start) / tau)), 0.0)
    ready, final = settling_time(t, v, start)
    assert final == pytest.approx(0.6, rel=1e-6)
    assert ready == pytest.approx(tau * np.log(100), rel=1e-3)


def test_settling_after_an_overshoot_and_for_a_falling_signal():
    t = np.linspace(0.0, 5e-6, 5001)
    overshoot = np.where(t < 0.1e-6, 0.0, np.where(t < 0.8e-6, 1.05, 1.0))
    ready, _ = settling_time(t, overshoot, 0.1e-6)
    assert ready == pytest.approx(0.7e-6, abs=2e-9)
    falling = np.where(t < 0.1e-6, 20e-6, np.where(t < 0.5e-6, 12e-6, 10e-6))
    ready, final = settling_time(t, falling, 0.1e-6)
    assert final == pytest.approx(10e-6)
    assert ready == pytest.approx(0.4e-6, abs=2e-9)


def test_settling_refuses_an_unsettled_or_garbled_run():
    t = np.linspace(0.0, 5e-6, 5001)
    with pytest.raises(MeasureError):
        settling_time(t, 0.1 + 1e5 * t, 0.1e-6)
    with pytest.raises(MeasureError):
        settling_time(t, np.full_like(t, 0.6), 0.1e-6)
    with pytest.raises(MeasureError):
        settling_time(t, np.zeros_like(t), 0.1e-6)
    v = np.where(t < 0.1e-6, 0.0, 0.6)
    v[100] = np.nan
    with pytest.raises(MeasureError):
        settling_time(t, v, 0.1e-6)
    with pytest.raises(MeasureError):
        settling_time(t[::-1], v, 0.1e-6)


# OSCILLATOR START AT WAKE
F0 = 6.0e9


def start_table(stop, frequency_at, vmid_at, step=1 / (50 * F0)):
    time = np.arange(0.0, stop, step)
    phase = 2 * np.pi * np.cumsum(frequency_at(time)) * step
    tank = 0.4 * np.sin(phase + 0.1)
    return {"time": time, "v(tp)": 1.5 + tank, "v(tn)": 1.5 - tank, "v(vmid)": vmid_at(time)}


def test_start_figures_of_a_known_step_and_bump():
    enable = 2e-9
    # 5 MHz up from 100 to 200 ns after the enable, and 1 MHz down from 220 ns to the end
    woken = start_table(enable + 300e-9, lambda t: F0 + 5e6 * ((t - enable >= 100e-9) & (t - enable < 200e-9))
                        - 1e6 * (t - enable >= 220e-9),
                        lambda t: 0.6 + 0.05 * (t > enable) * np.exp(-np.clip(t - enable, 0, None) / 50e-9))
    figures = start_figures(woken, enable)
    assert figures["settled"] == pytest.approx(F0 - 1e6, abs=30e3)
    drift = dict(zip(np.round(figures["times"] * 1e9), figures["drift"]))
    assert drift[60] == pytest.approx(1e6, abs=30e3)
    assert drift[150] == pytest.approx(6e6, abs=30e3)
    assert drift[294] == 0.0
    assert figures["drift_move"] == pytest.approx(6e6, abs=30e3)
    assert figures["vmid_standby"] == pytest.approx(0.6)
    assert figures["vmid_end"] == pytest.approx(0.6 + 0.05 * np.exp(-6), abs=1e-6)
    assert figures["vmid_peak"] == pytest.approx(0.05, rel=0.01)
    # from the loop's closing on, against the level at the end
    assert figures["vmid_move"] == pytest.approx(0.05 * (np.exp(-3) - np.exp(-6)), rel=0.01)


def test_start_figures_keep_the_sign_of_a_drop():
    enable = 2e-9
    # 3 MHz down from 160 to 240 ns; vmid steps 20 mV down at the enable and 5 mV up at 200 ns
    woken = start_table(enable + 300e-9, lambda t: F0 - 3e6 * ((t - enable >= 160e-9) & (t - enable < 240e-9)),
                        lambda t: 0.6 - 0.02 * (t > enable) + 0.005 * (t - enable > 200e-9))
    figures = start_figures(woken, enable)
    assert figures["drift_move"] == pytest.approx(-3e6, abs=30e3)
    assert figures["vmid_peak"] == pytest.approx(-0.02)
    assert figures["vmid_move"] == pytest.approx(-0.005)


def test_start_figures_refuse_a_short_run_or_a_missing_column():
    enable = 2e-9
    short = start_table(enable + 200e-9, lambda t: np.full_like(t, F0), lambda t: np.full_like(t, 0.6))
    with pytest.raises(MeasureError):
        start_figures(short, enable)
    del short["v(vmid)"]
    with pytest.raises(MeasureError):
        start_figures(short, enable)
