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
