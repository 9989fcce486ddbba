import re

import numpy as np
import pytest

from benches import divider
from snipe import spice
from snipe.measure import MeasureError

VDD = 1.2
F_HZ = 6.0e9


def counting_table(f_hz, ratios=None, current_a=2e-3):
    """Ideal waveforms of a divider that counts the given ratios after the restart and steps the divide-by-4."""
    plan = divider.schedule(f_hz)
    ratios = plan["ratios"] if ratios is None else ratios
    period = 1 / f_hz
    edges = plan["release"] + np.cumsum(ratios) * period
    t = np.arange(0.0, plan["stop"], 2e-12)
    fb = np.zeros_like(t)
    for edge in edges:
        fb[(t >= edge) & (t < edge + 4 * period)] = VDD
    run = np.where((t >= plan["release"]) | ((t >= divider.FIRST_RELEASE_S) & (t < plan["hold"])), VDD, 0.0)
    index = np.searchsorted(edges, t, side="right")
    states = np.array(divider.JOHNSON)[index % 4]
    table = {"time": t, "v(fb)": fb, "v(run)": run, "v(q0)": VDD * states[:, 0], "v(q1)": VDD * states[:, 1]}
    for source in ("vcp", "vcc", "vdc", "vdl"):
        table[f"i({source})"] = np.full_like(t, -current_a / 4)
    return table


def passes_below(limit_ghz):
    """Stands in for the simulations: every point below limit_ghz counts right. It logs each batch asked for."""
    asked = []

    def run_points(batch):
        asked.append(list(batch))
        return [dict(passed=f_ghz < limit_ghz, restart_s=0.0, current_a=2e-3, notes=[]) for f_ghz in batch]
    return run_points, asked


def test_expected_ratios_hold_every_ratio():
    assert divider.expected_ratios() == [29, 30, 29, 30, 31, 31, 29, 29, 31, 30, 30]


def test_check_passes_a_divider_that_counts_right():
    result = divider.check(counting_table(F_HZ), F_HZ, VDD)
    assert result["passed"], result["notes"]
    assert result["restart_s"] == pytest.approx(0.0, abs=5e-12)
    assert result["current_a"] == pytest.approx(2e-3)


def test_check_fails_a_miscount():
    ratios = divider.expected_ratios()
    ratios[4] -= 1
    result = divider.check(counting_table(F_HZ, ratios), F_HZ, VDD)
    assert not result["passed"]
    assert any("period 4" in note for note in result["notes"])


def test_check_fails_a_table_without_fb():
    table = counting_table(F_HZ)
    del table["v(fb)"]
    with pytest.raises(MeasureError):
        divider.check(table, F_HZ, VDD)


def test_check_fails_a_silent_divider():
    table = counting_table(F_HZ)
    table["v(fb)"] = np.full_like(table["time"], VDD)
    result = divider.check(table, F_HZ, VDD)
    assert not result["passed"]
    assert result["notes"] == [f"0 fb edges after the restart, expected {len(divider.expected_ratios())}"]


def test_search_steps_coarse_then_fine_to_the_first_failure():
    run_points, asked = passes_below(10.7)
    results, highest = divider.search(run_points)
    assert highest == 10.5
    assert asked == [[6.0, 6.5, 7.0], [8.5], [10.5], [12.5], [11.0]]
    assert sorted(results) == [6.0, 6.5, 7.0, 8.5, 10.5, 11.0, 12.5]


def test_search_steps_fine_up_to_the_coarse_failure():
    run_points, asked = passes_below(8.2)
    assert divider.search(run_points)[1] == 8.0
    assert asked == [[6.0, 6.5, 7.0], [8.5], [7.5], [8.0]]


def test_search_takes_the_highest_pass_below_the_first_failure():
    def run_points(batch):
        return [dict(passed=f_ghz != 6.5, restart_s=0.0, current_a=2e-3, notes=[]) for f_ghz in batch]
    results, highest = divider.search(run_points)
    assert highest == 6.0
    assert sorted(results) == [6.0, 6.5, 7.0]


def test_search_reports_none_when_the_first_point_fails():
    run_points, asked = passes_below(5.0)
    assert divider.search(run_points)[1] is None
    assert asked == [[6.0, 6.5, 7.0]]

    def run_points(batch):
        return [dict(passed=f_ghz != 6.0, restart_s=0.0, current_a=2e-3, notes=[]) for f_ghz in batch]
    assert divider.search(run_points)[1] is None


def test_search_fails_past_its_top():
    run_points, asked = passes_below(100.0)
    with pytest.raises(MeasureError):
        divider.search(run_points)
    assert asked[-2:] == [[14.5], [divider.TOP_GHZ]]


def test_search_ends_one_step_below_its_top():
    run_points, asked = passes_below(divider.TOP_GHZ)
    assert divider.search(run_points)[1] == 14.5
    assert asked[-1] == [divider.TOP_GHZ]


def test_search_fails_on_a_missing_check():
    def short(batch):
        return [dict(passed=True, restart_s=0.0, current_a=2e-3, notes=[])][:len(batch) - 1]

    def empty(batch):
        return [None] * len(batch)

    def unread(batch):
        return [dict(restart_s=0.0, current_a=2e-3, notes=[]) for _ in batch]
    for run_points in (short, empty, unread):
        with pytest.raises(MeasureError):
            divider.search(run_points)


def test_search_raises_a_simulation_error():
    def run_points(batch):
        raise spice.SimulationError("divider_7p50ghz: ngspice exited 1")
    with pytest.raises(spice.SimulationError):
        divider.search(run_points)


def stalling_run(calls, stalls=1, error=spice.StalledError):
    """Stands in for spice.run: logs each deck's largest step and stalls the first runs."""
    def run(deck, folder, name):
        calls.append(float(re.search(r"^tran 1p \S+ 0 (\S+) uic$", deck, re.MULTILINE).group(1)))
        if len(calls) <= stalls:
            raise error(f"{name}: ngspice exited 1")
    return run


def test_step_follows_the_input_period_and_shortens_after_a_stall(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "read_table", lambda path: {})
    for stalls in range(len(divider.STEPS_PER_PERIOD)):
        steps = []
        monkeypatch.setattr(spice, "run", stalling_run(steps, stalls))
        divider.simulate(spice.corner(), tmp_path, 8.0e9)
        assert steps == pytest.approx([1 / (8.0e9 * n) for n in divider.STEPS_PER_PERIOD[:stalls + 1]])


def test_a_stall_at_every_step_or_another_error_fails(monkeypatch, tmp_path):
    for stalls, error in ((len(divider.STEPS_PER_PERIOD), spice.StalledError), (1, spice.SimulationError)):
        steps = []
        monkeypatch.setattr(spice, "run", stalling_run(steps, stalls, error))
        with pytest.raises(error):
            divider.simulate(spice.corner(), tmp_path, 8.0e9)
        assert len(steps) == (stalls if error is spice.StalledError else 1)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "divider_6p00ghz.txt"
    path.write_text("time v(fb) v(run)\n0 0 0\n1e-12 0.1\n2e-12 0.2 0.3\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path)
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "missing.txt")
