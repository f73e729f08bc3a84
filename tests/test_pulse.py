import re

import numpy as np
import pytest

from benches import lane, pulse
from benches.pi_table import SimulationError, read_waves

UNIT = 500e-12
LOW = 0.6
SWING = 0.6
SEEDS = (0x2B, 0x56)


def ramp(t, delay, width=80e-12):
    x = np.clip((t - delay) / width, 0.0, 1.0)
    return 0.5 - 0.5 * np.cos(np.pi * x)


def bump(t, delay, width=80e-12):
    x = np.clip((t - delay) / width, 0.0, 1.0)
    return np.sin(np.pi * x) ** 2


def synthetic_run(rise_delay=330e-12, fall_delay=350e-12, crosstalk=(0.05, -0.03)):
    """Pad volts of the bench's schedule, built edge by edge with known responses.

    Rising and falling victim edges have their own delays, and each neighbour
    edge adds its own bump, so the pulses and the overlap of two 1s are known.
    """
    schedule = pulse.plan()
    victim, neighbours = pulse.streams(schedule, SEEDS)
    start = pulse.START_NS * 1e-9
    time = np.arange(0.0, start + schedule["bits"] * UNIT, 1e-12)
    pad = np.full(time.size, LOW + SWING * victim[0])
    for n in range(1, len(victim)):
        if victim[n] != victim[n - 1]:
            delay = rise_delay if victim[n] else fall_delay
            pad += (1 if victim[n] else -1) * SWING * ramp(time, start + n * UNIT + delay)
    for bits, height in zip(neighbours, crosstalk):
        for n in range(1, len(bits)):
            if bits[n] != bits[n - 1]:
                pad += (1 if bits[n] else -1) * height * bump(time, start + n * UNIT + 100e-12)
    vref = np.full(time.size, 0.9)
    return time, pad, vref, schedule, victim, neighbours


def test_pulses_of_a_known_run():
    result = pulse.responses(*synthetic_run())
    t = np.arange(len(result["victim"])) * 1e-12
    expected = SWING * (ramp(t, 330e-12) - ramp(t, UNIT + 350e-12))
    assert result["victim"] == pytest.approx(expected, abs=1e-6)
    t = np.arange(len(result["neighbours"][0])) * 1e-12
    shape = bump(t, 100e-12) - bump(t, UNIT + 100e-12)
    assert result["neighbours"][0] == pytest.approx(0.05 * shape, abs=1e-6)
    assert result["neighbours"][1] == pytest.approx(-0.03 * shape, abs=1e-6)
    assert result["low_v"] == pytest.approx(LOW)
    assert result["high_v"] == pytest.approx(LOW + SWING)
    assert result["vref_v"] == pytest.approx(0.9)
    assert result["step_ps"] == 1.0


def test_overlap_of_two_ones_is_the_edge_difference():
    result = pulse.responses(*synthetic_run())
    t = np.arange(len(result["pair_overlap"])) * 1e-12
    expected = SWING * (ramp(t, UNIT + 330e-12) - ramp(t, UNIT + 350e-12))
    assert result["pair_overlap"] == pytest.approx(expected, abs=1e-6)


def test_rebuild_of_a_linear_run_is_exact():
    result = pulse.responses(*synthetic_run(fall_delay=330e-12))
    assert result["rebuild_error_mv"] < 0.01
    assert result["rebuild_pair_error_mv"] < 0.01


def test_rebuild_shows_the_duty_distortion():
    result = pulse.responses(*synthetic_run())
    # two 1s overlap where the first one's late fall meets the second one's rise
    x = np.arange(0.0, 1e-9, 1e-12)
    excess = np.max(SWING * (ramp(x, 330e-12) - ramp(x, 350e-12)))
    assert excess > 0.2
    assert result["rebuild_error_mv"] == pytest.approx(1e3 * excess, rel=0.01)
    assert result["rebuild_pair_error_mv"] < 0.01
    # the overlap sits on the bit edges, outside the middle of the eye
    assert result["rebuild_centre_error_mv"] < 0.01


def test_superpose_adds_each_bit_and_takes_off_pairs():
    victim = np.array([0.0, 1.0, 1.0, 0.5])
    neighbour = np.array([0.1, -0.1])
    overlap = np.array([0.0, 0.0, 0.25, 0.0])
    bits = np.array([1, 1, 0, 1], dtype=np.int8)
    quiet = np.zeros(4, dtype=np.int8)
    pulse_step = pulse.STEP_PS
    try:
        pulse.STEP_PS = pulse.UNIT_PS / 2
        plain = pulse.superpose(victim, [neighbour, neighbour], bits, [quiet, bits], 0.2, 8)
        paired = pulse.superpose(victim, [neighbour, neighbour], bits, [quiet, bits], 0.2, 8,
                                 overlap)
    finally:
        pulse.STEP_PS = pulse_step
    expected = 0.2 + np.array([0.1, 0.9, 1.1, 1.4, 1.0, 0.5, 0.1, 0.9])
    assert plain == pytest.approx(expected)
    assert paired == pytest.approx(expected - np.array([0, 0, 0.25, 0, 0, 0, 0, 0]))


def test_deck_wires_the_lane_and_places_the_pulses():
    text, schedule, victim, neighbours = pulse.build_deck("header.spice", "cells.spice", 1.8, 7,
                                                          33, 20)
    assert re.search(r"^xch agg0_near dtx agg1_near agg0_far drx agg1_far channel3$", text, re.M)
    assert len(re.findall(r"^x\w+ drx vref \w+ \w+ \w+ vrx 0 slicer$", text, re.M)) == 4
    assert len(re.findall(r"^ven\d en\d 0 1.8$", text, re.M)) == 7
    assert re.search(r"^xdterm drx up0 .* dn5 vrx 0 rx_term$", text, re.M)
    source = re.search(r"^vsdata sdata 0 pwl\((.*)\)$", text, re.M)[1].split()
    times = [float(value) for value in source[0::2]]
    start = pulse.START_NS * 1e-9
    assert min(abs(t - (start + schedule["victim"] * UNIT)) for t in times) < 1e-15
    assert victim[0] == 1 and victim[schedule["victim"] - 1] == 0
    assert all(bits[schedule["victim"]] == 0 for bits in neighbours)
    assert lane.binary_sources("up", 33, 1.8)[0] in text


def write_table(path, rows, header="time v(drx) v(vref)"):
    path.write_text(header + "\n" + "\n".join(" ".join(str(v) for v in row) for row in rows) + "\n")
    return path


def good_rows():
    return [(k * 1e-12, 0.6 + 0.001 * k, 0.9) for k in range(20)]


def test_table_reads_back(tmp_path):
    time, waves = read_waves(write_table(tmp_path / "pulse.txt", good_rows()),
                             ["v(drx)", "v(vref)"])
    assert time[3] == pytest.approx(3e-12)
    assert waves["v(drx)"][10] == pytest.approx(0.61)


@pytest.mark.parametrize("damage", ["garbled", "nan", "header", "short", "missing"])
def test_damaged_table_fails(tmp_path, damage):
    rows = good_rows()
    header = "time v(drx) v(vref)"
    if damage == "garbled":
        rows[7] = (7e-12, "0.6x", 0.9)
    elif damage == "nan":
        rows[7] = (7e-12, "nan", 0.9)
    elif damage == "header":
        header = "time v(vref) v(drx)"
    elif damage == "short":
        rows[7] = (7e-12, 0.6)
    path = tmp_path / "pulse.txt"
    if damage != "missing":
        write_table(path, rows, header)
    with pytest.raises(SimulationError):
        read_waves(path, ["v(drx)", "v(vref)"])


def test_missing_kit_fails(tmp_path):
    with pytest.raises(SimulationError):
        pulse.pulse_responses(tmp_path / "nokit.spice", tmp_path / "none.spice", tmp_path / "run",
                              1.8, 8, 32, 32)
