import numpy as np
import pytest

from snipe import measure
from snipe.measure import (MeasureError, average_power, band_overlap_pct, crossings, fm_spur_dbc, frequency,
                           kvco_window, lock_error, nearest_band, search_outcomes, phase_errors, tone_amplitude)


def sine(freq, cycles=20, steps=50, phase=0.0):
    t = np.arange(cycles * steps + 1) / (steps * freq)
    return t, np.sin(2 * np.pi * freq * t + phase)


# CROSSINGS
def test_rising_crossings_of_a_sine():
    t, v = sine(1e9, phase=-0.3)
    edges = crossings(t, v, 0.0)
    expected = (0.3 / (2 * np.pi) + np.arange(edges.size)) * 1e-9
    assert np.allclose(edges, expected, atol=1e-13)


def test_falling_crossings_lie_half_a_period_later():
    t, v = sine(1e9, phase=-0.3)
    rise, fall = crossings(t, v, 0.0), crossings(t, v, 0.0, "fall")
    assert np.allclose(fall[: rise.size - 1] - rise[: rise.size - 1], 0.5e-9, atol=1e-13)


def test_crossings_refuse_garbled_waveforms():
    t, v = sine(1e9)
    with pytest.raises(MeasureError):
        crossings(t[::-1], v, 0.0)
    v_nan = v.copy()
    v_nan[7] = np.nan
    with pytest.raises(MeasureError):
        crossings(t, v_nan, 0.0)
    with pytest.raises(MeasureError):
        crossings(t, v[:-1], 0.0)
    with pytest.raises(MeasureError):
        crossings(t, v, 0.0, "both")


# FREQUENCY
def test_frequency_of_a_known_sine():
    t, v = sine(5.925e9, cycles=30)
    assert frequency(t, v, 0.0) == pytest.approx(5.925e9, rel=1e-6)
    assert frequency(t, v, 0.0, t_from=10 / 5.925e9) == pytest.approx(5.925e9, rel=1e-6)


def test_frequency_needs_enough_edges():
    t, v = sine(1e9, cycles=1)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.0)
    with pytest.raises(MeasureError):
        frequency(np.array([]), np.array([]), 0.0)


# BAND SEARCH
BANDS_GHZ = [5.45, 5.56, 5.67, 5.79, 5.90, 6.02, 6.13, 6.25]


def probe(frequencies):
    asked = []

    def frequency_of(band):
        asked.append(band)
        return frequencies[band]
    return frequency_of, asked


def test_search_picks_the_nearer_of_two_bands_either_way():
    frequency_of, asked = probe(BANDS_GHZ)
    assert nearest_band(frequency_of, 5.93)[0] == 4
    assert len(set(asked)) <= 4
    assert nearest_band(probe(BANDS_GHZ)[0], 5.99)[0] == 5
    assert nearest_band(probe(BANDS_GHZ)[0], 5.58)[0] == 1
    assert nearest_band(probe(BANDS_GHZ)[0], 5.65)[0] == 2


def test_search_returns_what_it_measured():
    band, measured = nearest_band(probe(BANDS_GHZ)[0], 5.93)
    assert measured == {b: BANDS_GHZ[b] for b in measured}
    assert band in measured and band + 1 in measured


def test_search_stops_at_either_end():
    frequency_of, asked = probe(BANDS_GHZ)
    assert nearest_band(frequency_of, 5.0)[0] == 0
    assert 0 in asked
    assert nearest_band(probe(BANDS_GHZ)[0], 7.0)[0] == 7


def test_search_refuses_bands_that_do_not_rise():
    with pytest.raises(MeasureError):
        nearest_band(probe(BANDS_GHZ[::-1])[0], 5.93)
    with pytest.raises(MeasureError):
        nearest_band(probe(BANDS_GHZ[:4] + [float("nan")] + BANDS_GHZ[5:])[0], 5.93)


# BAND OVERLAP
def test_overlap_of_known_bands_in_either_order():
    bands = [(5.40, 5.62), (5.51, 5.73), (5.66, 5.86)]
    # pairs overlap 0.11 of 0.22 (50 %) and 0.07 of 0.20 (35 %)
    assert band_overlap_pct(bands) == pytest.approx(35.0)
    assert band_overlap_pct(bands[::-1]) == pytest.approx(35.0)
    assert band_overlap_pct([(5.66, 5.86), (5.40, 5.62), (5.51, 5.73)]) == pytest.approx(35.0)


def test_overlap_picks_the_worst_pair_wherever_it_lies():
    first_worse = [(1.0, 2.0), (1.9, 2.9), (2.4, 3.4)]
    last_worse = [(1.0, 2.0), (1.5, 2.5), (2.4, 3.4)]
    assert band_overlap_pct(first_worse) == pytest.approx(10.0)
    assert band_overlap_pct(last_worse) == pytest.approx(10.0)


def test_gap_between_bands_is_negative():
    assert band_overlap_pct([(1.0, 2.0), (2.5, 3.5)]) == pytest.approx(-50.0)


def test_overlap_refuses_bad_bands():
    with pytest.raises(MeasureError):
        band_overlap_pct([(1.0, 2.0)])
    with pytest.raises(MeasureError):
        band_overlap_pct([(1.0, 2.0), (3.0, 2.5)])
    with pytest.raises(MeasureError):
        band_overlap_pct([(1.0, 2.0), (float("nan"), 2.5)])


# KVCO
def test_kvco_of_a_straight_line():
    v = np.linspace(0.3, 0.9, 13)
    k_min, k_max, _ = kvco_window(v, 5.8e9 + 400e6 * v, 0.43, 0.77)
    assert k_min == pytest.approx(400e6)
    assert k_max == pytest.approx(400e6)


def test_kvco_finds_its_peak_at_either_end():
    v = np.linspace(0.4, 0.8, 9)
    rising = 5.8e9 + 300e6 * v + 200e6 * v ** 2
    falling = 5.8e9 + 500e6 * v - 200e6 * v ** 2
    _, k_max, at = kvco_window(v, rising, 0.4, 0.8)
    assert at == pytest.approx(0.775)
    assert k_max == pytest.approx(300e6 + 200e6 * 2 * 0.775)
    k_min, _, at = kvco_window(v, falling, 0.4, 0.8)
    assert at == pytest.approx(0.425)
    assert k_min == pytest.approx(500e6 - 200e6 * 2 * 0.775)


def test_kvco_sign_follows_the_curve():
    v = np.linspace(0.3, 0.9, 7)
    k_min, k_max, _ = kvco_window(v, 6e9 - 400e6 * v, 0.3, 0.9)
    assert k_max == pytest.approx(-400e6)


def test_kvco_needs_two_points_in_the_window():
    with pytest.raises(MeasureError):
        kvco_window([0.3, 0.9], [5.8e9, 6.0e9], 0.43, 0.77)


# PHASE ERROR AND LOCK
def test_phase_error_sign():
    ref = np.arange(10) * 5e-9
    assert np.allclose(phase_errors(ref, ref + 200e-12), 200e-12)
    assert np.allclose(phase_errors(ref, ref - 200e-12), -200e-12)


def test_phase_error_pairs_the_nearest_edge():
    ref = np.arange(10) * 5e-9
    fb = np.arange(-1, 12) * 5e-9 + 1e-9
    assert np.allclose(phase_errors(ref, fb), 1e-9)


def test_phase_error_refuses_missing_edges():
    with pytest.raises(MeasureError):
        phase_errors(np.arange(5) * 5e-9, [])
    with pytest.raises(MeasureError):
        phase_errors(np.array([2e-9, 1e-9]), np.array([1e-9, 2e-9]))


def test_lock_error_averages_each_accumulator_cycle():
    pattern = np.array([60, -20, 40, -80, 30, -10, 20, -40]) * 1e-12
    assert pattern.mean() == pytest.approx(0.0)
    errors = np.tile(pattern, 10) + 5e-12
    assert lock_error(errors) == pytest.approx(5e-12)


def test_lock_error_takes_the_largest_group_in_either_order():
    groups = np.repeat([10e-12, -30e-12, 20e-12, 0, 0, 0, 0, 0], 8)
    assert lock_error(groups) == pytest.approx(30e-12)
    assert lock_error(groups[::-1]) == pytest.approx(30e-12)


def test_lock_error_uses_the_last_cycles_only():
    settling = np.full(64, 500e-12)
    settled = np.full(64, 10e-12)
    assert lock_error(np.concatenate([settling, settled])) == pytest.approx(10e-12)


def test_lock_error_refuses_short_or_garbled_input():
    with pytest.raises(MeasureError):
        lock_error(np.zeros(63))
    with pytest.raises(MeasureError):
        lock_error(np.full(64, np.nan))
    with pytest.raises(MeasureError):
        lock_error(np.zeros(64), group=7, last=64)


# POWER
def test_power_of_two_supplies():
    t = np.linspace(0, 1e-6, 101)
    power = average_power(t, [(np.full(101, 2.5), np.full(101, 8e-3)), (np.full(101, 1.2), np.full(101, 1e-3))])
    assert power == pytest.approx(21.2e-3)


def test_power_averages_over_time():
    t = np.linspace(0, 1e-6, 1001)
    current = np.where(t < 0.5e-6, 2e-3, 0.0)
    assert average_power(t, [(np.full(t.size, 1.5), current)]) == pytest.approx(1.5e-3, rel=2e-3)


def test_power_refuses_no_supply():
    with pytest.raises(MeasureError):
        average_power(np.linspace(0, 1, 3), [])


# SPURS
def test_tone_amplitude_of_a_known_ripple_on_a_ramp():
    t = np.linspace(0, 20e-9, 20001)
    v = 0.6 + 1e3 * t + 10e-6 * np.sin(2 * np.pi * 200e6 * t + 0.4) + 30e-6 * np.sin(2 * np.pi * 400e6 * t)
    assert tone_amplitude(t, v, 200e6, 5e-9, 20e-9) == pytest.approx(10e-6, rel=0.01)
    harmonic_only = 0.6 + 1e3 * t + 30e-6 * np.sin(2 * np.pi * 400e6 * t)
    assert tone_amplitude(t, harmonic_only, 200e6, 5e-9, 20e-9) < 0.1e-6


def test_tone_amplitude_needs_whole_cycles_inside_the_waveform():
    t = np.linspace(0, 20e-9, 2001)
    v = np.sin(2 * np.pi * 200e6 * t)
    with pytest.raises(MeasureError):
        tone_amplitude(t, v, 200e6, 5e-9, 17.5e-9)
    with pytest.raises(MeasureError):
        tone_amplitude(t, v, 200e6, 5e-9, 25e-9)
    with pytest.raises(MeasureError):
        tone_amplitude(t[::-1], v, 200e6, 5e-9, 15e-9)


def test_fm_spur_of_a_known_tone():
    # 10 mV at 200 MHz on 400 MHz/V gives a modulation index of 0.02, so each sideband is at -40 dBc
    assert fm_spur_dbc(400e6, 10e-3, 200e6) == pytest.approx(-40.0)
    assert fm_spur_dbc(400e6, 20e-3, 200e6) == pytest.approx(-40.0 + 20 * np.log10(2))


def test_fm_spur_refuses_nonsense():
    for args in ((0, 1e-3, 200e6), (400e6, -1e-3, 200e6), (400e6, 1e-3, 0)):
        with pytest.raises(MeasureError):
            fm_spur_dbc(*args)


# DETECTOR CURVE FIT
def test_kinked_line_recovers_known_slopes_and_kink():
    phase = np.linspace(-150e-12, 100e-12, 11)
    kink = -30e-12
    charge = np.where(phase > kink, 110e-6 * (phase - kink), 85e-6 * (phase - kink)) + 1.5e-15
    fit = measure.kinked_line(phase, charge)
    assert fit["up"] == pytest.approx(110e-6, rel=1e-3)
    assert fit["dn"] == pytest.approx(85e-6, rel=1e-3)
    assert fit["kink"] == pytest.approx(kink, abs=0.5e-12)
    assert fit["offset"] == pytest.approx(1.5e-15, rel=1e-2)


def test_kinked_line_keeps_slopes_apart_in_either_order():
    phase = np.linspace(-150e-12, 100e-12, 11)
    charge = np.where(phase > 0, 60e-6 * phase, 120e-6 * phase)
    fit = measure.kinked_line(phase[::-1], charge[::-1])
    assert fit["up"] == pytest.approx(60e-6, rel=1e-3)
    assert fit["dn"] == pytest.approx(120e-6, rel=1e-3)


def test_kinked_line_refuses_short_or_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.kinked_line([0, 1, 2], [0, 1, 2])
    with pytest.raises(measure.MeasureError):
        measure.kinked_line(np.arange(8.0), [0, 1, 2, np.nan, 4, 5, 6, 7])


def test_kinked_line_at_a_given_kink_in_either_order():
    phase = np.linspace(-150e-12, 100e-12, 11)
    for up, dn in ((110e-6, 85e-6), (85e-6, 110e-6)):
        charge = np.where(phase > -30e-12, up * (phase + 30e-12), dn * (phase + 30e-12)) - 2e-15
        fit = measure.kinked_line_at(phase[::-1], charge[::-1], -30e-12)
        assert fit["up"] == pytest.approx(up, rel=1e-6)
        assert fit["dn"] == pytest.approx(dn, rel=1e-6)
        assert fit["offset"] == pytest.approx(-2e-15, rel=1e-6)
        assert fit["kink"] == -30e-12


def test_kinked_line_at_refuses_a_kink_without_two_points_a_side():
    phase = np.linspace(-150e-12, 100e-12, 11)
    with pytest.raises(measure.MeasureError):
        measure.kinked_line_at(phase, 80e-6 * phase, -140e-12)
    with pytest.raises(measure.MeasureError):
        measure.kinked_line_at(phase, 80e-6 * phase, float("inf"))
    with pytest.raises(measure.MeasureError):
        measure.kinked_line_at(phase, np.where(phase > 0, np.nan, phase), 0.0)


def steeper_about_kink(phase, up, dn, mid, reach, kink, offset):
    x = phase - kink
    return offset + np.where(x > 0, up * x, dn * x) + mid * np.clip(x, -reach, reach)


def test_kinked_line_with_a_reach_recovers_the_slope_about_the_kink():
    phase = np.linspace(-150e-12, 150e-12, 13)
    charge = steeper_about_kink(phase, 200e-6, 215e-6, 26e-6, 35e-12, 15e-12, 1.2e-15)
    fit = measure.kinked_line(phase, charge, reach=35e-12)
    assert fit["up"] == pytest.approx(200e-6, rel=2e-3)
    assert fit["dn"] == pytest.approx(215e-6, rel=2e-3)
    assert fit["mid"] == pytest.approx(26e-6, rel=2e-2)
    assert fit["kink"] == pytest.approx(15e-12, abs=1e-12)
    assert fit["reach"] == 35e-12
    # without the reach the same points give no mid term, and the kinked line misses them
    plain = measure.kinked_line(phase, charge)
    assert plain["mid"] == 0.0


def test_kinked_line_at_with_a_reach_keeps_a_negative_mid_term():
    phase = np.linspace(-150e-12, 150e-12, 13)
    charge = steeper_about_kink(phase, 210e-6, 190e-6, -30e-6, 35e-12, 0.0, 0.0)
    fit = measure.kinked_line_at(phase[::-1], charge[::-1], 0.0, 35e-12)
    assert fit["mid"] == pytest.approx(-30e-6, rel=1e-6)
    assert fit["up"] == pytest.approx(210e-6, rel=1e-6)
    assert fit["dn"] == pytest.approx(190e-6, rel=1e-6)


def test_kinked_charge_and_zero_inside_and_beyond_the_reach():
    fit = dict(up=2.0, dn=1.0, mid=3.0, reach=1.0, kink=0.0, offset=-4.0)
    assert measure.kinked_charge(fit, 0.5) == pytest.approx(-1.5)
    assert measure.kinked_charge(fit, 3.0) == pytest.approx(5.0)
    assert measure.kinked_charge(fit, -3.0) == pytest.approx(-10.0)
    # at +1 the charge is 1, so the zero lies inside the reach, at 0.8
    assert measure.kinked_zero(fit) == pytest.approx(0.8)
    assert measure.kinked_zero({**fit, "offset": -9.0}) == pytest.approx(3.0)
    assert measure.kinked_zero({**fit, "offset": 5.0}) == pytest.approx(-2.0)


def test_kinked_line_refuses_a_negative_or_unknown_reach():
    phase = np.linspace(-150e-12, 150e-12, 13)
    for reach in (-1e-12, float("nan")):
        with pytest.raises(measure.MeasureError):
            measure.kinked_line(phase, 80e-6 * phase, reach=reach)
        with pytest.raises(measure.MeasureError):
            measure.kinked_line_at(phase, 80e-6 * phase, 0.0, reach)


# COUNTS AND RATIOS
def test_counts_between_counts_each_interval():
    clock = np.arange(100) * 1.0 - 0.5
    marks = np.array([0.0, 29.0, 59.0, 88.0])
    assert list(measure.counts_between(clock, marks)) == [29, 30, 29]


def test_counts_between_refuses_uncovered_or_garbled_marks():
    with pytest.raises(measure.MeasureError):
        measure.counts_between(np.arange(10.0), [2.0, 20.0])
    with pytest.raises(measure.MeasureError):
        measure.counts_between(np.arange(10.0), [5.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.counts_between(np.arange(10.0), [2.0])


def test_accumulator_ratios_of_five_eighths():
    ratios = measure.accumulator_ratios(1, 5, 16)
    assert list(ratios[:8]) == [29, 30, 29, 30, 30, 29, 30, 30]
    assert ratios.mean() == pytest.approx(29.625)
    with pytest.raises(measure.MeasureError):
        measure.accumulator_ratios(1, 8, 4)


# STEP RESPONSE AGREEMENT
def test_running_means_of_a_ramp():
    means = measure.running_means(np.arange(10.0), group=8)
    assert list(means) == [3.5, 4.5, 5.5]
    with pytest.raises(measure.MeasureError):
        measure.running_means(np.arange(5.0), group=8)


def test_correction_has_the_sign_of_a_step_taken_back():
    decay = 200e-12 * np.exp(-np.arange(20) / 10)
    expected = np.mean(decay[:8]) - np.mean(decay[-8:])
    assert measure.correction(decay) == pytest.approx(expected)
    assert measure.correction(-decay) == pytest.approx(expected)
    assert measure.correction(decay[::-1]) == pytest.approx(-expected)


def test_correction_refuses_short_or_zero_starts():
    with pytest.raises(measure.MeasureError):
        measure.correction(np.ones(5))
    with pytest.raises(measure.MeasureError):
        measure.correction(np.zeros(12))


def test_agreement_is_the_largest_difference_in_any_cycle_as_a_share_of_the_step():
    pattern = np.tile([60e-12, -40e-12, 20e-12, -30e-12], 5)
    model = pattern + 10e-12
    transistor = model.copy()
    transistor[12] += 16e-12
    transistor[15] -= 6e-12
    assert measure.agreement_pct(model, transistor, 200e-12) == pytest.approx(8.0)
    assert measure.agreement_pct(transistor, model, -200e-12) == pytest.approx(8.0)
    assert measure.agreement_pct(model, transistor[:12], 200e-12) == pytest.approx(0.0)
    # a gain error that grows with time is read at its largest, whatever the pattern
    assert measure.agreement_pct(pattern, pattern * 1.5, 100e-12) == pytest.approx(30.0)


def test_correction_difference_reads_a_gain_error_in_either_direction():
    cycles = np.arange(20)
    transistor = 200e-12 * np.exp(-cycles / 40)
    weak = 200e-12 * np.exp(-0.7 * cycles / 40)
    theirs = measure.correction(transistor)
    assert measure.correction_difference_pct(transistor, transistor) == pytest.approx(0.0)
    # a model that corrects 0.7 as far, or 1.3 as far, over the transistors' twenty cycles
    assert measure.correction_difference_pct(weak, transistor) == pytest.approx(
        100 * (theirs - measure.correction(weak)) / theirs)
    assert 25 < measure.correction_difference_pct(weak, transistor) < 35
    strong = transistor[0] - 1.3 * (transistor[0] - transistor)
    assert measure.correction_difference_pct(strong, transistor) == pytest.approx(30.0, rel=0.02)
    # the model's run is longer, and only the transistors' cycles count
    assert measure.correction_difference_pct(np.concatenate([transistor, np.zeros(30)]), transistor) \
        == pytest.approx(0.0)


def test_correction_difference_refuses_short_or_wrong_way_runs():
    cycles = np.arange(20)
    transistor = 200e-12 * np.exp(-cycles / 40)
    with pytest.raises(measure.MeasureError):
        measure.correction_difference_pct(transistor[:10], transistor)
    with pytest.raises(measure.MeasureError):
        measure.correction_difference_pct(transistor, transistor[::-1])
    with pytest.raises(measure.MeasureError):
        measure.correction_difference_pct(np.full(20, np.nan), transistor)


def test_agreement_refuses_a_zero_step_or_short_runs():
    with pytest.raises(measure.MeasureError):
        measure.agreement_pct(np.zeros(10), np.zeros(10), 0.0)
    with pytest.raises(measure.MeasureError):
        measure.agreement_pct(np.zeros(4), np.zeros(10), 200e-12)
    with pytest.raises(measure.MeasureError):
        measure.agreement_pct(np.full(10, np.nan), np.zeros(10), 200e-12)


# TONE PEAK
def uneven_steps(stop, mean_step, seed=7):
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.uniform(0.2, 1.8, int(1.2 * stop / mean_step)) * mean_step)
    return np.concatenate(([0.0], t[t < stop], [stop]))


def test_tone_peak_of_a_known_sine_on_uneven_steps():
    t = uneven_steps(8e-9, 3.3e-12)
    v = 0.055 * np.sin(2 * np.pi * 11.9e9 * t + 0.4)
    assert measure.tone_peak(t, v, 11.9e9, 4e-9, 8e-9) == pytest.approx(0.055, rel=0.01)


def test_tone_peak_is_the_peak_and_scales_with_the_tone():
    t = uneven_steps(8e-9, 3.3e-12)
    small = 0.004 * np.cos(2 * np.pi * 11.9e9 * t)
    assert measure.tone_peak(t, small, 11.9e9, 4e-9, 8e-9) == pytest.approx(0.004, rel=0.01)
    assert measure.tone_peak(t, 2 * small, 11.9e9, 4e-9, 8e-9) == pytest.approx(0.008, rel=0.01)


def test_tone_peak_rejects_a_tone_at_another_frequency():
    t = uneven_steps(8e-9, 3.3e-12)
    fundamental = np.sin(2 * np.pi * 5.95e9 * t)
    fourth = np.sin(2 * np.pi * 23.8e9 * t)
    assert measure.tone_peak(t, fundamental, 11.9e9, 4e-9, 8e-9) < 1e-3
    assert measure.tone_peak(t, fundamental, 5.95e9, 4e-9, 8e-9) == pytest.approx(1.0, rel=0.01)
    mixed = 0.01 * np.sin(2 * np.pi * 11.9e9 * t) + 0.2 * fundamental + 0.05 * fourth
    assert measure.tone_peak(t, mixed, 11.9e9, 4e-9, 8e-9) == pytest.approx(0.01, rel=0.02)


def test_tone_peak_ignores_an_offset_and_a_drift():
    t = uneven_steps(8e-9, 3.3e-12)
    tone = 0.003 * np.sin(2 * np.pi * 11.9e9 * t)
    assert measure.tone_peak(t, 0.6 + tone, 11.9e9, 4e-9, 8e-9) == pytest.approx(0.003, rel=0.01)
    drifting = 0.6 + 2e6 * t + tone  # 2 mV/ns
    assert measure.tone_peak(t, drifting, 11.9e9, 4e-9, 8e-9) == pytest.approx(0.003, rel=0.01)


def test_tone_peak_refuses_short_or_garbled_input():
    t = uneven_steps(8e-9, 3.3e-12)
    v = np.sin(2 * np.pi * 11.9e9 * t)
    garbled = v.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        measure.tone_peak(t, garbled, 11.9e9, 4e-9, 8e-9)
    with pytest.raises(MeasureError):
        measure.tone_peak(t, v[:-1], 11.9e9, 4e-9, 8e-9)
    with pytest.raises(MeasureError):
        measure.tone_peak(t, v, 11.9e9, 7.8e-9, 8e-9)
    with pytest.raises(MeasureError):
        measure.tone_peak(t, v, 11.9e9, 4e-9, 9e-9)
    with pytest.raises(MeasureError):
        measure.tone_peak(t, v, 0.0, 4e-9, 8e-9)
    with pytest.raises(MeasureError):
        measure.tone_peak(t[::40], v[::40], 11.9e9, 4e-9, 8e-9)


# CLOSED-LOOP BANDWIDTH AND PEAKING
FREQ = np.geomspace(1e3, 1e8, 1001)


def first_order(pole_hz, freq=FREQ):
    return np.abs(1 / (1 + 1j * freq / pole_hz))


def second_order(natural_hz, zeta, freq=FREQ):
    s = 1j * freq / natural_hz
    return np.abs(1 / (s ** 2 + 2 * zeta * s + 1))


def test_bandwidth_of_a_first_order_response_is_its_pole():
    assert measure.bandwidth_3db(FREQ, first_order(2e6)) == pytest.approx(2e6, rel=1e-3)
    assert measure.peaking_db(FREQ, first_order(2e6)) == 0.0


def test_bandwidth_and_peaking_of_a_second_order_response():
    # zeta 0.5: -3 dB at sqrt(0.5 + sqrt(1.25)) fn, peak 1 / (2 zeta sqrt(1 - zeta^2)) = 1.2494 dB
    response = second_order(1.5e6, 0.5)
    assert measure.bandwidth_3db(FREQ, response) == pytest.approx(1.27202 * 1.5e6, rel=1e-3)
    assert measure.peaking_db(FREQ, response) == pytest.approx(1.2494, abs=0.002)


def test_bandwidth_follows_a_doubled_pole_and_ignores_the_gain():
    assert measure.bandwidth_3db(FREQ, first_order(4e6)) == pytest.approx(2 * measure.bandwidth_3db(
        FREQ, first_order(2e6)), rel=1e-3)
    assert measure.bandwidth_3db(FREQ, 0.5 * second_order(1.5e6, 0.5)) == pytest.approx(1.27202 * 1.5e6, rel=1e-3)
    assert measure.peaking_db(FREQ, 2 * second_order(1.5e6, 0.3)) == pytest.approx(
        20 * np.log10(1 / (2 * 0.3 * np.sqrt(1 - 0.3 ** 2))), abs=0.002)


def test_bandwidth_fails_on_a_response_that_never_falls_3_db():
    with pytest.raises(MeasureError):
        measure.bandwidth_3db(FREQ, first_order(1e9))
    with pytest.raises(MeasureError):
        measure.bandwidth_3db(FREQ, np.ones_like(FREQ))


def test_response_measures_refuse_garbled_input():
    response = second_order(1.5e6, 0.5)
    garbled = response.copy()
    garbled[300] = np.nan
    cases = [(FREQ, garbled), (FREQ[::-1], response), (FREQ[:-1], response), (-FREQ, response),
             (FREQ, -response)]
    for function in (measure.bandwidth_3db, measure.peaking_db):
        for freq, values in cases:
            with pytest.raises(MeasureError):
                function(freq, values)


# OPEN-LOOP UNITY GAIN
def type_two(freq, unity_hz, spread):
    s = 2j * np.pi * freq
    w = 2 * np.pi * unity_hz
    return w ** 2 / spread * (1 + s * spread / w) / (s ** 2 * (1 + s / (w * spread)))


def test_unity_gain_and_margin_of_an_integrator():
    unity_hz, margin = measure.unity_gain(FREQ, 1.4e6 / (1j * FREQ))
    assert unity_hz == pytest.approx(1.4e6, rel=1e-3)
    assert margin == pytest.approx(90.0, abs=0.01)


def test_unity_gain_and_margin_of_a_type_two_loop():
    # zero and pole a factor 4 either side of unity gain: margin atan(4) - atan(1/4)
    unity_hz, margin = measure.unity_gain(FREQ, type_two(FREQ, 1.4e6, 4.0))
    assert unity_hz == pytest.approx(1.4e6, rel=1e-3)
    assert margin == pytest.approx(np.degrees(np.arctan(4) - np.arctan(0.25)), abs=0.05)
    _, inverted = measure.unity_gain(FREQ, -type_two(FREQ, 1.4e6, 4.0))
    assert inverted == pytest.approx(margin - 180, abs=0.05)


def test_unity_gain_refuses_a_gain_that_never_falls_through_one_or_garbled_input():
    with pytest.raises(MeasureError):
        measure.unity_gain(FREQ, 1e9 / (1j * FREQ))
    gain = type_two(FREQ, 1.4e6, 4.0)
    with pytest.raises(MeasureError):
        measure.unity_gain(FREQ[::-1], gain)
    with pytest.raises(MeasureError):
        measure.unity_gain(FREQ, gain[:-1])
    gain[10] = np.nan
    with pytest.raises(MeasureError):
        measure.unity_gain(FREQ, gain)


# SETTLING TIME
def test_settling_time_of_a_decaying_step():
    times = np.arange(200) * 5e-9
    errors = 200e-12 * np.exp(-times / 0.2e-6)
    # the running mean of 8 falls below 50 ps once the error near the window's end does
    settled = measure.settling_time(times, errors, 50e-12)
    expected = 0.2e-6 * np.log(200 / 50)
    assert abs(settled - expected) < 25e-9


def test_settling_time_takes_the_last_excursion_in_either_sign():
    times = np.arange(160) * 5e-9
    errors = np.zeros(160)
    errors[10] = 800e-12
    errors[40] = -800e-12
    assert measure.settling_time(times, errors, 50e-12) == times[48]
    errors[40] = 800e-12
    errors[10] = -800e-12
    assert measure.settling_time(times, errors, 50e-12) == times[48]


def test_settling_time_refuses_a_run_that_has_not_settled():
    times = np.arange(100) * 5e-9
    errors = np.zeros(100)
    errors[-10] = 1e-9
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, errors, 50e-12)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times[:-1], errors, 50e-12)
    errors[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, errors, 50e-12)


def test_phase_pattern_of_an_integer_channel_is_flat():
    assert np.allclose(measure.phase_pattern(0, 0, 5.8e9), 0.0)


def test_phase_pattern_of_half_a_cycle():
    # f = 4: every second period takes one more cycle, so the edges alternate a quarter cycle about their mean
    pattern = measure.phase_pattern(1, 4, 6e9)
    assert np.allclose(np.abs(pattern), 0.25 / 6e9)
    assert pattern.mean() == pytest.approx(0.0, abs=1e-18)


def test_pattern_response_of_a_straight_line():
    phase = np.linspace(-200e-12, 200e-12, 41)
    charge = 90e-6 * (phase - 20e-12)
    pattern = measure.phase_pattern(2, 5, 5.9e9)
    result = measure.pattern_response(phase, charge, pattern)
    assert result["zero"] == pytest.approx(20e-12, abs=0.05e-12)
    assert result["slope"] == pytest.approx(90e-6, rel=1e-6)


def test_pattern_response_averages_two_slopes_over_a_wide_pattern():
    # up 120 uA above the zero and 60 uA below, in either order: a flat pattern reads both sides about the zero,
    # a pattern of +-50 ps puts the zero on the weaker side and reads the line through what it covers
    phase = np.linspace(-200e-12, 200e-12, 81)
    for up, dn in ((120e-6, 60e-6), (60e-6, 120e-6)):
        charge = np.where(phase >= 0, up * phase, dn * phase)
        flat = measure.pattern_response(phase, charge, np.zeros(8))
        assert flat["zero"] == pytest.approx(0.0, abs=0.05e-12)
        assert flat["slope"] == pytest.approx(0.5 * (up + dn), rel=0.03)
        wide = measure.pattern_response(phase, charge, np.array([-50e-12, 50e-12]))
        assert (wide["zero"] < 0) if up > dn else (wide["zero"] > 0)
        assert min(up, dn) < wide["slope"] < max(up, dn)


def test_pattern_response_reads_through_noise():
    rng = np.random.default_rng(7)
    phase = np.arange(-35e-12, 31e-12, 5e-12) + rng.uniform(-0.7e-12, 0.7e-12, 14)
    charge = 90e-6 * (phase + 4e-12) + rng.normal(0.0, 0.05e-15, 14)
    result = measure.pattern_response(phase, charge, np.zeros(8))
    assert result["slope"] == pytest.approx(90e-6, rel=0.08)
    assert result["zero"] == pytest.approx(-4e-12, abs=1.5e-12)


def test_pattern_response_takes_less_reach_at_a_sweeps_end():
    # a pattern of +-80 ps about a zero at -10 ps on a sweep from -113 ps: 25 ps of reach would pass its end, 15 do not
    phase = np.arange(-113e-12, 163e-12, 5e-12)
    for up, dn in ((90e-6, 80e-6), (80e-6, 90e-6)):
        charge = np.where(phase >= -10e-12, up * (phase + 10e-12), dn * (phase + 10e-12))
        result = measure.pattern_response(phase, charge, np.array([-80e-12, 80e-12]))
        assert min(up, dn) < result["slope"] < max(up, dn)
        with pytest.raises(measure.MeasureError):
            measure.pattern_response(phase, charge, np.array([-95e-12, 95e-12]))


def test_pattern_response_refuses_garbled_input():
    phase = np.linspace(-100e-12, 100e-12, 21)
    charge = 80e-6 * phase
    with pytest.raises(measure.MeasureError):
        measure.pattern_response(phase, charge, np.array([]))
    with pytest.raises(measure.MeasureError):
        measure.pattern_response(phase, np.where(phase > 0, np.nan, charge), np.zeros(8))
    with pytest.raises(measure.MeasureError):
        measure.pattern_response(phase, charge + 1.0, np.zeros(8))  # no zero in the sweep
    with pytest.raises(measure.MeasureError):
        measure.pattern_response(phase, charge, np.array([-120e-12, 120e-12]))  # wider than the sweep
    with pytest.raises(measure.MeasureError):
        measure.pattern_response(phase, charge, np.array([-90e-12, 90e-12]))  # no reach left about the zero
    with pytest.raises(measure.MeasureError):
        measure.pattern_response(phase[:5], charge, np.zeros(8))
    with pytest.raises(measure.MeasureError):
        measure.pattern_response(phase, charge, np.zeros(8), reach=10e-12)  # less than the least reach


def test_window_threshold_between_the_last_clear_and_the_first_flag():
    widths = np.arange(300e-12, 500e-12, 5e-12)
    assert measure.window_threshold(widths, widths > 412e-12) == pytest.approx(412.5e-12)
    assert measure.window_threshold(widths, widths >= 349e-12) == pytest.approx(347.5e-12)


def test_window_threshold_refuses_an_unclean_sweep():
    widths = np.arange(300e-12, 500e-12, 5e-12)
    with pytest.raises(measure.MeasureError):
        measure.window_threshold(widths, np.ones(widths.size, dtype=bool))
    with pytest.raises(measure.MeasureError):
        measure.window_threshold(widths, np.zeros(widths.size, dtype=bool))
    chatter = widths > 400e-12
    chatter[-5] = False
    with pytest.raises(measure.MeasureError):
        measure.window_threshold(widths, chatter)
    with pytest.raises(measure.MeasureError):
        measure.window_threshold(widths[::-1], widths[::-1] > 400e-12)


def test_search_outcomes_hold_one_band_away_from_a_tie():
    # 5.93 GHz: band 4 counts 382 or 383 and band 5 389 or 390 of 384, so only band 4
    assert search_outcomes(probe(BANDS_GHZ)[0], 5.93) == [4]
    assert search_outcomes(probe(BANDS_GHZ)[0], 5.99) == [5]
    assert search_outcomes(probe(BANDS_GHZ)[0], 5.65) == [2]


def test_search_outcomes_hold_both_neighbours_near_a_tie():
    # 5.96 GHz: band 4 counts 380 or 381 and band 5 387 or 388, 3 or 4 counts away each
    assert search_outcomes(probe(BANDS_GHZ)[0], 5.96) == [4, 5]


def test_search_outcomes_tie_goes_to_the_lower_band():
    # the counts 382 and 386 lie 2 from the window each whatever the rounding, and the lower band is kept
    bands = [5.0, 5.1, 5.2, 5.3, 5.4, 5.5, 5.6, 5.7]
    target = 5.4 * 384 / 382
    bands[5] = target * 386 / 384
    assert search_outcomes(probe(bands)[0], target) == [4]


def test_search_outcomes_leave_out_a_failed_search():
    assert search_outcomes(probe(BANDS_GHZ)[0], 5.0) == []
    assert search_outcomes(probe(BANDS_GHZ)[0], 7.0) == []


def test_search_outcomes_refuse_a_garbled_frequency():
    with pytest.raises(MeasureError):
        search_outcomes(probe([float("nan")] * 8)[0], 5.9)


def test_search_outcomes_slack_takes_in_a_neighbour_a_count_from_a_tie():
    # 5.93 GHz: band 5 is 6 counts away against band 4's 1 or 2; a count of slack each way does not reach it, but
    # 5.945 GHz (band 4 at 381 or 382 and band 5 388 or 389) does
    assert search_outcomes(probe(BANDS_GHZ)[0], 5.93, slack=1) == [4]
    assert search_outcomes(probe(BANDS_GHZ)[0], 5.945) == [4]
    assert search_outcomes(probe(BANDS_GHZ)[0], 5.945, slack=1) == [4, 5]
