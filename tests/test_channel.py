import pytest

from snipe.channel import ChannelError, channels, codes


def test_first_loop_channel():
    entry = codes(29.625)
    assert (entry["n"], entry["f"], entry["s"]) == (29, 5, 1)
    assert entry["f_out_hz"] == pytest.approx(5.925e9)


def test_channel_ends():
    assert (codes(29.0)["s"], codes(29.0)["f"]) == (1, 0)
    assert (codes(30.25)["n"], codes(30.25)["s"], codes(30.25)["f"]) == (30, 2, 2)
    assert len(channels()) == 11


def test_pump_trim_falls_as_the_channel_rises():
    assert codes(29.0)["icp_ua"] == 64.0
    assert codes(30.25)["icp_ua"] == 58.0
    trims = [codes(n)["trim"] for n in channels()]
    assert trims == sorted(trims)
    for n in channels():
        assert abs(codes(n)["icp_ua"] * n ** 2 / (64.0 * 29 ** 2) - 1) < 0.025


def test_refused_channels():
    for n in (28.875, 30.375, 31.0, 29.1):
        with pytest.raises(ChannelError):
            codes(n)
    with pytest.raises(ChannelError):
        codes(float("nan"))
