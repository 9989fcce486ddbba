import numpy as np
import pytest

from benches import pump
from snipe.measure import MeasureError

DELAY = 30e-12  # the counters' output stage between the applied and the measured phase


def fake_run(zero, up=90e-6, dn=80e-6):
    """Stands in for detector_run: charge per cycle of a kinked line about zero, phases measured DELAY late."""
    def run(env, folder, files, name, vctrl, c_vctrl, phases, loads):
        measured = np.asarray(phases[1:-1]) + DELAY
        offset = measured - zero
        return measured, np.where(offset >= 0, up * offset, dn * offset), None
    return run


def test_edges_file_places_each_fall_after_its_reference_edge(tmp_path):
    phases = [0.0, 10e-12, -10e-12]
    text = pump.edges_file(tmp_path / "edges.spice", phases, 1.2).read_text()
    assert text.startswith("vx3 x3 0 pwl(")
    values = [float(field) for field in text[text.index("(") + 1:text.rindex(")")].split()]
    times, levels = values[0::2], values[1::2]
    assert len(times) == 1 + 4 * len(phases)
    falls = [times[1 + 4 * k] for k in range(len(phases))]
    assert falls == pytest.approx([pump.START_S + k * pump.PERIOD_S + p for k, p in enumerate(phases)])
    assert levels[1:5] == [1.2, 0.0, 0.0, 1.2]


def test_edges_file_refuses_crossing_edges(tmp_path):
    with pytest.raises(MeasureError):
        pump.edges_file(tmp_path / "edges.spice", [0.0, -pump.PERIOD_S], 1.2)


def test_held_points_average_each_hold():
    phase = np.array([1, 1, 1, 1, 2, 2, 2, 2], dtype=float)
    charge = np.array([0, 2, 0, 2, 5, 7, 5, 7], dtype=float)
    assert pump.held_points(phase, charge, [0, 1], 4) == [(1.0, 1.0), (2.0, 6.0)]
    assert pump.held_points(phase, charge, [0, 1, 2, 3], 2) == [(1.0, 1.0), (1.0, 1.0), (2.0, 6.0), (2.0, 6.0)]
    with pytest.raises(MeasureError):
        pump.held_points(phase, charge, [0, 1, 2], 2)


@pytest.mark.parametrize("zero", [-25e-12, 4e-12, 60e-12])
def test_zero_search_finds_the_zero_in_measured_phase(monkeypatch, zero):
    monkeypatch.setattr(pump, "detector_run", fake_run(zero))
    found, applied, points = pump.zero_search({}, None, [], 0.6, 1e-12, {}, pump.CENTRE_LEVELS_S)
    # a straight line between points either side of the kink, up to 20 ps apart
    assert found == pytest.approx(zero, abs=1e-12)
    assert applied == pytest.approx(zero - DELAY, abs=1e-12)
    assert len(points) >= 2


def test_zero_search_fails_where_the_charge_never_changes_sign(monkeypatch):
    def flat(env, folder, files, name, vctrl, c_vctrl, phases, loads):
        measured = np.asarray(phases[1:-1])
        return measured, np.full(measured.size, 1e-15), None
    monkeypatch.setattr(pump, "detector_run", flat)
    with pytest.raises(MeasureError):
        pump.zero_search({}, None, [], 0.6, 1e-12, {}, pump.CENTRE_LEVELS_S)


def start_table(charges, standby_a=33e-6, step=2e-12):
    """A start run's table: the release one period after the wake, and each cycle after it carrying its charge in a
    100 ps pulse after its reference edge."""
    period, start = pump.PERIOD_S, pump.START_S
    wake = start + pump.WAKE_EDGE * period + pump.LOGIC_DELAY_S
    release = wake + period
    stop = start + (pump.WAKE_EDGE + pump.START_CYCLES + 1.6) * period
    t = np.arange(0, stop, step)
    phase = (t - start) % period
    ref = np.where((t >= start) & (phase < period / 2), 1.2, 0.0)
    fb = np.where((t >= start) & ((t - start - 20e-12) % period < period / 2), 1.2, 0.0)
    current = np.zeros_like(t)
    first = int(np.ceil((release - start) / period))
    for k, charge in enumerate(charges):
        edge = start + (first + k) * period
        current[(t >= edge) & (t < edge + 100e-12)] = charge / 100e-12
    return {"time": t, "v(ref)": ref, "v(fb)": fb, "v(run)": np.where(t > release, 1.2, 0.0),
            "v(pump_en)": np.where(t > wake, 1.2, 0.0), "i(vsense)": current,
            "i(vdd_pump)": np.full_like(t, -standby_a)}


def test_start_run_takes_the_cycles_after_the_release_and_the_standby_current(monkeypatch, tmp_path):
    charges = [10e-15 + k * 1e-15 for k in range(pump.START_CYCLES)]
    monkeypatch.setattr(pump.spice, "run", lambda *args, **kwargs: None)
    monkeypatch.setattr(pump.spice, "read_table", lambda path: start_table(charges))
    guess = tmp_path / "guess.spice"
    guess.write_text(".nodeset v(vmid)=0.6\n")
    found, standby = pump.start_run({"vdd": 1.2}, tmp_path, [], "start", 0.0, 0.8e-12, {"c_fb": 1e-15}, guess)
    assert found == pytest.approx(charges, rel=0.02)
    assert standby == pytest.approx(33e-6)


def test_bias_guess_takes_the_bias_block_and_refuses_an_operating_point_without_it(monkeypatch, tmp_path):
    values = {f"xbias.n{k}": 0.1 * k for k in range(12)} | {"vmid": 0.6, "icp": 0.24, "vdd": 1.2}
    monkeypatch.setattr(pump.spice, "operating_point", lambda deck, folder, name: values)
    monkeypatch.setattr(pump.spice, "fill", lambda *args, **kwargs: "")
    guess = pump.bias_guess(tmp_path, [])
    assert set(guess) == {f"xbias.n{k}" for k in range(12)} | {"vmid"}
    monkeypatch.setattr(pump.spice, "operating_point", lambda deck, folder, name: {"vmid": 0.6, "vdd": 1.2})
    with pytest.raises(MeasureError):
        pump.bias_guess(tmp_path, [])


def test_start_run_refuses_a_run_without_its_release(monkeypatch, tmp_path):
    table = start_table([10e-15] * pump.START_CYCLES)
    table["v(run)"] = np.zeros_like(table["time"])
    monkeypatch.setattr(pump.spice, "run", lambda *args, **kwargs: None)
    monkeypatch.setattr(pump.spice, "read_table", lambda path: table)
    guess = tmp_path / "guess.spice"
    guess.write_text(".nodeset v(vmid)=0.6\n")
    with pytest.raises(MeasureError):
        pump.start_run({"vdd": 1.2}, tmp_path, [], "start", 0.0, 0.8e-12, {}, guess)
