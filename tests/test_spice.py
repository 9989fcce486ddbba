import pytest

from snipe import spice


def test_table_is_read_by_column(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    table = spice.read_table(path)
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert table["v(b)"][-1] == 6


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9\n 2e-9 5\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path)
    path.write_text(" time v(a)\n 0 1\n 1e-9 nan\n 2e-9 5\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path)


def test_repeated_time_points_keep_the_last_solution(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 2\n 1e-9 3\n 2e-9 4\n")
    table = spice.read_table(path)
    assert list(table["time"]) == [0, 1e-9, 2e-9]
    assert list(table["v(a)"]) == [1, 3, 4]


def test_table_going_back_in_time_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time v(a)\n 0 1\n 2e-9 2\n 1e-9 3\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "absent.txt")


def test_unknown_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SNIPE_CORNER", "nocorner")
    with pytest.raises(spice.SimulationError):
        spice.corner()


def test_hand_header_names_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SNIPE_CORNER", "slow")
    text = spice.header()
    assert "mos_ss" in text and "hbt_wcs" in text and ".temp 85" in text and ".param vdd_cml=2.375" in text


def test_signoff_header_takes_the_bench_temperature(monkeypatch, tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* slow\n.lib models mos_ss\n.temp 85\n.param vdd=1.14\n")
    for key, value in dict(SIGNOFF_CORNER="slow", SIGNOFF_TEMP="-20", SIGNOFF_VDD="1.14", SIGNOFF_VDD_OSC="1.425",
                           SIGNOFF_VDD_CML="2.375", SIGNOFF_HEADER=str(path)).items():
        monkeypatch.setenv(key, value)
    assert ".temp -20" in spice.header() and ".temp 85" not in spice.header()


def test_failing_deck_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("broken deck\nx1 a b nosuchcell\n.end\n", tmp_path, "broken")


def test_operating_point_of_a_divider(tmp_path):
    deck = "divider\nv1 top 0 1.2\nr1 top mid 1k\nr2 mid 0 1k\n.control\ntran 1n 2n\n.endc\n.end\n"
    values = spice.operating_point(deck, tmp_path, "divider")
    assert values["mid"] == pytest.approx(0.6, rel=1e-6)
    assert values["top"] == pytest.approx(1.2, rel=1e-6)


def test_nodeset_lists_every_node():
    text = spice.nodeset({f"n{k}": k / 10 for k in range(10)})
    assert text.startswith(".nodeset v(n0)=0 ")
    assert text.count("v(") == 10 and "\n+ " in text


def test_deck_is_filled_below_its_title(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench title\nv1 a 0 {level}\n.end\n")
    include = tmp_path / "cells.spice"
    include.write_text("* cells\n")
    lines = spice.fill(deck, [include], dict(level=0.6, band=3)).splitlines()
    assert lines[0] == "bench title"
    assert lines[1] == f".include {include.resolve()}"
    assert lines[2:4] == [".param level=0.6", ".param band=3"]
    assert lines[4:] == ["v1 a 0 {level}", ".end"]


def test_fill_refuses_missing_files_and_bad_parameters(tmp_path):
    deck = tmp_path / "bench.sp"
    with pytest.raises(spice.SimulationError):
        spice.fill(deck)
    deck.write_text(".param a=1\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.fill(deck)
    deck.write_text("bench title\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.fill(deck, [tmp_path / "missing.spice"])
    for params in (dict(level="high"), dict(level=float("nan")), {"1st": 1.0}, dict(on=True)):
        with pytest.raises(spice.SimulationError):
            spice.fill(deck, params=params)


SOLUTION_LOG = """Circuit: closed loop
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
xs.vctrl                                 0.566
xs.xbias.vbe                           0.71254
vdd#branch                        -0.000332599

No. of Data Rows : 2471
"""


def test_initial_solution_is_read_without_branch_currents(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(SOLUTION_LOG)
    assert spice.initial_solution(log) == {"vdd": 1.2, "xs.vctrl": 0.566, "xs.xbias.vbe": 0.71254}


def test_missing_or_garbled_initial_solution_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: closed loop\nNo. of Data Rows : 0\n")
    with pytest.raises(spice.SimulationError):
        spice.initial_solution(log)
    log.write_text(SOLUTION_LOG.replace("0.566", "0.566 *"))
    with pytest.raises(spice.SimulationError):
        spice.initial_solution(log)
    log.write_text(SOLUTION_LOG.replace("0.566", "high"))
    with pytest.raises(spice.SimulationError):
        spice.initial_solution(log)
    log.write_text(SOLUTION_LOG.split("----                                   -------")[0])
    with pytest.raises(spice.SimulationError):
        spice.initial_solution(log)


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        spice.run("missing simulator\n.end\n", tmp_path, "missing")


def test_a_bench_that_fails_exits_non_zero_and_one_that_runs_prints_its_minutes(capsys):
    def broken():
        raise spice.SimulationError("no operating point")

    with pytest.raises(SystemExit) as stopped:
        spice.bench("test", broken)
    assert stopped.value.code == 1
    assert "test bench failed: no operating point" in capsys.readouterr().err
    spice.bench("test", lambda: print("figure = 1"))
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "figure = 1" and printed[1].startswith("cpu_min = ") and printed[2].startswith("wall_min = ")


def test_runs_are_summed_by_kind_largest_first():
    runs = [(60.0, "/x/band4_0.600"), (30.0, "/x/detector"), (120.0, "/x/band2_0.450"), (6.0, "/y/band7_0.750")]
    for order in (runs, runs[::-1]):
        lines = spice.cpu_by_run(order)
        assert lines[0] == "band#_#: 3.10 CPU minutes in 3 runs"
        assert lines[1] == "detector: 0.50 CPU minutes in 1 runs"
    assert spice.cpu_by_run([]) == ["no ngspice run"]


def test_each_run_is_recorded_and_one_past_its_time_is_stopped(tmp_path):
    deck = "slow\nv1 a 0 sin(0 1 1g)\nr1 a 0 1k\n.control\ntran 1p 100u\n.endc\n.end\n"
    before = len(spice.RUNS)
    spice.run("quick\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n", tmp_path, "quick")
    assert len(spice.RUNS) == before + 1 and spice.RUNS[-1][1].endswith("quick") and spice.RUNS[-1][0] >= 0
    with pytest.raises(spice.SimulationError, match="ran past"):
        spice.run(deck, tmp_path, "slow", timeout_s=1)
