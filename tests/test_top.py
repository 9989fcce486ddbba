import pytest

from snipe import spice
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
