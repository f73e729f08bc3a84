import re

import numpy as np
import pytest

from benches import demux_timing
from benches.pi_table import SimulationError

VDD = 1.8
NS = 1e-9
PS = 1e-12
DIVIDER_PS = 150.0
CLOCK_PS = 20.0

# the bit map of demux4.sp: ns before the clk_d edge that launches the capture
MAP_NS = {
    "d0": (7.0, 6.0, 5.0, 4.0),
    "e1": (6.25, 5.25, 4.25, 3.25),
    "d1": (5.5, 4.5, 3.5, 2.5),
    "e0": (4.75, 3.75, 2.75, 1.75),
}


def levels_wave(time, changes, values):
    """A logic wave that crosses to values[k] at changes[k], with 20 ps edges."""
    points_t, points_v = [0.0], [0.0]
    level = 0.0
    for change, value in zip(changes, values):
        target = VDD * value
        points_t += [change - 10 * PS, change + 10 * PS]
        points_v += [level, target]
        level = target
    return np.interp(time, points_t, points_v)


def run(map_ns=MAP_NS, captures=8, wrong=None, slip=None, first_capture_ns=9.0):
    """Waves of slicers, clk250 and words that follow a bit map with known delays."""
    time = np.arange(0.0, (first_capture_ns + 4 * captures + 1) * NS, 5 * PS)
    bits = demux_timing.slot_bits(400)
    waves = {}
    edges = {}
    for name, (clock, phase) in demux_timing.SLICERS.items():
        rises = demux_timing.FIRST_EDGE_NS * NS + phase * 250 * PS + CLOCK_PS * PS + \
            NS * np.arange(int(time[-1] / NS))
        rises = rises[rises < time[-1] - NS]
        edges[name] = rises
        changes = np.ravel(np.column_stack((rises, rises + 500 * PS)))
        waves[f"v({clock})"] = levels_wave(time, changes, [1, 0] * rises.size)
        taken = bits[phase::4][:rises.size]
        waves[f"v({name})"] = levels_wave(time, rises + 100 * PS, taken)
    launches = demux_timing.FIRST_EDGE_NS * NS + CLOCK_PS * PS + NS * (
        first_capture_ns - 1 + 4 * np.arange(captures))
    capture_times = launches + DIVIDER_PS * PS
    changes = np.ravel(np.column_stack((capture_times, capture_times + 2 * NS)))
    waves["v(clk250)"] = levels_wave(time, changes, [1, 0] * capture_times.size)
    for name, offsets in map_ns.items():
        for q, offset in enumerate(offsets):
            source = wrong[1] if wrong is not None and wrong[0] == (name, q) else name
            samples = bits[demux_timing.SLICERS[source][1]::4]
            values = []
            slipped = False
            for j, launch in enumerate(launches):
                pick = lambda late: samples[int(np.argmin(np.abs(
                    edges[source] - launch + (offset + late) * NS)))]
                value = pick(0.0)
                # one capture, the first that shows it, holds the sample a cycle older
                if ((name, q) == slip and 1 <= j < demux_timing.CAPTURES and not slipped
                        and pick(1.0) != value):
                    value, slipped = pick(1.0), True
                values.append(value)
            assert slip != (name, q) or slipped
            waves[f"v({name}q{q})"] = levels_wave(time, capture_times - 2 * NS, values)
    return time, waves


def test_known_map():
    result = demux_timing.latencies(*run(), VDD)
    for name, offsets in MAP_NS.items():
        for q, offset in enumerate(offsets):
            assert result["latency_ps"][f"{name}q{q}"] == \
                pytest.approx(1e3 * offset + DIVIDER_PS, abs=2.0)
    assert result["divider_ps"] == pytest.approx(DIVIDER_PS, abs=2.0)


def test_newest_voted_sample_is_d1_q2():
    # A capture's votes take d0 q0-q3, d1 q0-q2, e0 q0-q1 and e1 q0-q2 from it.
    table = demux_timing.latencies(*run(), VDD)["latency_ps"]
    newest = table[f"{demux_timing.NEWEST[0]}q{demux_timing.NEWEST[1]}"]
    assert newest == pytest.approx(3500 + DIVIDER_PS, abs=2.0)
    assert newest == min(table[label] for label in ("d0q3", "d1q2", "e0q1", "e1q2"))


def test_bits_of_another_slicer_fail():
    with pytest.raises(SimulationError):
        demux_timing.latencies(*run(wrong=(("e1", 3), "e0")), VDD)


def test_word_that_slips_fails():
    with pytest.raises(SimulationError):
        demux_timing.latencies(*run(slip=("d1", 2)), VDD)


def test_too_few_captures_fail():
    with pytest.raises(SimulationError):
        demux_timing.latencies(*run(captures=demux_timing.CAPTURES - 1,
                                    first_capture_ns=demux_timing.FIRST_CAPTURE_NS + 0.5), VDD)


def test_output_between_levels_fails():
    time, waves = run()
    waves["v(d1q1)"] = np.full(time.size, VDD / 2)
    with pytest.raises(SimulationError):
        demux_timing.latencies(time, waves, VDD)


@pytest.mark.parametrize("first_capture_ns", [5, 6, 7, 8, 9, 10])
def test_pattern_tells_every_lag_apart(first_capture_ns):
    # Ideal decisions: every lag that a word can hold must match at one lag only.
    bits = demux_timing.slot_bits(400)
    for phase in range(4):
        samples = bits[phase::4]
        edges = np.arange(samples.size) + demux_timing.FIRST_EDGE_NS + phase * 0.25
        captures = first_capture_ns + 1 + 4 * np.arange(demux_timing.CAPTURES) + 0.1
        last = np.searchsorted(edges, captures) - 1
        lags = min(demux_timing.LAGS, int(last.min()) + 1)
        for true in range(lags):
            words = samples[last - true]
            found = [n for n in range(lags) if np.array_equal(words, samples[last - n])]
            assert found == [true]


def test_deck_chains_the_frame_as_rx_slice():
    text, probes = demux_timing.build_deck("header.spice", "cells.spice", 1.8)
    assert re.search(r"^xdiv clk_d rstb frame clk250 vdd 0 rxdiv$", text, re.M)
    assert re.search(r"^xmd0 d0 clk_d frame d0q0 d0q1 d0q2 d0q3 fen1 vdd 0 demux4$", text, re.M)
    assert re.search(r"^xme1 e1 clk_eb fen1 e1q0 e1q1 e1q2 e1q3 fen2 vdd 0 demux4$", text, re.M)
    assert re.search(r"^xmd1 d1 clk_db fen2 d1q0 d1q1 d1q2 d1q3 fen3 vdd 0 demux4$", text, re.M)
    assert re.search(r"^xme0 e0 clk_e fen3 e0q0 e0q1 e0q2 e0q3 fen4 vdd 0 demux4$", text, re.M)
    assert re.search(r"^xvref vref vdd 0 vref_div$", text, re.M)
    assert len(probes) == 1 + 4 + 4 + 16


def test_missing_kit_fails(tmp_path):
    with pytest.raises(SimulationError):
        demux_timing.demux_timing(tmp_path / "nokit.spice", tmp_path / "none.spice",
                                  tmp_path / "run", 1.8)
