import re

import pytest

from model import icarus, loop

SOURCES = ["rtl/cdr_filter.sv", "tb/tb_cdr_filter.sv"]
STEP = re.compile(r"^step (\d+) acc (\d+) freq (-?\d+) code (\d+) dt (\d+) dsi (\d) dsq (\d) "
                  r"et (\d+) esi (\d) esq (\d)$", re.MULTILINE)


def run_filter(build_dir, vectors, kp, ki):
    path = build_dir / "votes.txt"
    path.write_text("".join(f"{count} {int(freeze)}\n" for count, freeze in vectors))
    output = icarus.run(build_dir, SOURCES, [f"+vectors={path}", f"+kp={kp}", f"+ki={ki}"])
    steps = [tuple(int(x) for x in match) for match in STEP.findall(output)]
    assert len(steps) == len(vectors)
    assert f"steps = {len(vectors)}" in output
    return steps


def expected(vectors, kp, ki):
    state = loop.filter_reset()
    rows = []
    for step, (count, freeze) in enumerate(vectors):
        state = loop.filter_step(state, count, kp, ki, freeze)
        code = loop.filter_code(state)
        data = loop.pi_decode(code)
        edge = loop.pi_decode(loop.edge_code(code))
        rows.append((step, state["acc"], state["freq"], code) + data + edge)
    return rows


@pytest.fixture(scope="module")
def gains():
    chosen = loop.choose_gains(3.425, 1.0)
    return chosen["kp"], chosen["ki"]


def test_constant_votes(tmp_path, gains):
    kp, ki = gains
    vectors = [(5, False)] * 300 + [(-7, False)] * 300
    got = run_filter(tmp_path, vectors, kp, ki)
    assert got == expected(vectors, kp, ki)

    # Closed form for the first part: freq = ki c n, acc = kp c n + the sum of freq >> 6 before each
    # word's update
    n = 300
    acc = (kp * 5 * n + sum((ki * 5 * k) >> 6 for k in range(n))) % 2**18
    assert got[n - 1][1:3] == (acc, ki * 5 * n)


def test_ramp_of_votes_with_freeze(tmp_path, gains):
    kp, ki = gains
    ramp = [(count, False) for count in range(-16, 17) for _ in range(8)]
    vectors = ramp + [(9, True)] * 20 + ramp[::-1]
    got = run_filter(tmp_path, vectors, kp, ki)
    assert got == expected(vectors, kp, ki)
    frozen = got[len(ramp) - 1:len(ramp) + 20]
    assert len({row[1:] for row in frozen}) == 1


def test_two_word_counts(tmp_path, gains):
    # the ring sums up to two words, and every digit of the count from -32 to 32 goes through
    kp, ki = gains
    vectors = [(count, False) for count in (32, -32, 31, -31, 17, -17, 28, -28, 0, 1)] * 30
    vectors += [(count, False) for count in range(-32, 33)]
    got = run_filter(tmp_path, vectors, kp, ki)
    assert got == expected(vectors, kp, ki)
    assert got[0][1:3] == (kp * 32, ki * 32)
    assert got[1][1:3] == ((ki * 32) >> 6, 0)


def test_frequency_saturates(tmp_path):
    vectors = [(16, False)] * 600 + [(-16, False)] * 1100
    got = run_filter(tmp_path, vectors, 1023, 1023)
    assert got == expected(vectors, 1023, 1023)
    freqs = [row[2] for row in got]
    assert max(freqs) == 2**23 - 1
    assert min(freqs) == -(2**23)


def test_model_matches_the_loop_equation():
    # A swapped or doubled gain in the model would break this hand count
    # (and one that took freq after the word's update: the second step adds 2100 >> 6, not
    # 4200 >> 6)
    state = loop.filter_step(loop.filter_reset(), 3, 35, 700)
    assert state == {"acc": 105, "freq": 2100}
    state = loop.filter_step(state, 3, 35, 700)
    assert state == {"acc": 242, "freq": 4200}
    state = loop.filter_step(state, -5, 35, 700)
    assert state == {"acc": 132, "freq": 700}
