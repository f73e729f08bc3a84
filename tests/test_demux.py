"""Bit map of the demux chain, checked against demux4.sp and benches/demux.sp."""

import re
from pathlib import Path

import numpy as np
import pytest

from benches import lane, measure

ROOT = Path(__file__).resolve().parent.parent
CLOCK_PHASE_NS = {"d0": 0.0, "e0": 0.25, "d1": 0.5, "e1": 0.75}
CHAIN = ("d0", "e1", "d1", "e0")
FIRST_CLK_D_NS = 1.0
SKEW_NS = 0.15


def chain_map(chain=CHAIN):
    """Sample time before the clk250 capture edge for each (demux, q).

    rxdiv launches frame and the rising clk250 edge on clk_d edge 0. Each demux
    loads on the first edge of its own clock after its fin was launched, and
    launches fout on that same edge. A load takes the bits sampled on the four
    edges before it, q0 the oldest. Returns the map and the hop times.
    """
    launch = 0.0
    loads = {}
    hops = []
    for unit in chain:
        phase = CLOCK_PHASE_NS[unit]
        edge = phase + (int((launch - phase) // 1.0) + 1)
        hops.append(round(edge - launch, 6))
        loads[unit] = edge
        launch = edge
    capture = 4.0 * (int(max(loads.values()) // 4.0) + 1)
    table = {
        unit: [round(capture - (load - 4 + i), 6) for i in range(4)]
        for unit, load in loads.items()
    }
    return table, hops[1:]


def read_table(text):
    rows = re.findall(r"^\*\s+(d0|d1|e0|e1)\s+clk_\w+((?:\s+[\d.]+ ns){4})\s*$", text, re.M)
    if len(rows) != 4:
        raise ValueError("bit map table not found")
    return {unit: [float(x) for x in re.findall(r"[\d.]+", cells)] for unit, cells in rows}


def read_bench_offsets(text):
    words = re.search(r"^set words = \(([^)]*)\)", text, re.M)
    before = re.search(r"^\s*compose before values ([\d. ]+)$", text, re.M)
    if not words or not before:
        raise ValueError("bench offsets not found")
    names = words.group(1).split()
    values = [float(x) for x in before.group(1).split()]
    if len(names) != 16 or len(values) != 16:
        raise ValueError("bench offsets incomplete")
    table = {}
    for name, value in zip(names, values):
        unit, index = name[:2], int(name[3])
        table.setdefault(unit, [None] * 4)[index] = value
    return table


def read_symbols(text):
    match = re.search(r"^vdata pad_src 0 pwl\((.*?)\)\s*$", text, re.M | re.S)
    if not match:
        raise ValueError("data source not found")
    tokens = match.group(1).replace("\n+", " ").split()
    points = []
    for time, level in zip(tokens[::2], tokens[1::2]):
        if level not in ("{vcm+amp}", "{vcm-amp}"):
            raise ValueError(f"unexpected level {level}")
        points.append((float(time.rstrip("n")), level == "{vcm+amp}"))
    bits = []
    centre = FIRST_CLK_D_NS + SKEW_NS
    while centre < points[-1][0]:
        bits.append([bit for time, bit in points if time <= centre][-1])
        centre += 0.25
    return bits


def test_chain_gives_750_ps_hops():
    _, hops = chain_map()
    assert hops == [0.75, 0.75, 0.75]


def test_swapped_chain_is_caught():
    _, hops = chain_map(("d0", "d1", "e1", "e0"))
    assert hops != [0.75, 0.75, 0.75]


def test_table_in_demux4_matches_chain():
    table = read_table((ROOT / "blocks/demux4.sp").read_text())
    expected, _ = chain_map()
    assert table == expected
    assert table["d0"] == [7.0, 6.0, 5.0, 4.0]
    assert table["e0"] == [4.75, 3.75, 2.75, 1.75]


def test_bench_uses_the_table():
    bench = read_bench_offsets((ROOT / "benches/demux.sp").read_text())
    table = read_table((ROOT / "blocks/demux4.sp").read_text())
    assert bench == table


def test_bench_data_is_prbs7():
    bits = read_symbols((ROOT / "benches/demux.sp").read_text())
    assert len(bits) > 80
    for n in range(7, len(bits)):
        assert bits[n] == bits[n - 6] ^ bits[n - 7]
    assert 0.3 < sum(bits) / len(bits) < 0.7


def test_missing_table_fails():
    with pytest.raises(ValueError):
        read_table("* demux4 without its map\n")


def test_garbled_bench_fails():
    text = (ROOT / "benches/demux.sp").read_text()
    with pytest.raises(ValueError):
        read_bench_offsets(text.replace("compose before values", "compose after values"))
    with pytest.raises(ValueError):
        read_symbols(text.replace("{vcm+amp}", "{vcm}", 1))


# The lane's word reader

VDD = 1.8
PHASE = 0.62e-9


def test_lane_reader_uses_the_table():
    table = read_table((ROOT / "blocks/demux4.sp").read_text())
    expected, _ = chain_map()
    assert {unit: list(times) for unit, times in lane.WORD_TIMES_NS.items()} == table == expected


def word_table(data_at, edge_at, captures=10, step=10e-12, times=None, skip=()):
    """clk_d, clk250 and the sixteen words as the demuxes would hold them.

    clk_d rises at PHASE + k ns, and capture j is launched by the clk_d edge
    at PHASE + 8 + 4j ns with clk250 rising 200 ps later. data_at(t) and
    edge_at(t) give the bit that a slicer sampled at time t. Captures in skip
    get no clk250 edge.
    """
    times = times or lane.WORD_TIMES_NS
    launch = PHASE + 8e-9 + 4e-9 * np.arange(captures)
    stop = launch[-1] + 2e-9
    time = np.arange(0.0, stop, step)
    table = {"time": time}
    edge = 40e-12
    cycle = (time - PHASE + edge / 2) % 1e-9 - edge / 2
    table["v(clk_d)"] = VDD * np.clip(np.minimum(cycle + edge / 2, 0.5e-9 + edge / 2 - cycle)
                                      / edge, 0.0, 1.0)
    clk250 = np.zeros_like(time)
    for j, at in enumerate(launch):
        if j not in skip:
            clk250[(time >= at + 0.2e-9) & (time < at + 2.2e-9)] = VDD
    table["v(clk250)"] = clk250
    for slicer, offsets in times.items():
        sampled = data_at if slicer[0] == "d" else edge_at
        for q, offset in enumerate(offsets):
            column = np.zeros_like(time)
            for j, at in enumerate(launch):
                # each word changes half a nanosecond after the previous capture
                begin = launch[j - 1] + 0.7e-9 if j else 0.0
                column[time >= begin] = VDD * sampled(at - offset * 1e-9)
            table[f"v({slicer}q{q})"] = column
    return table, launch


def pattern_bit(t, offset=0.0):
    index = int(round((t - PHASE - offset) / 0.5e-9))
    return int(measure.prbs7(200)[index % 127 + 40])


def test_reader_puts_every_sample_in_its_place():
    table, launch = word_table(pattern_bit, lambda t: 1 - pattern_bit(t, 0.25e-9))
    after = launch[0] - 5.5e-9 - 1e-12
    samples = lane.read_samples(table, VDD, after)
    assert samples.time[0] == pytest.approx(launch[0] - 5.5e-9, abs=1e-12)
    assert np.allclose(np.diff(samples.time), 0.5e-9, atol=1e-12)
    # runs up to the newest data sample that the captures leave without a gap
    assert samples.time[-1] == pytest.approx(launch[-1] - 3.5e-9, abs=1e-12)
    expected = [pattern_bit(t) for t in samples.time]
    assert samples.data.tolist() == expected
    assert samples.edge.tolist() == [1 - pattern_bit(t + 0.25e-9, 0.25e-9)
                                     for t in samples.time[:-1]]
    assert set(samples.slicer[0::2]) != set(samples.slicer[1::2])


def test_reader_drops_samples_before_after():
    table, launch = word_table(pattern_bit, pattern_bit)
    samples = lane.read_samples(table, VDD, launch[3] - 1e-9)
    assert samples.time[0] >= launch[3] - 1e-9


def test_swapped_edge_words_land_out_of_place():
    # a slicer whose data lands between the other's: the edge bits move, the data stays
    swapped = dict(lane.WORD_TIMES_NS, e0=lane.WORD_TIMES_NS["e1"],
                   e1=lane.WORD_TIMES_NS["e0"])
    early = lambda t: pattern_bit(t - 0.25e-9)
    table, launch = word_table(pattern_bit, early, captures=14, times=swapped)
    samples = lane.read_samples(table, VDD, launch[0] - 5.5e-9)
    right, _ = word_table(pattern_bit, early, captures=14)
    good = lane.read_samples(right, VDD, launch[0] - 5.5e-9)
    assert good.data.tolist() == samples.data.tolist()
    votes_good, transitions = lane.votes_of(good.data, good.edge)
    votes_swapped, _ = lane.votes_of(samples.data, samples.edge)
    assert votes_good == transitions > 20
    assert votes_swapped < transitions // 2


def test_reader_refuses_a_mid_rail_word():
    table, launch = word_table(pattern_bit, pattern_bit)
    column = table["v(d1q2)"]
    column[(table["time"] > launch[5] - 1e-9) & (table["time"] < launch[5] + 1e-9)] = VDD / 2
    with pytest.raises(measure.MeasureError, match="d1q2"):
        lane.read_samples(table, VDD, launch[0] - 5.5e-9)


def test_reader_refuses_a_missing_word_or_clock():
    table, launch = word_table(pattern_bit, pattern_bit)
    del table["v(e0q3)"]
    with pytest.raises(measure.MeasureError, match="e0q3"):
        lane.read_samples(table, VDD, launch[0] - 5.5e-9)
    table, launch = word_table(pattern_bit, pattern_bit)
    del table["v(clk250)"]
    with pytest.raises(measure.MeasureError, match="clk250"):
        lane.read_samples(table, VDD, launch[0] - 5.5e-9)


def test_reader_refuses_a_lost_capture():
    table, launch = word_table(pattern_bit, pattern_bit, skip={5})
    with pytest.raises(measure.MeasureError, match="gap"):
        lane.read_samples(table, VDD, launch[0] - 5.5e-9)


def test_reader_refuses_a_run_without_captures():
    table, launch = word_table(pattern_bit, pattern_bit)
    table["v(clk250)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError, match="clk250"):
        lane.read_samples(table, VDD, launch[0] - 5.5e-9)
