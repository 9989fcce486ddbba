import re

import numpy as np
import pytest

from snipe import spice, top
from snipe.measure import MeasureError
from snipe.top import held_initial_conditions

DECK = """held nodes
vsense cpout cpin 0
vdd VDD 0 1.2
.subckt pair a b
v1 a b 0
.ends
.ic v(vctrl)={vctrl} v(xfilter.net)={vctrl} v(cpout)={vctrl} v(cpin)={vctrl}
+ v(vdd)=1.2 v(a)=1
.end
"""


def test_held_nodes_take_one_source_for_each_tied_group():
    deck, pinned = held_initial_conditions(DECK)
    assert ".ic" not in deck and "+ v(vdd)" not in deck
    sources = [line.split()[1] for line in deck.splitlines() if line.startswith("v_held")]
    # cpin is tied to cpout by vsense and vdd to ground by its own source; a subcircuit's source ties nothing here
    assert sources == ["vctrl", "xfilter.net", "cpout", "a"]
    assert len(pinned) == 6


def test_held_nodes_tie_in_either_order():
    deck, _ = held_initial_conditions(DECK.replace("vsense cpout cpin 0", "vsense cpin cpout 0"))
    sources = [line.split()[1] for line in deck.splitlines() if line.startswith("v_held")]
    assert sources == ["vctrl", "xfilter.net", "cpout", "a"]


def test_a_deck_without_initial_conditions_fails():
    with pytest.raises(spice.SimulationError):
        held_initial_conditions("no conditions\nr1 a 0 1k\n.end\n")


# HELD START
HELD_DECK = """held start
v_b0 b0_src 0 {b0*vdd}
r_b0 b0_src b0 1k
vdd VDD 0 1.2
.ic v(xs.vctrl)={vctrl} v(xs.xfilter.net)={vctrl}
.end
"""


def held_files(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(HELD_DECK)
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt coil a b\nl1 a b 1n\n.ends\n.subckt filter a\nc1 a 0 1p\n.ends\n")
    top_file = tmp_path / "top.spice"
    top_file.write_text("xcoil tp tn coil\nxfilter vctrl filter\n")
    return deck, [header, cells, top_file]


def test_held_start_frees_the_blocks_of_the_deck_initial_conditions(tmp_path):
    deck, files = held_files(tmp_path)
    solved = {"xs.xfilter.xc1.1": 0.6, "xs.xbias.vref": 0.604, "xs.vctrl": 0.6, "b0": 1.2, "b0_src": 1.2,
              "xs.xcoil.n1": 0.3, "xs.tp": 1.1, "xs.xvco.xm1#dint": 0.1}
    path = top.held_start(tmp_path, "run", files, {"vctrl": 0.35, "b0": 1}, solved, deck)
    held = path.read_text()
    # the filter's inner node, the .ic node, the source-driven pin, the coil's nodes and device nodes stay free; a pin
    # behind its resistor is held as any node
    assert held.startswith(".ic ")
    assert "v(xs.xbias.vref)=0.604" in held and "v(xs.tp)=1.1" in held and "v(b0)=1.2" in held
    for free in ("xfilter", "xs.vctrl", "b0_src", "xcoil", "#"):
        assert free not in held


def test_held_start_serves_only_the_same_static_pins(monkeypatch):
    monkeypatch.setenv("SNIPE_CORNER", "tt")
    solved = {"b0_src": 1.2, "b1_src": 0.0, "t0_src": 1.2}
    assert top.same_controls(solved, {"b0": 1, "b1": 0, "t0": 1, "vctrl": 0.35})
    assert not top.same_controls(solved, {"b0": 0, "b1": 0, "t0": 1})
    assert not top.same_controls(solved, {"b0": 1, "b1": 1, "t0": 1})
    # a pin that the solution does not hold cannot be told
    assert not top.same_controls(solved, {"b0": 1, "b2": 0})


def test_held_start_carries_the_options_given(tmp_path):
    deck, files = held_files(tmp_path)
    solved = {"xs.xbias.vref": 0.604}
    plain = top.held_start(tmp_path, "plain", files, {"vctrl": 0.35, "b0": 1}, solved, deck).read_text()
    held = top.held_start(tmp_path, "run", files, {"vctrl": 0.35, "b0": 1}, solved, deck, ("noopiter",)).read_text()
    assert ".option" not in plain and held == plain + ".option noopiter\n"


def test_held_start_leaves_behavioural_sources_free(tmp_path):
    deck, files = held_files(tmp_path)
    deck.write_text(HELD_DECK.replace("vdd VDD 0 1.2\n", "vdd VDD 0 1.2\nb_hold hold_src 0 V = {vdd} - v(lclk)\n"))
    solved = {"hold_src": 1.2, "xs.xbias.vref": 0.604}
    held = top.held_start(tmp_path, "run", files, {"vctrl": 0.35, "b0": 1}, solved, deck).read_text()
    assert "v(xs.xbias.vref)=0.604" in held and "hold_src" not in held


# STEPPED START
def test_stepped_start_tries_the_temperature_that_served_first(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SNIPE_CORNER", "tt")
    monkeypatch.setenv("SNIPE_TEMP", "85")
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 85\n")
    cells.write_text("* cells\n")
    top_file = tmp_path / "top.spice"
    top_file.write_text("xbias a b bias\nxfilter vctrl filter\n")
    tried = []

    def partial(folder, name, deck, common, prefix=""):
        # only the sweep from 25 C serves, as at tt for the relock bench's probe runs
        temp = float(re.search(r"^\.temp (\S+)", common[0].read_text(), flags=re.MULTILINE)[1])
        tried.append(temp)
        if temp != 25.0:
            raise spice.OperatingPointError("no operating point")
        path = folder / f"{name}_nodeset.spice"
        path.write_text(".nodeset v(xs.xbias.vref)=0.6\n")
        return path

    def run(deck, folder, name, timeout_s=3600, tolerated=None):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "steps.txt").write_text("temp-sweep xs.xbias.vref\n25 0.6\n85 0.61\n")
        return folder / f"{name}.log"

    monkeypatch.setattr(top, "partial_guess", partial)
    monkeypatch.setattr(spice, "run", run)
    files = [header, cells, top_file]
    params = top.deck_params(dict(trim=2, s=1, f=5), 4, 0.6, pump_en=0)
    steering = {"options": ("noopiter",)}
    held = top.guess_for(tmp_path, "first", files, params, stepped=True, steering=steering)
    assert tried == [84.5, 25.0] and steering["temp"] == 25.0
    assert "v(xs.xbias.vref)=0.61" in held.read_text() and held.read_text().endswith(".option noopiter\n")
    tried.clear()
    top.guess_for(tmp_path, "second", files, params, stepped=True, steering=steering)
    assert tried == [25.0]
    # without a memory every start goes in its own order
    tried.clear()
    top.guess_for(tmp_path, "third", files, params, stepped=True)
    assert tried == [84.5, 25.0]
    # a temperature that is not a start of this corner changes nothing
    tried.clear()
    top.guess_for(tmp_path, "fourth", files, params, stepped=True, steering={"temp": 40.0})
    assert tried == [84.5, 25.0]


# FIRST EDGE AFTER RELEASE
# the reference rises every 5 ns from 4.25 ns, the release flip-flop takes run on the first edge
PERIOD = 5e-9
REF = np.array([4.25e-9, 9.25e-9, 14.25e-9])


def test_first_error_of_a_retimed_release_late_and_early():
    late = top.first_error(REF, [4.48e-9], [2.1e-9, 9.35e-9, 14.3e-9], PERIOD)
    assert late["error"] == pytest.approx(100e-12)
    assert late["retimed"] == pytest.approx(4.25e-9) and late["compared"] == pytest.approx(9.25e-9)
    assert late["retime_delay"] == pytest.approx(230e-12)
    early = top.first_error(REF, [4.48e-9], [9.19e-9], PERIOD)
    assert early["error"] == pytest.approx(-60e-12)


def test_first_error_refuses_missing_and_garbled_edges():
    with pytest.raises(MeasureError):
        top.first_error(REF, [], [9.3e-9], PERIOD)
    with pytest.raises(MeasureError):
        top.first_error(REF, [4.48e-9], [4.0e-9], PERIOD)
    with pytest.raises(MeasureError):
        top.first_error(REF[:1], [4.48e-9], [9.3e-9], PERIOD)
    # a release 3 ns after its edge was not retimed by it
    with pytest.raises(MeasureError):
        top.first_error(REF, [7.25e-9], [12.3e-9], PERIOD)
    with pytest.raises(MeasureError):
        top.first_error(REF, [4.48e-9], [12.0e-9], PERIOD)
    with pytest.raises(MeasureError):
        top.first_error(REF[::-1], [4.48e-9], [9.3e-9], PERIOD)
    with pytest.raises(MeasureError):
        top.first_error(REF, [4.48e-9], [np.nan], PERIOD)


def test_step_shift_moves_the_later_edges_to_the_step():
    # fb 60 ps early on its own: the later edges move 260 ps earlier, taken modulo the period
    early = top.step_shift(top.first_error(REF, [4.48e-9], [9.19e-9], PERIOD), PERIOD, 200e-12)
    assert early["ref_shift"] == pytest.approx(PERIOD - 260e-12)
    assert early["ref_switch"] == pytest.approx(4.25e-9 + 3.75e-9)
    # fb 350 ps late on its own: the later edges move 150 ps later
    late = top.step_shift(top.first_error(REF, [4.48e-9], [9.6e-9], PERIOD), PERIOD, 200e-12)
    assert late["ref_shift"] == pytest.approx(150e-12)
    # the step's edge then lies the step before the first fb edge
    for found, shift in ((9.19e-9, early), (9.6e-9, late)):
        compared = 4.25e-9 + shift["ref_shift"] + 2 * PERIOD
        compared -= PERIOD * np.floor((compared - 7e-9) / PERIOD)
        assert found - compared == pytest.approx(200e-12)
    with pytest.raises(MeasureError):
        top.step_shift(dict(error=1.5e-9, retimed=4.25e-9), PERIOD, 200e-12)
