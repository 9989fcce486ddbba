import numpy as np
import pytest

from benches import refdiv2
from snipe import spice
from snipe.measure import MeasureError

VDD = 1.2
INNER = ["ckb", "m", "s"]
DELAY_S = 150e-12


def running_table(skipped=()):
    """The bench's reference with an ideal lclk that changes DELAY_S after every rising edge but the skipped ones."""
    points, ends = refdiv2.reference_points()
    t = np.arange(0.0, ends[-1], 5e-12)
    ref = VDD * np.interp(t, *zip(*points))
    edges = refdiv2.FIRST_EDGE_S + refdiv2.PERIOD_S * np.arange(refdiv2.SETTLING_CYCLES + refdiv2.CHECKED_CYCLES)
    changes = [edge + DELAY_S for index, edge in enumerate(edges) if index not in skipped]
    lclk = VDD * (np.searchsorted(changes, t) % 2)
    return {"time": t, "v(ref)": ref, "v(lclk)": lclk}


def stop(level, q, **inner):
    """An operating point at one stop with every inner node at a rail unless given."""
    point = {"lclk": VDD * q, "vdd#branch": -2e-10}
    for net in INNER:
        point[f"xrefdiv2.{net}"] = inner.get(net, VDD * (level == "low"))
    return point


def stops(**inner):
    states = (0, 1, 1, 0)
    samples = [{"lclk": VDD * q} for q in states]
    points = [stop(level, q) for level, q in zip(refdiv2.STOPS, states)]
    points[1].update({f"xrefdiv2.{net}": value for net, value in inner.items()})
    return samples, points


# STOPPED STATES
def test_nodes_at_the_rails_pass():
    samples, points = stops()
    rail_pct, current, lines = refdiv2.stopped_figures(samples, points, INNER, VDD)
    assert rail_pct == pytest.approx(0.0)
    assert current == pytest.approx(2e-10)
    assert len(lines) == 4


def test_a_node_at_mid_level_is_a_miss():
    samples, points = stops(s=0.55)
    rail_pct, _, lines = refdiv2.stopped_figures(samples, points, INNER, VDD)
    assert rail_pct == pytest.approx(100 * 0.55 / VDD)
    assert rail_pct > 10
    assert "xrefdiv2.s" in lines[1]


def test_a_lost_state_is_a_miss():
    samples, points = stops()
    points[2]["lclk"] = 0.0
    rail_pct, _, _ = refdiv2.stopped_figures(samples, points, INNER, VDD)
    assert rail_pct == pytest.approx(100.0)


def test_stops_in_one_state_only_fail():
    samples, points = stops()
    samples[2]["lclk"] = 0.0
    with pytest.raises(MeasureError):
        refdiv2.stopped_figures(samples, points, INNER, VDD)


def test_a_missing_node_or_current_fails():
    samples, points = stops()
    del points[3]["xrefdiv2.m"]
    with pytest.raises(MeasureError):
        refdiv2.stopped_figures(samples, points, INNER, VDD)
    samples, points = stops()
    del points[0]["vdd#branch"]
    with pytest.raises(MeasureError):
        refdiv2.stopped_figures(samples, points, INNER, VDD)


def test_operating_point_is_read_from_print_all(tmp_path):
    path = tmp_path / "stop.op"
    path.write_text("lclk = 1.2e+00\nvdd#branch = -1.5e-10\nxrefdiv2.m = 3.0e-05\n")
    point = refdiv2.read_operating_point(path)
    assert point["xrefdiv2.m"] == pytest.approx(3e-5)
    path.write_text("")
    with pytest.raises(spice.SimulationError):
        refdiv2.read_operating_point(path)


# RUNNING
def test_a_divider_that_toggles_every_edge_passes():
    passed, notes = refdiv2.toggles(running_table(), VDD)
    assert passed, notes
    # the delay counts from the reference's middle, half its edge after the edge starts
    rise, fall = refdiv2.clock_delay(running_table(), VDD)
    assert rise == pytest.approx(DELAY_S - refdiv2.EDGE_S / 2, abs=5e-12)
    assert fall == pytest.approx(DELAY_S - refdiv2.EDGE_S / 2, abs=5e-12)


def test_a_skipped_edge_fails():
    passed, notes = refdiv2.toggles(running_table(skipped=(refdiv2.SETTLING_CYCLES + 7,)), VDD)
    assert not passed
    assert notes == ["cycle 7: q changed 0 times"]


def test_a_table_without_lclk_fails():
    table = running_table()
    del table["v(lclk)"]
    with pytest.raises(MeasureError):
        refdiv2.toggles(table, VDD)


def test_stop_samples_need_every_inner_node():
    table = running_table()
    _, ends = refdiv2.reference_points()
    with pytest.raises(MeasureError):
        refdiv2.stop_samples(table, INNER, ends)
    for net in INNER:
        table[f"v(xrefdiv2.{net})"] = np.zeros_like(table["time"])
    samples = refdiv2.stop_samples(table, INNER, ends)
    assert [set(sample) for sample in samples] == [{"ref", "lclk"} | {f"xrefdiv2.{net}" for net in INNER}] * 4


# DECK
def test_reference_stops_low_high_low_high():
    points, ends = refdiv2.reference_points()
    t, level = zip(*points)
    assert np.all(np.diff(t) >= 0)
    held = [np.interp(end - 1e-12, t, level) for end in ends]
    assert held == [0, 1, 0, 1]


def test_inner_nodes_leave_out_the_ports():
    netlist = (spice.ROOT / "circuits" / "refdiv2.spice").read_text()
    inner = refdiv2.inner_nodes(netlist)
    assert {"vdd", "vss", "clk", "q"}.isdisjoint(inner)
    assert {"ckb", "m", "mb", "s"} <= set(inner)
    with pytest.raises(MeasureError):
        refdiv2.inner_nodes(".subckt other a b\nr1 a b 1k\n.ends\n")
