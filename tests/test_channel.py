import pytest

from snipe.channel import ICP_UA, ChannelError, channels, codes


def test_first_loop_channel():
    entry = codes(29.625)
    assert (entry["n"], entry["f"], entry["s"]) == (29, 5, 1)
    assert entry["f_out_hz"] == pytest.approx(5.925e9)


def test_channel_ends():
    assert (codes(29.0)["s"], codes(29.0)["f"]) == (1, 0)
    assert (codes(30.25)["n"], codes(30.25)["s"], codes(30.25)["f"]) == (30, 2, 2)
    assert len(channels()) == 11


def test_pump_trim_raises_the_gain_as_the_channel_rises():
    assert (codes(29.0)["trim"], codes(30.25)["trim"]) == (3, 0)
    assert codes(29.0)["icp_ua"] == ICP_UA[3]
    assert codes(30.25)["icp_ua"] == ICP_UA[0]
    trims = [codes(n)["trim"] for n in channels()]
    assert trims == sorted(trims, reverse=True)
    assert trims == [3, 3, 2, 2, 2, 2, 1, 1, 1, 1, 0]


def test_trim_codes_step_by_one_unit_of_detector_gain():
    units = [gain / ICP_UA[0] * 32 for gain in ICP_UA]
    assert units == pytest.approx([32, 31, 30, 29], abs=0.05)


def test_refused_channels():
    for n in (28.875, 30.375, 31.0, 29.1):
        with pytest.raises(ChannelError):
            codes(n)
    with pytest.raises(ChannelError):
        codes(float("nan"))
