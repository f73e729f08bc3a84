import itertools

import numpy as np
import pytest

from benches import measure
from model import eye
from model.corner import Corner

UNIT = 500.0
DELAY = 300.0
EDGE = 200.0
LOW = 0.4


def trapezoid(amplitude, start, length=6000.0):
    """One UI of NRZ with linear edges of EDGE ps, sampled every 1 ps; pulses a UI apart add up flat."""
    t = np.arange(length)
    rise = np.clip((t - start) / EDGE, 0, 1)
    fall = np.clip((t - start - UNIT) / EDGE, 0, 1)
    return amplitude * (rise - fall)


def make_corner(main=0.5, post=0.1, neighbours=(0.0, 0.0), vref=None):
    """Main cursor, one flat post-cursor a UI later, and neighbours in step with the victim."""
    vref = LOW + (main + post + 2 * max(neighbours[0], 0)) / 2 if vref is None else vref
    return Corner(
        name="hand", vdd=1.8, temp=25.0, pulse_step_ps=1.0,
        pulse_victim=list(trapezoid(main, DELAY) + trapezoid(post, DELAY + UNIT)),
        pulse_neighbours=[list(trapezoid(c, DELAY)) for c in neighbours],
        low_v=LOW, high_v=LOW + main + post, vref_v=vref)


# Superposition

def test_pad_voltage_levels_and_timing():
    corner = make_corner(main=0.5, post=0.1, neighbours=(0.03, -0.02))
    bits = [1, 1, 0, 1, 0, 0]
    others = [[0, 1, 1, 0, 0, 0], [1, 0, 0, 0, 1, 0]]
    flat = np.arange(8) * UNIT + DELAY + EDGE + 100
    got = eye.pad_voltage(corner, bits, others, flat)
    padded = np.r_[bits, 0, 0]
    previous = np.r_[0, padded[:-1]]
    expected = (LOW + 0.5 * padded + 0.1 * previous
                + 0.03 * np.r_[others[0], 0, 0] - 0.02 * np.r_[others[1], 0, 0])
    assert got == pytest.approx(expected, abs=1e-9)

    # before bit 0 the pad sits at the low level, and bit 3 starts rising 3 UI after t = 0
    assert eye.pad_voltage(corner, bits, others, [0.0, DELAY - 1]) == pytest.approx([LOW, LOW])
    middle = 3 * UNIT + DELAY + EDGE / 2
    quiet = [[0] * 6, [0] * 6]
    assert eye.pad_voltage(corner, [0, 0, 0, 1], quiet, [middle])[0] == pytest.approx(LOW + 0.25)


def test_pad_voltage_long_run_reaches_high():
    corner = make_corner()
    volts = eye.pad_voltage(corner, [1] * 30, [[], []], [20 * UNIT])
    assert volts[0] == pytest.approx(corner.high_v)


@pytest.mark.parametrize("bits, others", [
    ([0, 2, 1], [[0], [0]]),
    ([[0, 1]], [[0], [0]]),
    ([0, 1], [[0]]),
    ([0, 1], [[0], [0], [1]]),
])
def test_pad_voltage_rejects_garbled_bits(bits, others):
    with pytest.raises(eye.EyeError):
        eye.pad_voltage(make_corner(), bits, others, [0.0])


def test_truncated_or_garbled_pulse_fails():
    corner = make_corner()
    corner.pulse_victim = corner.pulse_victim[:int(DELAY + 200)]
    with pytest.raises(eye.EyeError):
        eye.pad_voltage(corner, [1], [[0], [0]], [0.0])
    corner = make_corner()
    corner.pulse_victim[900] = float("nan")
    with pytest.raises(eye.EyeError):
        eye.peak_distortion(corner)
    corner = make_corner()
    corner.pulse_neighbours = corner.pulse_neighbours[:1]
    with pytest.raises(eye.EyeError):
        eye.peak_distortion(corner)
    corner, _, _ = edge_corner()
    corner.pulse_pair_overlap[700] = float("inf")
    with pytest.raises(eye.EyeError):
        eye.peak_distortion(corner)


# Unequal edges

RISE_AT, FALL_AT, RAMP = 300.0, 360.0, 100.0


def edge_corner(with_overlap=True, swing=0.6):
    """A driver whose falling edge lags its rising edge by 60 ps, and no other distortion."""
    t = np.arange(6000.0)
    rising = swing * np.clip((t - RISE_AT) / RAMP, 0, 1)
    falling = swing * np.clip((t - FALL_AT) / RAMP, 0, 1)
    late = lambda wave, ui: np.interp(t - ui * UNIT, t, wave, left=0.0)
    single = rising - late(falling, 1)
    pair = rising - late(falling, 2)
    corner = Corner(name="edges", vdd=1.8, temp=25.0, pulse_step_ps=1.0, pulse_victim=list(single),
                    pulse_neighbours=[[0.0] * 10, [0.0] * 10], low_v=LOW, high_v=LOW + swing,
                    vref_v=LOW + swing / 2)
    if with_overlap:
        corner.pulse_pair_overlap = list(single + late(single, 1) - pair)
    return corner, rising, falling


def test_pair_overlap_rebuilds_unequal_edges():
    corner, rising, falling = edge_corner()
    bits = np.array([0, 1, 1, 1, 0, 1, 0, 0, 1, 1, 0])
    times = np.arange(0.0, 5000.0, 7.0)
    expected = np.full(times.size, LOW)
    for n, change in enumerate(np.diff(np.r_[0, bits, 0])):
        wave = rising if change > 0 else falling
        expected += change * np.interp(times - n * UNIT, np.arange(6000.0), wave, left=0.0)
    got = eye.pad_voltage(corner, bits, [[], []], times)
    assert got == pytest.approx(expected, abs=1e-9)


def test_single_pulses_of_unequal_edges_fail_the_level_check():
    corner, _, _ = edge_corner(with_overlap=False)
    with pytest.raises(eye.EyeError):
        eye.pad_voltage(corner, [1, 1], [[], []], [0.0])


def test_peak_distortion_with_unequal_edges():
    corner, _, _ = edge_corner()
    found = eye.peak_distortion(corner)
    assert found["height_mv"] == pytest.approx(600.0, abs=0.01)
    # rising crossings at 350 ps, falling ones at 410 ps into the bit
    assert found["width_ui"] == pytest.approx((UNIT - 60) / UNIT, abs=0.002)
    assert found["centre_ps"] == pytest.approx((410 + 350 + UNIT) / 2, abs=1.0)
    offsets = eye.edge_offsets(corner, bits=300)
    assert np.ptp(offsets) == pytest.approx(60 / UNIT, abs=1e-3)


def test_worst_levels_match_every_pattern():
    rng = np.random.default_rng(3)
    cursors = rng.normal(0, 0.2, (6, 4))
    overlaps = rng.normal(0, 0.1, (6, 4))
    overlaps[0] = 0
    for pick, choose in ((np.minimum, min), (np.maximum, max)):
        levels = eye._extremes(cursors, overlaps, pick)
        for bit, row in itertools.product((0, 1), range(6)):
            totals = []
            for pattern in itertools.product((0, 1), repeat=6):
                if pattern[row] != bit:
                    continue
                b = np.array(pattern)[:, None]
                totals.append((b * cursors).sum(axis=0) - (b[1:] * b[:-1] * overlaps[1:]).sum(axis=0))
            assert levels[bit, row] == pytest.approx(
                [choose(value[k] for value in totals) for k in range(4)], abs=1e-12)


# Peak distortion

def expected_width(main, post, crosstalk):
    left = (main + post + 2 * crosstalk) / (2 * main)
    right = (main - post - 2 * crosstalk) / (2 * (main - post))
    return (UNIT + EDGE * (right - left)) / UNIT, DELAY + (EDGE * left + UNIT + EDGE * right) / 2


def test_peak_distortion_of_known_pulses():
    corner = make_corner(main=0.5, post=0.1, neighbours=(0.02, 0.02))
    found = eye.peak_distortion(corner)
    assert found["height_mv"] == pytest.approx(360.0, abs=0.01)
    assert found["above_mv"] == pytest.approx(180.0, abs=0.01)
    assert found["below_mv"] == pytest.approx(180.0, abs=0.01)
    width, centre = expected_width(0.5, 0.1, 0.02)
    assert found["width_ui"] == pytest.approx(width, abs=0.002)
    assert found["centre_ps"] == pytest.approx(centre, abs=1.0)


@pytest.mark.parametrize("neighbours", [(0.03, -0.01), (-0.01, 0.03)])
def test_peak_distortion_takes_each_neighbour_at_its_worst(neighbours):
    # one neighbour pulls the 1s down, the other lifts the 0s, in either order
    corner = make_corner(main=0.5, post=0.1, neighbours=neighbours, vref=LOW + 0.3)
    found = eye.peak_distortion(corner)
    assert found["height_mv"] == pytest.approx(500 - 100 - 30 - 10, abs=0.01)


@pytest.mark.parametrize("vref, above", [(LOW + 0.2, 300.0), (LOW + 0.35, 150.0)])
def test_threshold_margins_follow_vref(vref, above):
    corner = make_corner(main=0.5, post=0.0, vref=vref)
    found = eye.peak_distortion(corner)
    assert found["height_mv"] == pytest.approx(500.0, abs=0.01)
    assert found["above_mv"] == pytest.approx(above, abs=0.01)
    assert found["below_mv"] == pytest.approx(500.0 - above, abs=0.01)


def test_closed_eye_has_no_width():
    corner = make_corner(main=0.3, post=0.3)
    assert eye.peak_distortion(corner)["width_ui"] == 0.0


# Edge positions

def test_edge_offsets_show_the_post_cursor_spread():
    corner = make_corner(main=0.5, post=0.1)
    offsets = eye.edge_offsets(corner, bits=600)
    # crossings fall e/2 or e (A + B) / 2A into the edge, depending on the bit two back
    assert np.ptp(offsets) == pytest.approx(EDGE * 0.1 / (2 * 0.5) / UNIT, abs=1e-4)
    assert len(np.unique(np.round(offsets, 5))) == 2
    assert np.median(offsets) == pytest.approx(0.0, abs=1e-12)


# Eye of a lane run

def test_lane_eye_of_a_known_pulse():
    bits = measure.prbs7(140)
    quiet = [np.zeros(140, dtype=int)] * 2
    corner = make_corner(main=0.5, post=0.1)
    found = eye.lane_eye(corner, bits, quiet, 500e-12, 10, 137)
    assert found["height_mv"] == pytest.approx(400.0, abs=1.0)
    assert found["width_ui"] == pytest.approx(1 - EDGE * 0.1 / (2 * 0.5 * UNIT), abs=0.01)


def test_lane_eye_sees_the_neighbours():
    bits = measure.prbs7(140)
    others = [measure.prbs7(140, 0x2B), measure.prbs7(140, 0x56)]
    corner = make_corner(main=0.5, post=0.1, neighbours=(0.02, 0.02))
    found = eye.lane_eye(corner, bits, others, 500e-12, 10, 137)
    assert found["height_mv"] == pytest.approx(360.0, abs=1.0)


def test_lane_eye_needs_the_corner_unit():
    bits = measure.prbs7(40)
    with pytest.raises(eye.EyeError):
        eye.lane_eye(make_corner(), bits, [bits, bits], 400e-12, 5, 35)


def test_error_pct():
    assert eye.error_pct(440.0, 400.0) == pytest.approx(10.0)
    assert eye.error_pct(360.0, 400.0) == pytest.approx(10.0)
    assert eye.error_pct(0.8, 0.4) == pytest.approx(100.0)
    with pytest.raises(eye.EyeError):
        eye.error_pct(400.0, 0.0)
    with pytest.raises(eye.EyeError):
        eye.error_pct(float("nan"), 400.0)
