import shutil

import numpy as np
import pytest

from snipe import bandwidth, measure, spice

NOMINAL = dict(icp=200e-6, kvco=450e6, n_frac=29.625, c_vctrl=0.8e-12, vctrl=0.6, vmid=0.6)

# IDEAL FILTER
R1, C1, C2, R3, C3 = 2.94e3, 550e-12, 0.5e-12, 0.89e3, 6.6e-12
WIRE = 4e-15  # the deck's own route load on vctrl

IDEAL_FILTER = f"""* ideal elements in place of the switches and kit devices
.subckt filter VDD VSS hold preset vmid in vctrl boost
r1 in zero {R1:g}
rboost boost zero 1
c1 zero VSS {C1:g}
c2 in VSS {C2:g}
r3 in vctrl {R3:g}
c3 vctrl VSS {C3:g}
.ends
"""


def open_loop(freq, icp, kvco, n_frac, c_vctrl, **_):
    s = 2j * np.pi * np.asarray(freq)
    load = C3 + c_vctrl + WIRE
    net = 1 / (s * C2 + 1 / (R1 + 1 / (s * C1)) + 1 / (R3 + 1 / (s * load)))
    filter_z = net / (1 + s * R3 * load)
    return icp / (2 * np.pi) * filter_z * 2 * np.pi * kvco / s / n_frac


def closed_loop(freq, **params):
    gain = open_loop(freq, **params)
    return gain / (1 + gain)


def solve(function, low, high):
    """Root of an increasing or decreasing function of log frequency between low and high, by bisection."""
    sign = np.sign(function(low))
    assert sign != np.sign(function(high))
    for _ in range(200):
        middle = np.sqrt(low * high)
        if np.sign(function(middle)) == sign:
            low = middle
        else:
            high = middle
    return np.sqrt(low * high)


def equations(params):
    start = abs(closed_loop(1e3, **params))
    bandwidth_hz = solve(lambda f: abs(closed_loop(f, **params)) / start - np.sqrt(0.5), 1e5, 1e8)
    grid = np.geomspace(1e3, 1e8, 200001)
    peaking = 20 * np.log10(np.max(np.abs(closed_loop(grid, **params))) / start)
    unity_hz = solve(lambda f: abs(open_loop(f, **params)) - 1, 1e5, 1e8)
    margin = 180 + np.degrees(np.angle(open_loop(unity_hz, **params)))
    return dict(bandwidth_hz=bandwidth_hz, peaking_db=peaking, unity_gain_hz=unity_hz, phase_margin_deg=margin)


def include_files(folder, cells=None):
    assert shutil.which("ngspice"), "ngspice is not installed"
    header = folder / "header.spice"
    header.write_text(spice.header())
    netlist = folder / "cells.spice"
    netlist.write_text(cells if cells is not None else spice.cells())
    return [header, netlist]


@pytest.fixture
def at_tt(monkeypatch):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SNIPE_TEMP"):
        monkeypatch.delenv(key, raising=False)
    monkeypatch.setenv("SNIPE_CORNER", "tt")


# DECK AGAINST THE EQUATIONS
def test_deck_matches_the_loop_equations_with_an_ideal_filter(tmp_path, at_tt):
    files = include_files(tmp_path, IDEAL_FILTER)
    deck = bandwidth.loop_response(tmp_path / "run", files, **NOMINAL)
    expected = equations(NOMINAL)
    assert 1.5e6 < expected["bandwidth_hz"] < 2.5e6 and expected["peaking_db"] > 0.2
    assert deck["bandwidth_hz"] == pytest.approx(expected["bandwidth_hz"], rel=0.02)
    assert deck["peaking_db"] == pytest.approx(expected["peaking_db"], abs=0.1)
    assert deck["unity_gain_hz"] == pytest.approx(expected["unity_gain_hz"], rel=0.02)
    assert deck["phase_margin_deg"] == pytest.approx(expected["phase_margin_deg"], abs=0.5)


def test_deck_runs_the_transistor_filter_at_the_lock_point(tmp_path, at_tt):
    files = include_files(tmp_path)
    deck = bandwidth.loop_response(tmp_path / "run", files, **NOMINAL)
    expected = equations(NOMINAL)
    # the file's R3 and C3 may differ from the ideal copy's, which moves the third pole only
    assert deck["bandwidth_hz"] == pytest.approx(expected["bandwidth_hz"], rel=0.1)
    assert deck["unity_gain_hz"] == pytest.approx(expected["unity_gain_hz"], rel=0.1)
    assert 55 < deck["phase_margin_deg"] < 85


def test_loop_response_fails_without_the_filter(tmp_path, at_tt):
    files = include_files(tmp_path, "* no subcircuits\n")
    with pytest.raises(spice.SimulationError):
        bandwidth.loop_response(tmp_path / "run", files, **NOMINAL)


# WORST CHANNEL
def channel_results():
    return [dict(channel=29.0, bandwidth_hz=2.3e6, peaking_db=0.4),
            dict(channel=29.625, bandwidth_hz=2.0e6, peaking_db=0.7),
            dict(channel=30.25, bandwidth_hz=1.7e6, peaking_db=0.5)]


def test_worst_picks_each_extreme_and_its_channel():
    results = channel_results()
    for ordered in (results, results[::-1]):
        worst = bandwidth.worst(ordered)
        assert worst["bw_min"] == (1.7e6, 30.25)
        assert worst["bw_max"] == (2.3e6, 29.0)
        assert worst["peaking"] == (0.7, 29.625)


def test_worst_refuses_empty_or_incomplete_results():
    with pytest.raises(measure.MeasureError):
        bandwidth.worst([])
    with pytest.raises(measure.MeasureError):
        bandwidth.worst([dict(bandwidth_hz=2e6, peaking_db=0.5)])
    with pytest.raises(measure.MeasureError):
        bandwidth.worst([dict(channel=29.0, peaking_db=0.5)])
    with pytest.raises(measure.MeasureError):
        bandwidth.worst([dict(channel=29.0, bandwidth_hz=np.nan, peaking_db=0.5)])
