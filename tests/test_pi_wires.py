import pytest

from benches import pi_wires
from benches.pi_table import SimulationError

NETLIST = """* two cells
.subckt inner a b vdd vss
xn b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends inner

.subckt outer x y vdd vss
xi x mid vdd vss inner
xj mid y vdd vss inner
.ends outer
"""


def caps(text):
    return [line for line in text.splitlines() if line.startswith("cw_")]


def test_wires_scaled_and_placed():
    text = pi_wires.with_wires(NETLIST, 2, (("outer", "mid", 15), ("inner", "b", 3)))
    assert caps(text) == ["cw_b b vss 6f", "cw_mid mid vss 30f"]
    inner = text[text.index(".subckt inner"):text.index(".ends inner")]
    outer = text[text.index(".subckt outer"):text.index(".ends outer")]
    assert "cw_b b vss 6f" in inner and "cw_mid" not in inner
    assert "cw_mid mid vss 30f" in outer


def test_factor_one_keeps_values():
    assert caps(pi_wires.with_wires(NETLIST, 1, (("outer", "mid", 15),))) == ["cw_mid mid vss 15f"]


def test_every_listed_net_of_the_pi_exists():
    text = pi_wires.with_wires(pi_wires.NETLIST.read_text(), 2)
    assert len(caps(text)) == len(pi_wires.WIRES)


@pytest.mark.parametrize("wires", [(("missing", "mid", 5),), (("outer", "nowhere", 5),)])
def test_unknown_cell_or_net_fails(wires):
    with pytest.raises(SimulationError):
        pi_wires.with_wires(NETLIST, 2, wires)


def test_garbled_netlist_fails():
    with pytest.raises(SimulationError):
        pi_wires.with_wires(NETLIST.replace(".ends outer", ""), 2, (("outer", "mid", 5),))


def test_bad_factor_fails():
    with pytest.raises(ValueError):
        pi_wires.with_wires(NETLIST, 0, (("outer", "mid", 5),))


def result(step_max, monotonic=True):
    return {"worst_step_max_ps": step_max, "monotonic": monotonic}


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_verdict_takes_the_worst_corner(order):
    values = {"tt": 16.0, "ss": 21.0}
    results = {corner: result(values[corner]) for corner in order}
    assert pi_wires.verdict(results) == (False, 21.0, "ss")
    values["ss"] = 19.5
    results = {corner: result(values[corner]) for corner in order}
    assert pi_wires.verdict(results) == (True, 19.5, "ss")


def test_verdict_needs_monotonic():
    assert not pi_wires.verdict({"tt": result(15.0), "ff": result(14.0, monotonic=False)})[0]


def test_verdict_of_nothing_fails():
    with pytest.raises(SimulationError):
        pi_wires.verdict({})
