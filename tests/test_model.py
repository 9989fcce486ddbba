import re
import shutil

import numpy as np
import pytest

from benches import model as bench
from snipe import loopmodel as model
from snipe import measure, spice, top


def kinked(phase, up, dn, kink, offset):
    return np.where(phase >= kink, up * (phase - kink), dn * (phase - kink)) + offset


PHASE = np.linspace(-150e-12, 150e-12, 13)


# PUMP VIEW AGAINST THE TRANSISTORS
def test_pump_agreement_of_equal_curves_is_zero():
    curve = (PHASE, kinked(PHASE, 100e-6, 80e-6, -20e-12, 1e-15))
    slope, offset, fit = model.pump_agreement(curve, curve, -20e-12)
    assert slope < 1e-6 and offset < 1e-6
    assert fit["up"] == pytest.approx(100e-6, rel=1e-3)


def test_pump_agreement_takes_the_worse_side_in_either_order():
    transistors = (PHASE, kinked(PHASE, 100e-6, 80e-6, -20e-12, 0.0))
    up_off = (PHASE, kinked(PHASE, 106e-6, 80e-6, -20e-12, 0.0))
    dn_off = (PHASE, kinked(PHASE, 100e-6, 84.8e-6, -20e-12, 0.0))
    assert model.pump_agreement(transistors, up_off, -20e-12)[0] == pytest.approx(6.0, abs=0.1)
    assert model.pump_agreement(transistors, dn_off, -20e-12)[0] == pytest.approx(6.0, abs=0.1)
    # a view at half the gain is 50 % off, not 100 % or 200 %
    half = (PHASE, kinked(PHASE, 50e-6, 40e-6, -20e-12, 0.0))
    assert model.pump_agreement(transistors, half, -20e-12)[0] == pytest.approx(50.0, abs=0.5)


def test_pump_agreement_offset_is_a_share_of_the_charge_at_100_ps():
    transistors = (PHASE, kinked(PHASE, 100e-6, 80e-6, -20e-12, 0.0))
    shifted = (PHASE, kinked(PHASE, 100e-6, 80e-6, -20e-12, 0.45e-15))
    # 0.45 fC against 90 uA times 100 ps, 9 fC
    assert model.pump_agreement(transistors, shifted, -20e-12)[1] == pytest.approx(5.0, abs=0.1)


def test_pump_agreement_refuses_garbled_curves():
    with pytest.raises(measure.MeasureError):
        model.pump_agreement((PHASE[:4], PHASE[:4]), (PHASE, PHASE), -20e-12)
    bad = kinked(PHASE, 100e-6, 80e-6, 0.0, 0.0)
    bad[3] = np.nan
    with pytest.raises(measure.MeasureError):
        model.pump_agreement((PHASE, bad), (PHASE, bad), 0.0)
    good = (PHASE, kinked(PHASE, 100e-6, 80e-6, 0.0, 0.0))
    with pytest.raises(measure.MeasureError):
        model.pump_agreement(good, good, 145e-12)  # no two points above the kink
    with pytest.raises(measure.MeasureError):
        model.pump_agreement(good, good, float("nan"))


def test_pump_agreement_reads_both_sweeps_at_the_views_kink():
    # slopes 86 and 79 uA: the view's own scatter of 0.1 fC a cycle over a dense sweep leaves the slopes at the
    # given kink within 2.2 % over forty seeds, where a free kink took them up to 5 %
    dense = np.linspace(-150e-12, 150e-12, 61)
    rng = np.random.default_rng(3)
    transistors = (PHASE, kinked(PHASE, 86e-6, 79e-6, -74e-12, -6e-15))
    view = (dense, kinked(dense, 86e-6, 79e-6, -74e-12, -6e-15) + rng.normal(0.0, 0.1e-15, dense.size))
    assert model.pump_agreement(transistors, view, -74e-12)[0] < 2.2
    dn_high = (dense, kinked(dense, 86e-6, 79e-6 * 1.05, -74e-12, -6e-15))
    assert model.pump_agreement(transistors, dn_high, -74e-12)[0] == pytest.approx(5.0, abs=0.01)
    assert model.pump_agreement(dn_high, transistors, -74e-12)[0] == pytest.approx(100 * 0.05 / 1.05, abs=0.01)


# ICARUS SHIM REPORTS
def test_small_reversal_accepts_only_a_step_back_under_one_time_step():
    line = "Error: time reversal (9.782077e-06->9.782066035e-06) in Icarus Shim VPI!"
    assert model.small_reversal(line, 66e-12)
    assert not model.small_reversal(line, 5e-12)
    assert not model.small_reversal("Error: time reversal (1e-06->2e-06) in Icarus Shim VPI!", 66e-12)
    assert not model.small_reversal("Error: time reversal (garbled) in Icarus Shim VPI!", 66e-12)
    assert not model.small_reversal("Error: no such vector", 66e-12)


# LOGIC BENCH CASES
def test_every_harness_case_has_a_run_length():
    import re

    from benches.logic import standin

    text = model.HARNESS.read_text()
    cases = set(re.findall(r'case_name == "(\w+)"', text))
    # the sweeps take a timing from a plusarg and run on the stand-in alone
    assert cases - {"relock"} - set(standin.SWEEPS) == set(model.CASE_LENGTH_US)


# DETECTOR ZERO AND STATIC ERROR
def test_kinked_zero_on_either_side_of_the_kink():
    assert measure.kinked_zero(dict(up=2.0, dn=1.0, mid=0.0, reach=0.0, kink=0.0, offset=-4.0)) == pytest.approx(2.0)
    assert measure.kinked_zero(dict(up=2.0, dn=1.0, mid=0.0, reach=0.0, kink=0.0, offset=4.0)) == pytest.approx(-4.0)
    assert measure.kinked_zero(dict(up=-2.0, dn=-1.0, mid=0.0, reach=0.0, kink=1.0, offset=-4.0)) == pytest.approx(-3.0)


def test_kinked_zero_of_a_fit_to_a_known_curve():
    curve = kinked(PHASE, 80e-6, 60e-6, 10e-12, -0.8e-15)
    fit = measure.kinked_line(PHASE, curve)
    assert measure.kinked_zero(fit) == pytest.approx(20e-12, abs=0.2e-12)


def test_kinked_zero_refuses_a_flat_or_folded_fit():
    with pytest.raises(measure.MeasureError):
        measure.kinked_zero(dict(up=0.0, dn=1.0, mid=0.0, reach=0.0, kink=0.0, offset=1.0))
    with pytest.raises(measure.MeasureError):
        measure.kinked_zero(dict(up=1.0, dn=-1.0, mid=0.0, reach=0.0, kink=0.0, offset=1.0))


def test_values_at_lock_vctrl_interpolate_and_pick_each_channel():
    errors = model.at_lock_vctrl({0.4: -60e-12, 0.6: 0.0, 0.8: 80e-12}, {29.0: 0.5, 30.0: 0.7, 30.25: 0.8})
    assert errors[29.0] == pytest.approx(-30e-12)
    assert errors[30.0] == pytest.approx(40e-12)
    assert errors[30.25] == pytest.approx(80e-12)
    reversed_order = model.at_lock_vctrl({0.8: 80e-12, 0.4: -60e-12, 0.6: 0.0}, {29.0: 0.5})
    assert reversed_order[29.0] == pytest.approx(-30e-12)


def test_values_at_lock_vctrl_refuse_a_channel_outside_the_sweep_or_one_point():
    with pytest.raises(measure.MeasureError):
        model.at_lock_vctrl({0.4: 0.0, 0.8: 0.0}, {29.0: 0.85})
    with pytest.raises(measure.MeasureError):
        model.at_lock_vctrl({0.6: 0.0}, {29.0: 0.6})


def test_stage_delay_reads_the_offset_of_a_known_sweep():
    applied = top.SWEEP_FIRST_S + top.SWEEP_STEP_S * (np.arange(12) + 1)
    assert top.stage_delay(dict(phase=applied + 31e-12)) == pytest.approx(31e-12)
    assert top.stage_delay(dict(phase=applied - 12e-12)) == pytest.approx(-12e-12)


def test_merged_sweep_takes_the_fine_points_inside_their_span():
    coarse = dict(phase=np.array([-50e-12, -25e-12, 0.0, 25e-12, 50e-12]), charge=np.array([-5.0, -2.5, 0.0, 2.5, 5.0]))
    fine = dict(phase=np.array([-10e-12, -5e-12, 0.0, 5e-12, 10e-12]), charge=np.array([-1.0, -0.4, 0.1, 0.6, 1.0]))
    phase, charge = top.merged_sweep(coarse, fine)
    assert sorted(phase) == pytest.approx([-50e-12, -25e-12, -10e-12, -5e-12, 0.0, 5e-12, 10e-12, 25e-12, 50e-12])
    assert charge[list(phase).index(0.0)] == 0.1


def test_fit_difference_finds_the_largest_in_either_order():
    own = dict(i_up=80e-6, i_dn=60e-6, tstep=3e-12)
    committed = dict(i_up=88e-6, i_dn=60e-6, tstep=30e-12)
    difference, key = bench.fit_difference(own, committed)
    assert key == "i_up" and difference == pytest.approx(8 / 88)
    difference, key = bench.fit_difference(dict(i_up=80e-6, i_dn=30e-6), dict(i_up=80e-6, i_dn=60e-6))
    assert key == "i_dn" and difference == pytest.approx(0.5)


def test_fit_difference_refuses_a_missing_parameter():
    with pytest.raises(measure.MeasureError):
        bench.fit_difference(dict(i_up=80e-6, i_off=1e-6), dict(i_up=80e-6))


def test_boost_view_takes_what_the_boost_adds_to_the_pump_view():
    phase = np.linspace(-150e-12, 150e-12, 13)
    kink, up, dn = -20e-12, 95e-6, 85e-6
    line = np.where(phase >= kink, up * (phase - kink), dn * (phase - kink)) + 0.1e-15
    curve = dict(phase=phase, charge=line, vmid=0.6, fb_rise=60e-12, reset=150e-12)
    # with the boost on the pump itself gives 0.9 of its line and the boost 3.1 and 2.6 times it on either side
    boost_line = np.where(phase >= kink, 3.1 * up * (phase - kink), 2.6 * dn * (phase - kink))
    boost = dict(phase=phase, charge=0.9 * line, boost=boost_line)
    params, _ = model.pump_params(dict(trim=1), curve, 1.5e-12, boost)
    assert params["b_up"] == pytest.approx(3.0 * up, rel=0.02)
    assert params["b_dn"] == pytest.approx(2.5 * dn, rel=0.02)
    without, _ = model.pump_params(dict(trim=1), curve, 1.5e-12)
    assert without["b_up"] == without["b_dn"] == without["b_off"] == 0.0


def test_lock_slope_agreement_reads_a_known_difference_in_either_order():
    phase = np.arange(-60e-12, 61e-12, 5e-12)
    low, high = (phase, 90e-6 * (phase - 3e-12)), (phase, 99e-6 * (phase + 2e-12))
    assert model.lock_slope_agreement(low, high)[0] == pytest.approx(10.0, rel=1e-3)
    assert model.lock_slope_agreement(high, low)[0] == pytest.approx(100 * 9 / 99, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        model.lock_slope_agreement((phase, -90e-6 * phase), high)


def test_worst_static_picks_the_largest_size_in_either_order():
    assert model.worst_static({29.0: -16e-12, 30.25: 12e-12}) == 29.0
    assert model.worst_static({30.25: 12e-12, 29.0: -16e-12}) == 29.0
    assert model.worst_static({29.0: 5e-12, 30.25: -9e-12}) == 30.25
    assert model.worst_static({30.25: -9e-12, 29.0: 5e-12}) == 30.25


def test_worst_static_refuses_no_channel_or_a_garbled_error():
    with pytest.raises(measure.MeasureError):
        model.worst_static({})
    with pytest.raises(measure.MeasureError):
        model.worst_static({29.0: float("nan"), 30.0: 1e-12})


def test_charge_shift_moves_the_view_zero_to_the_channel_error():
    fit = dict(up=90e-6 / 200e6, dn=75e-6 / 200e6, mid=0.0, reach=0.0, kink=-40e-12, offset=0.0)  # C per s of phase
    flat = np.zeros(8)
    for target in (-30e-12, 25e-12):
        shift = model.charge_shift_for_error(fit, flat, target)
        # on a flat pattern the zero lies where the line plus the shift crosses zero
        line = np.array([measure.kinked_charge(fit, p) for p in model.VIEW_GRID_S]) + shift
        zero = measure.pattern_response(model.VIEW_GRID_S, line, flat)["zero"]
        assert zero == pytest.approx(target, abs=0.2e-12)
    # the known answer above the kink: a zero later by 20 ps takes 20 ps of the up slope's charge away
    assert model.charge_shift_for_error(fit, flat, 20e-12) == pytest.approx(-fit["up"] * 20e-12, rel=0.02)
    # and below it the dn slope's charge added
    assert model.charge_shift_for_error(fit, flat, -60e-12) == pytest.approx(
        -(measure.kinked_charge(fit, -60e-12)), rel=0.02)


def test_charge_shift_follows_a_channel_pattern():
    fit = dict(up=90e-6 / 200e6, dn=75e-6 / 200e6, mid=0.0, reach=0.0, kink=-40e-12, offset=0.0)
    pattern = measure.phase_pattern(1, 5, 29.625 * 200e6)
    shift = model.charge_shift_for_error(fit, pattern, -16e-12)
    line = np.array([measure.kinked_charge(fit, p) for p in model.VIEW_GRID_S]) + shift
    assert measure.pattern_response(model.VIEW_GRID_S, line, pattern)["zero"] == pytest.approx(-16e-12, abs=0.2e-12)


def test_charge_shift_refuses_an_error_beyond_the_view():
    fit = dict(up=90e-6 / 200e6, dn=75e-6 / 200e6, mid=0.0, reach=0.0, kink=-40e-12, offset=0.0)
    with pytest.raises(measure.MeasureError):
        model.charge_shift_for_error(fit, np.zeros(8), 2e-9)


def two_bands():
    # band 4 tunes 5.77 to 5.98 GHz and band 5 5.88 to 6.09 GHz over 0.35 to 0.85 V
    volts = [0.35, 0.475, 0.6, 0.725, 0.85]
    return {4: [(v, 5.77e9 + (v - 0.35) * 0.42e9) for v in volts],
            5: [(v, 5.88e9 + (v - 0.35) * 0.42e9) for v in volts],
            6: [(0.6, 6.1e9)]}


def test_band_at_lock_finds_the_band_of_the_model_lock_vctrl():
    curves = two_bands()
    target = 5.925e9
    low = model.band_at_lock(curves, 0.6, target, 0.465)
    assert low["band"] == 5 and low["vctrl"] == pytest.approx(0.35 + 0.045e9 / 0.42e9)
    high = model.band_at_lock(curves, 0.6, target, 0.73)
    assert high["band"] == 4 and high["vctrl"] == pytest.approx(0.35 + 0.155e9 / 0.42e9)
    assert high["kvco"] == pytest.approx(0.42e9)


def test_band_at_lock_refuses_a_vctrl_far_from_every_lock_point():
    with pytest.raises(measure.MeasureError):
        model.band_at_lock(two_bands(), 0.6, 5.925e9, 0.6)
    with pytest.raises(measure.MeasureError):
        model.band_at_lock({6: [(0.6, 6.1e9)]}, 0.6, 5.925e9, 0.6)


# LANDINGS FROM THE SEARCH'S PROBES
def even_probes():
    # bands 100 MHz apart at the probe, band 3 at 5.8 GHz
    return {band: (0.6, 5.5e9 + band * 0.1e9) for band in range(8)}


def test_unprobed_bands_follow_the_search_round_by_round():
    probes = even_probes()
    assert model.unprobed_bands({4: probes[4]}, [29.0, 30.0]) == [2, 6]
    assert model.unprobed_bands({band: probes[band] for band in (4, 2, 6)}, [29.0, 30.0]) == [3, 5]
    assert model.unprobed_bands({band: probes[band] for band in (4, 2, 6, 3, 5)}, [29.0, 30.0]) == []
    # 30.000 alone never reads below band 4
    assert model.unprobed_bands({4: probes[4]}, [30.0]) == [6]


def test_unprobed_bands_refuse_a_garbled_probe():
    with pytest.raises(measure.MeasureError):
        model.unprobed_bands({4: (0.6, float("nan"))}, [29.0])


def test_deepest_landing_is_the_channel_farthest_below_its_band():
    ghz = {0: 5.5, 1: 5.62, 2: 5.74, 3: 5.86, 4: 5.99, 5: 6.11, 6: 6.23, 7: 6.35}
    probes = {band: (0.6, f * 1e9) for band, f in ghz.items()}
    # 29.250 lies 10 MHz below band 3 and 29.750 40 MHz below band 4, at the probe and at a vmid 10 mV above it
    assert model.deepest_landing(probes, 0.6, [29.25, 29.75]) == (29.75, 4)
    assert model.deepest_landing(probes, 0.61, [29.75, 29.25]) == (29.75, 4)


def test_deepest_landing_refuses_a_missing_or_garbled_probe():
    probes = even_probes()
    with pytest.raises(measure.MeasureError):
        model.deepest_landing({4: probes[4]}, 0.6, [29.0])
    with pytest.raises(measure.MeasureError):
        model.deepest_landing({**probes, 3: (0.6, float("nan"))}, 0.6, [29.0])


def test_borrowed_curves_move_the_shape_through_each_probe():
    shape = [(0.35, 5.8e9), (0.6, 5.9e9), (0.85, 5.98e9)]
    curves = model.borrowed_curves({4: shape, 5: [(0.61, 6.01e9)]}, 4)
    assert curves[4] == shape
    # the quadratic through the shape reads 5.903584 GHz at 0.61 V
    assert [f for _, f in curves[5]] == pytest.approx([f + 106.416e6 for _, f in shape])
    assert model.curve_frequency(curves[5], 0.6, 0.61) == pytest.approx(6.01e9)


def test_borrowed_curves_refuse_a_shape_of_one_point_or_a_garbled_probe():
    with pytest.raises(measure.MeasureError):
        model.borrowed_curves({4: [(0.6, 5.9e9)], 5: [(0.6, 6.0e9)]}, 4)
    with pytest.raises(measure.MeasureError):
        model.borrowed_curves({4: [(0.35, 5.8e9), (0.85, 6.0e9)], 5: [(0.6, float("nan"))]}, 4)


def test_landing_ends_are_the_lowest_and_highest_lock_vctrl():
    landed, low, high = model.landing_ends(two_bands(), 0.6, [29.625])
    # 5.925 GHz lands on band 4 at 0.719 V or on band 5 at 0.457 V
    assert set(landed) == {(29.625, 4), (29.625, 5)}
    assert (low, high) == ((29.625, 5), (29.625, 4))
    assert landed[low]["vctrl"] == pytest.approx(0.35 + 0.045e9 / 0.42e9)


def test_landing_ends_refuse_a_band_without_a_probe():
    curves = two_bands()
    with pytest.raises(measure.MeasureError):
        model.landing_ends({4: curves[4]}, 0.6, [29.625])


def test_vctrl_before_standby_reads_the_locked_span_before_hold():
    t = np.linspace(0, 10e-6, 10001)
    vctrl = np.where(t < 5.5e-6, 0.47 + 0.01 * np.sin(2 * np.pi * t / 5e-9), 0.40)
    hold = np.where((t > 5e-6) & (t < 6e-6), 1.2, 0.0)
    result = dict(table={"time": t, "v(xs.vctrl)": vctrl, "v(hold)": hold})
    assert model.vctrl_before_standby(result, 1.2, 7e-6) == pytest.approx(0.47, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        model.vctrl_before_standby(result, 1.2, 4e-6)


def test_view_sweep_runs_a_stalled_sweep_again_at_a_smaller_step(monkeypatch, tmp_path):
    steps = []

    def run(deck, folder, name, **kwargs):
        steps.append(float(re.search(r"^\.param tstep=(\S+)$", deck, re.M)[1]))
        if len(steps) < 3:
            raise spice.StalledError("time step too small")

    monkeypatch.setattr(model.spice, "run", run)
    monkeypatch.setattr(model.spice, "read_table", lambda path: {"time": np.array([0.0, 1.0]),
                                                                 "v(ref)": np.zeros(2), "v(fb)": np.zeros(2),
                                                                 "i(vsense)": np.zeros(2)})
    monkeypatch.setattr(model.top, "cycle_charges", lambda *args: ([], []))
    model.view_sweep(tmp_path, [], {"fb_rise": 80e-12}, 1, 0.6, 0.0, tstep=1e-12)
    assert steps == pytest.approx([1e-12, 0.9e-12, 0.8e-12])
    steps.clear()
    monkeypatch.setattr(model.spice, "run", lambda *args, **kwargs: (_ for _ in ()).throw(spice.StalledError("x")))
    with pytest.raises(spice.StalledError):
        model.view_sweep(tmp_path, [], {"fb_rise": 80e-12}, 1, 0.6, 0.0, tstep=1e-12)
    monkeypatch.setattr(model.spice, "run", lambda *args, **kwargs: (_ for _ in ()).throw(spice.SimulationError("x")))
    with pytest.raises(spice.SimulationError):
        model.view_sweep(tmp_path, [], {"fb_rise": 80e-12}, 1, 0.6, 0.0, tstep=1e-12)


# WAKE DRIFT TABLE
TABLE_S = np.array([10, 20, 30, 40, 60, 80, 100, 125, 150, 175, 200, 225, 250, 275, 294]) * 1e-9


def test_wake_drift_params_carry_the_table_in_microseconds_and_volts():
    drift = np.linspace(-24e6, 14e6, TABLE_S.size)
    params = model.wake_drift_params(TABLE_S, drift)
    assert params["wake_drift_0"] == pytest.approx(-24e6 * 1e-9)
    assert params["wake_age_1"] == pytest.approx(0.01)
    assert params["wake_age_15"] == pytest.approx(0.294)
    assert params["wake_drift_15"] == pytest.approx(14e6 * 1e-9)
    assert len(params) == 2 * model.WAKE_DRIFT_POINTS - 1


def test_wake_drift_params_refuse_a_short_or_garbled_table():
    with pytest.raises(measure.MeasureError):
        model.wake_drift_params(TABLE_S[:-1], np.zeros(TABLE_S.size - 1))
    with pytest.raises(measure.MeasureError):
        model.wake_drift_params(TABLE_S[::-1], np.zeros(TABLE_S.size))
    drift = np.zeros(TABLE_S.size)
    drift[3] = np.nan
    with pytest.raises(measure.MeasureError):
        model.wake_drift_params(TABLE_S, drift)


def test_wake_drift_include_holds_the_table_of_the_bench():
    text = model.WAKE_DRIFT_INCLUDE.read_text()
    drifts = {int(n) for n in re.findall(r"\{wake_drift_(\d+)\}", text)}
    ages = {int(n) for n in re.findall(r"\{wake_age_(\d+)\}", text)}
    assert drifts == set(range(model.WAKE_DRIFT_POINTS))
    assert ages == set(range(1, model.WAKE_DRIFT_POINTS))


WAKE_DECK = """wake drift include alone
.param vdd=1.2
* the loop runs, standby from 2 to 3 us, then the enable ends it
vrun run 0 pwl(0 0 0.5u 0 0.5001u 1.2 1.9u 1.2 1.9001u 0)
vstandby standby 0 pwl(0 1 0.2u 1 0.2001u 0 2u 0 2.0001u 1 3u 1 3.0001u 0)
.control
set num_threads=1
tran 1n 4u 0 1n
meas tran cold find v(wake_drift) at=1u
meas tran standby find v(wake_drift) at=2.5u
meas tran early find v(wake_drift) at=3.0051u
meas tran middle find v(wake_drift) at=3.1625u
meas tran late find v(wake_drift) at=3.9u
.endc
.end
"""


def test_wake_drift_include_moves_the_view_only_after_a_standby(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    drift = np.linspace(-10e6, 5e6, TABLE_S.size)
    lines = WAKE_DECK.splitlines()
    params = [f".param {key}={value:.10g}" for key, value in model.wake_drift_params(TABLE_S, drift).items()]
    text = "\n".join([lines[0], *params, f".include {model.WAKE_DRIFT_INCLUDE}", *lines[1:]]) + "\n"
    log = spice.run(text, tmp_path, "wake_drift")
    values = spice.measures(log)
    assert values["cold"] == pytest.approx(0.0, abs=1e-6)
    assert values["standby"] == pytest.approx(0.0, abs=1e-6)
    assert values["early"] == pytest.approx(drift[0] * 1e-9, rel=0.01)
    # 162.5 ns after the enable, half way between the table's points at 150 and 175 ns
    assert values["middle"] == pytest.approx((drift[8] + drift[9]) / 2 * 1e-9, rel=0.02)
    assert values["late"] == pytest.approx(drift[-1] * 1e-9, rel=0.01)
