"""Bit map of the demux chain, checked against demux4.sp and benches/demux.sp."""

import re
from pathlib import Path

import pytest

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
