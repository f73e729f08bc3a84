import re

import pytest

from benches import slicer_timing
from benches.pi_table import SimulationError

LOG = """Circuit: slicer sampling instant and resolution
instant_rise_ps = 52.5
instant_fall_ps = 67.5
resolve_ps = 181.25
"""


def test_known_log():
    found = slicer_timing.parse(LOG)
    assert found["instant_rise_ps"] == pytest.approx(52.5)
    assert found["instant_fall_ps"] == pytest.approx(67.5)
    assert found["instant_ps"] == pytest.approx(60.0)
    assert found["resolve_ps"] == pytest.approx(181.25)


@pytest.mark.parametrize("name", ["instant_rise_ps", "instant_fall_ps", "resolve_ps"])
def test_missing_figure_fails(name):
    text = re.sub(rf"^{name} = .*$", "the data edge search did not close on the sampling instant",
                  LOG, flags=re.M)
    with pytest.raises(SimulationError):
        slicer_timing.parse(text)


@pytest.mark.parametrize("value", ["5x2", "nan", "inf"])
def test_garbled_figure_fails(value):
    with pytest.raises(SimulationError):
        slicer_timing.parse(LOG.replace("52.5", value))


def test_repeated_figure_fails():
    with pytest.raises(SimulationError):
        slicer_timing.parse(LOG + "resolve_ps = 90\n")


def test_ngspice_error_fails():
    with pytest.raises(SimulationError):
        slicer_timing.parse("Error: unknown subckt: slicer\n" + LOG)


def test_deck_loads_the_slicer_as_the_lane_does():
    text = slicer_timing.build_deck("header.spice", "cells.spice", 1.71)
    assert re.search(r"^xvref vref vdd vss vref_div$", text, re.M)
    assert re.search(r"^xdut pad vref clk_d d0 d0b vdd vss slicer$", text, re.M)
    assert re.search(r"^xmd0 d0 clk_d frame q0 q1 q2 q3 fen1 vdd vss demux4$", text, re.M)
    assert re.search(r"^xdiv clk_d vss frame clk250 vdd vss rxdiv$", text, re.M)
    assert re.search(r"^vpad psrc 0 pwl\(0 0.855 1n 0.855\)$", text, re.M)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(SimulationError):
        slicer_timing.slicer_timing(tmp_path / "nokit.spice", tmp_path / "none.spice",
                                    tmp_path / "run", 1.8)
