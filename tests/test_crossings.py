import subprocess
import sys

import pytest

from benches import crossings
from snipe import spice

MODELS = spice.KIT_MODELS / "models"


@pytest.fixture
def hand_run(monkeypatch):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SNIPE_TEMP"):
        monkeypatch.delenv(key, raising=False)
    return monkeypatch


def header_lines(mos, res, cap, hbt, temp, vdd, vdd_osc, vdd_cml, name):
    return [f"* {name}",
            f".lib {MODELS}/cornerMOSlv.lib mos_{mos}",
            f".lib {MODELS}/cornerMOShv.lib mos_{mos}",
            f".lib {MODELS}/cornerRES.lib res_{res}",
            f".lib {MODELS}/cornerCAP.lib cap_{cap}",
            f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
            f".lib {MODELS}/cornerDIO.lib dio_{mos}",
            f".temp {temp}",
            f".param vdd={vdd}",
            f".param vdd_osc={vdd_osc}",
            f".param vdd_cml={vdd_cml}"]


# CORNER HEADERS
@pytest.mark.parametrize("name, expected", [
    ("slow_cold", ("ss", "wcs", "wcs", "wcs", "-20", "1.14", "1.425", "2.375")),
    ("fast_hot", ("ff", "bcs", "bcs", "bcs", "85", "1.14", "1.425", "2.375")),
    ("slow_rc_best", ("ss", "bcs", "bcs", "wcs", "85", "1.14", "1.425", "2.375")),
    ("fast_rc_worst", ("ff", "wcs", "wcs", "bcs", "-20", "1.26", "1.575", "2.625")),
])
def test_crossing_header_names_its_sections(hand_run, name, expected):
    hand_run.setenv("SNIPE_CORNER", name)
    assert spice.header().splitlines() == header_lines(*expected, name)


@pytest.mark.parametrize("name, expected", [
    ("tt", ("tt", "typ", "typ", "typ", "25", "1.2", "1.5", "2.5")),
    ("slow", ("ss", "wcs", "wcs", "wcs", "85", "1.14", "1.425", "2.375")),
    ("fast", ("ff", "bcs", "bcs", "bcs", "-20", "1.26", "1.575", "2.625")),
])
def test_signoff_corner_headers_are_unchanged(hand_run, name, expected):
    hand_run.setenv("SNIPE_CORNER", name)
    assert spice.header() == "\n".join(header_lines(*expected, name)) + "\n"


def test_unknown_corner_name_fails(hand_run):
    hand_run.setenv("SNIPE_CORNER", "nokit")
    with pytest.raises(spice.SimulationError):
        spice.corner()
    with pytest.raises(spice.SimulationError):
        spice.header()


# FIGURES AND LIMITS
def test_figures_are_read_and_garbled_output_fails():
    assert crossings.read_figures("f_min_ghz = 5.71\n\nkvco_max_mhz_v = -12.5e1\n") == \
        dict(f_min_ghz=5.71, kvco_max_mhz_v=-125.0)
    for text in ("band 3 at vmid\n", "swing = high\n", "swing = nan\n", "= 4\n"):
        with pytest.raises(crossings.CrossingError):
            crossings.read_figures(text)


def test_limits_are_judged_on_both_sides():
    floor = dict(name="speed", figure="divider.max_input_ghz", min=6.5, unit="GHz")
    ceiling = dict(name="spur", figure="pump.ref_spur_dbc", max=-40, unit="dBc")
    assert crossings.judge(7.0, [floor]) == ("at least 6.5 GHz", "met")
    assert crossings.judge(6.0, [floor]) == ("at least 6.5 GHz", "miss")
    assert crossings.judge(-45.0, [ceiling]) == ("at most -40 dBc", "met")
    assert crossings.judge(-35.0, [ceiling]) == ("at most -40 dBc", "miss")
    assert crossings.judge(-35.0, [ceiling, dict(ceiling, name="spur_again")]) == ("at most -40 dBc", "miss")
    assert crossings.judge(1.0, []) == ("", "no limit")


def test_rows_apply_by_corner_samples_and_temperature():
    assert crossings.applies(dict(figure="vco.f_min_ghz", max=5.8, at={"temp": [-20, 85]}), "slow_cold")
    assert crossings.applies(dict(figure="relock.relock_us", max=1.5, at={"temp": [85]}), "fast_hot")
    assert not crossings.applies(dict(figure="relock.relock_us", max=1.5, at={"temp": [85]}), "slow_cold")
    assert not crossings.applies(dict(figure="standby.current_ua", max=100, corners=["tt"]), "fast_hot")
    assert not crossings.applies(dict(figure="pump.ref_spur_dbc", max=-40, samples=8), "fast_hot")


def test_configuration_rows_are_read_and_garbled_rows_fail(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[spec]]\nname = "speed"\nfigure = "divider.max_input_ghz"\nmin = 6.5\n')
    assert crossings.limits(path)["divider.max_input_ghz"][0]["min"] == 6.5
    for row in ('name = "speed"\nfigure = "divider.max_input_ghz"\n',
                'name = "speed"\nfigure = "divider.max_input_ghz"\nmin = "fast"\n',
                'name = "speed"\nmin = 6.5\n'):
        path.write_text("[[spec]]\n" + row)
        with pytest.raises(crossings.CrossingError):
            crossings.limits(path)
    with pytest.raises(OSError):
        crossings.limits(tmp_path / "absent.toml")


def test_the_project_configuration_has_rows_for_the_benches():
    by_figure = crossings.limits()
    for figure in ("vco.f_min_ghz", "vco.f_max_ghz", "divider.max_input_ghz", "pump.ref_spur_dbc",
                   "outbuf.swing_mvpp"):
        assert by_figure[figure]


# RUNS AND TABLE
def run(tmp_path, monkeypatch, code, timeout_s=60):
    monkeypatch.setattr(crossings, "POLL_S", 0.05)
    return crossings.run_bench("fast_hot", "vco", ["-c", code], timeout_s, build=tmp_path)


def test_bench_figures_and_failures_are_kept(tmp_path, monkeypatch):
    result = run(tmp_path, monkeypatch, "print('f_min_ghz = 5.7')")
    assert result["figures"] == dict(f_min_ghz=5.7) and result["error"] is None
    assert (tmp_path / "fast_hot" / "vco" / "stdout.txt").exists()

    code = "import sys; print('f_min_ghz = 5.7'); print('vco bench failed: no band', file=sys.stderr); sys.exit(1)"
    result = run(tmp_path, monkeypatch, code)
    assert result["error"] == "exit 1: vco bench failed: no band"

    assert run(tmp_path, monkeypatch, "pass")["error"] == "no figures printed"
    assert "unparsed" in run(tmp_path, monkeypatch, "print('band 3 at vmid')")["error"]
    assert "ran past" in run(tmp_path, monkeypatch, "import time; time.sleep(30)", timeout_s=0.3)["error"]


def test_bench_sees_the_crossing_and_its_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setenv("SNIPE_TEMP", "25")
    code = "from snipe import spice; env = spice.corner(); print(f'temp = {env[\"temp\"]}'); " \
           "print(f'nested = {int(spice.workdir().name == \"vco\")}')"
    assert run(tmp_path, monkeypatch, code)["figures"] == dict(temp=85.0, nested=1)


def test_failed_run_and_missing_figure_are_failed_rows():
    by_figure = {"vco.f_min_ghz": [dict(name="range_low", figure="vco.f_min_ghz", max=5.8, unit="GHz")]}
    failed = dict(crossing="fast_hot", bench="vco", figures={}, error="exit 1: no band", cpu_s=1.0, wall_s=1.0)
    assert crossings.rows_of(failed, by_figure) == [["fast_hot", "vco", "", "exit 1: no band", "", "failed"]]
    silent = dict(failed, error=None, figures=dict(swing_v=0.9))
    rows = crossings.rows_of(silent, by_figure)
    assert ["fast_hot", "vco", "f_min_ghz", "missing", "at most 5.8 GHz", "failed"] in rows
    high = dict(silent, figures=dict(f_min_ghz=5.9))
    assert crossings.rows_of(high, by_figure) == [["fast_hot", "vco", "f_min_ghz", "5.9", "at most 5.8 GHz", "miss"]]


def test_model_linear_run_expects_only_the_linear_loop_figures():
    by_figure = {"model.bw_max_mhz": [dict(name="bandwidth_high", figure="model.bw_max_mhz", max=2.5, unit="MHz")],
                 "model.cold_start_us": [dict(name="cold_start", figure="model.cold_start_us", max=20, unit="us")],
                 "model.phase_margin_min_deg": [dict(name="phase_margin", figure="model.phase_margin_min_deg",
                                                     min=55, unit="deg")]}
    linear = dict(crossing="slow_cold", bench="model", figures=dict(bw_max_mhz=2.6), error=None, cpu_s=1.0,
                  wall_s=1.0)
    rows = crossings.rows_of(linear, by_figure)
    assert ["slow_cold", "model", "bw_max_mhz", "2.6", "at most 2.5 MHz", "miss"] in rows
    assert ["slow_cold", "model", "phase_margin_min_deg", "missing", "at least 55 deg", "failed"] in rows
    assert not any(row[2] == "cold_start_us" for row in rows)


def test_document_says_it_is_generated_and_lists_failures():
    failed = dict(crossing="slow_cold", bench="pump", figures={}, error="exit 1: no *zero* offset", cpu_s=60.0,
                  wall_s=60.0)
    text = crossings.document([failed], {})
    assert text.splitlines()[0].startswith(".. Generated by benches/crossings.py")
    assert "exit 1: no \\*zero\\* offset" in text and "     - failed" in text
    assert "0 of 1 runs" in text


def test_unknown_arguments_fail():
    result = subprocess.run([sys.executable, "-m", "benches.crossings", "nokit"], cwd=spice.ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2 and "unknown arguments" in result.stderr
