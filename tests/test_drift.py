import numpy as np
import pytest

from snipe import measure
from snipe.measure import MeasureError

F0 = 6.0e9
STEP = 1 / (50 * F0)


def tone(frequency_at, stop=40.5e-9):
    """A unit sine whose frequency follows frequency_at(time), integrated sample by sample."""
    time = np.arange(0.0, stop, STEP)
    phase = 2 * np.pi * np.cumsum(frequency_at(time)) * STEP
    return time, np.sin(phase - phase[0] + 0.1)


def stepped(changes):
    """Frequency that moves by each (time, change in Hz) from that time on."""
    def frequency_at(time):
        f = np.full_like(time, F0)
        for start, change in changes:
            f[time >= start] = F0 + change
        return f
    return frequency_at


# DRIFT
def test_steady_tone_has_no_drift():
    drift, windows = measure.drift(*tone(stepped([])))
    assert drift < 1e4
    assert np.allclose(windows, F0, rtol=1e-6)


def test_rise_of_one_megahertz():
    drift, windows = measure.drift(*tone(stepped([(20e-9, 1e6)])))
    assert drift == pytest.approx(1e6, rel=0.02)
    assert windows[-1] - windows[0] == pytest.approx(1e6, rel=0.02)


def test_fall_reads_as_its_magnitude_and_keeps_its_sign_in_the_windows():
    drift, windows = measure.drift(*tone(stepped([(20e-9, -2e6)])))
    assert drift == pytest.approx(2e6, rel=0.02)
    assert windows[-1] - windows[0] == pytest.approx(-2e6, rel=0.02)


def test_largest_change_is_found_early_or_late():
    early, _ = measure.drift(*tone(stepped([(20e-9, 3e6), (30e-9, -1e6)])))
    late, _ = measure.drift(*tone(stepped([(20e-9, -1e6), (30e-9, 3e6)])))
    assert early == pytest.approx(3e6, rel=0.02)
    assert late == pytest.approx(3e6, rel=0.02)


def test_drift_is_taken_against_the_first_window():
    drift, _ = measure.drift(*tone(stepped([(0.0, 5e6)])))
    assert drift < 1e4


def test_drift_refuses_a_short_run():
    time, tank = tone(stepped([]), stop=30e-9)
    with pytest.raises(MeasureError):
        measure.drift(time, tank)


def test_drift_refuses_one_window_and_an_empty_one():
    time, tank = tone(stepped([]))
    with pytest.raises(MeasureError):
        measure.drift(time, tank, windows=[(10e-9, 15e-9)])
    with pytest.raises(MeasureError):
        measure.drift(time, tank, windows=[(10e-9, 15e-9), (20e-9, 20e-9)])


def test_drift_refuses_a_garbled_waveform():
    time, tank = tone(stepped([]))
    tank[len(tank) // 2] = np.nan
    with pytest.raises(MeasureError):
        measure.drift(time, tank)
    with pytest.raises(MeasureError):
        measure.drift(time, np.zeros_like(tank))


# DECK PARAMETERS


# FREQUENCY TRACK
def test_track_follows_a_known_step():
    time, tank = tone(stepped([(20e-9, 12e6)]))
    track = measure.frequency_track(time, tank, [10e-9, 30e-9], 10e-9)
    assert track[0] == pytest.approx(F0, abs=20e3)
    assert track[1] - track[0] == pytest.approx(12e6, abs=20e3)


def test_track_reads_a_drop_with_its_sign():
    time, tank = tone(stepped([(20e-9, -3e6)]))
    track = measure.frequency_track(time, tank, [10e-9, 30e-9], 10e-9)
    assert track[1] - track[0] == pytest.approx(-3e6, abs=20e3)


def test_track_refuses_a_window_outside_the_run_or_a_garbled_input():
    time, tank = tone(stepped([]))
    with pytest.raises(MeasureError):
        measure.frequency_track(time, tank, [10e-9, 38e-9], 10e-9)
    with pytest.raises(MeasureError):
        measure.frequency_track(time, tank, [20e-9, 10e-9], 5e-9)
    with pytest.raises(MeasureError):
        measure.frequency_track(time, tank, [10e-9], 0.0)
    tank[100] = np.nan
    with pytest.raises(MeasureError):
        measure.frequency_track(time, tank, [10e-9], 5e-9)


# LARGEST OFFSET
def test_largest_offset_keeps_its_sign_in_either_order():
    times = [0.0, 1.0, 2.0, 3.0]
    assert measure.largest_offset(times, [9.0, 1.0, -2.0, 0.5], 0.0, 1.0) == -2.0
    assert measure.largest_offset(times, [9.0, -2.0, 1.0, 0.5], 0.0, 1.0) == -2.0
    assert measure.largest_offset(times, [9.0, 2.0, -2.5, 0.0], 0.0, 1.0) == -2.5
    assert measure.largest_offset(times, [9.0, 2.0, -2.5, 0.0], -1.0, 1.0) == 3.0


def test_largest_offset_needs_a_value_after_its_start():
    with pytest.raises(MeasureError):
        measure.largest_offset([0.0, 1.0], [1.0, 2.0], 0.0, 2.0)
    with pytest.raises(MeasureError):
        measure.largest_offset([0.0, 1.0], [1.0, np.nan], 0.0, 0.0)
