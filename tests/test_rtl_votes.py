import re

import numpy as np
import pytest

from model import icarus, loop

SOURCES = ["rtl/wire_rx.sv", "tb/tb_votes.sv"]
READ = re.compile(r"^read ([0-9a-f]{4})$", re.MULTILINE)
VOTES = re.compile(r"^votes (\d) (-?\d+)$", re.MULTILINE)

ALTERNATE = [1, 0] * 8


def word_of(bits):
    return sum(bit << n for n, bit in enumerate(bits))


def bits_of(word):
    return [(word >> n) & 1 for n in range(16)]


def run_votes(build_dir, words, sources=SOURCES):
    """Send (data bits, edge bits) words through the demux map and return (data word, vote count)
    for every word read. With the clocks locked the FIFO and the ring both read every word once,
    from the first one written, so the two streams pair up in order."""
    build_dir.mkdir(parents=True, exist_ok=True)
    path = build_dir / "words.txt"
    path.write_text("".join(f"{word_of(d):04x} {word_of(e):04x}\n" for d, e in words))
    output = icarus.run(build_dir, sources, [f"+words={path}"])
    assert f"words sent {len(words)}" in output
    data = [int(d, 16) for d in READ.findall(output)]
    votes = [(int(n), int(c)) for n, c in VOTES.findall(output)]
    assert all(n == 1 for n, _ in votes), "the ring was read two entries at once with locked clocks"
    assert len(data) == len(votes) > len(words)
    return list(zip(data, [c for _, c in votes]))


def counts_of_sent(build_dir, words, sources=SOURCES):
    """RTL vote count of each sent word, found by its place among the words read."""
    read = run_votes(build_dir, words, sources)
    sent = [word_of(d) for d, _ in words]
    data = [d for d, _ in read]
    for start in range(len(data) - len(sent) + 1):
        if data[start:start + len(sent)] == sent:
            return [c for _, c in read[start:start + len(sent)]]
    raise AssertionError("the words sent were not read back in order")


def model_counts(words):
    """Model count of each word, with the last data bit and edge sample of the word before."""
    counts = []
    last_data, last_edge = 0, 0
    for data, edges in words:
        counts.append(loop.alexander_votes([last_data] + data, [last_edge] + edges[:15]))
        last_data, last_edge = data[15], edges[15]
    return counts


def test_vote_signs_by_hand():
    # early: the edge sample still holds the bit before the transition
    assert loop.alexander_votes([0, 1, 1, 0], [0, 1, 1]) == 2
    # late: it already holds the bit after
    assert loop.alexander_votes([0, 1, 1, 0], [1, 1, 0]) == -2
    assert loop.alexander_votes([0, 1, 0, 1], [0, 1, 1]) == 1
    assert loop.alexander_votes([1, 1, 1, 1], [0, 1, 0]) == 0


@pytest.mark.parametrize("data, edges", [([], []), ([0, 1], []), ([0, 1, 0], [0, 1, 0]),
                                         ([0, 2, 0], [0, 0]), ([0, 1, 0], [0, 0.5])])
def test_votes_reject_garbled_input(data, edges):
    with pytest.raises(ValueError):
        loop.alexander_votes(data, edges)


def test_rtl_votes_match_the_model(tmp_path):
    early = [(ALTERNATE, ALTERNATE)] * 6
    late = [(ALTERNATE, [1 - bit for bit in ALTERNATE])] * 6
    rng = np.random.default_rng(7)
    quiet = [([1] * 16, list(rng.integers(0, 2, 16))) for _ in range(6)]
    mixed = [(list(rng.integers(0, 2, 16)), list(rng.integers(0, 2, 16))) for _ in range(40)]
    random_data = [list(rng.integers(0, 2, 16)) for _ in range(10)]
    early_random = [(bits, bits) for bits in random_data]
    late_random = [(bits, bits[1:] + [after[0]]) for bits, after in zip(random_data, random_data[1:] + [[0]])]
    words = early + late + quiet + mixed + early_random + late_random

    got = counts_of_sent(tmp_path, words)
    assert got == model_counts(words)

    # Steady words past each block's first, counted by hand
    assert got[1:6] == [16] * 5
    assert got[7:12] == [-16] * 5
    assert got[13:18] == [0] * 5
    assert min(got[18:58]) < 0 < max(got[18:58])

    # Random data: every transition votes +1 with the clock early and -1 with it late
    transitions = [sum(a != b for a, b in zip([before[15]] + bits, bits))
                   for before, bits in zip(random_data, random_data[1:])]
    assert min(transitions) > 0
    assert got[59:68] == transitions
    assert got[69:78] == [-n for n in transitions]


def test_one_window_wire_rx_fails(tmp_path):
    # Deliberate test bug: wire_rx with the realignment taken out, as if the four words of one
    # capture were one window. Random words must then read wrong.
    text = (icarus.ROOT / "rtl/wire_rx.sv").read_text()
    for line in ("assign data1_aligned = {data1[2:0], carry_data};",
                 "assign edge0_aligned = {edge0[1:0], carry_edge};"):
        assert line in text
    text = text.replace("{data1[2:0], carry_data}", "data1").replace("{edge0[1:0], carry_edge}", "edge0")
    buggy = tmp_path / "wire_rx_one_window.sv"
    buggy.write_text(text)

    # A pattern of period two looks the same shifted, so random words are needed here
    rng = np.random.default_rng(11)
    words = [(list(rng.integers(0, 2, 16)), list(rng.integers(0, 2, 16))) for _ in range(40)]
    expected = [(word_of(d), c) for (d, _), c in zip(words, model_counts(words))]
    realigned = run_votes(tmp_path / "realigned", words)
    one_window = run_votes(tmp_path / "one_window", words, [str(buggy), "tb/tb_votes.sv"])
    assert sum(word in realigned for word in expected) == len(words)
    assert sum(word in one_window for word in expected) == 0
