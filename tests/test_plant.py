import dataclasses

import numpy as np
import pytest

from model import loop
from model.corner import CODES, Corner
from model.plant import (FALL, INVERTED, PRBS, RISE, STUCK_1, WORDS, ClockPath, Plant, PlantError,
                         Replica, calibrate, calibration_range, comparator, pi_code, prbs7, prbs7_offset,
                         reference_corner, replica_voltage)

STEP_V = 1 / 128
PULSE_START_PS = 100.0


def hand_corner(**changes):
    """A corner with rectangular 1-UI pulses from 100 ps and replica tables 1/128 V a code apart.

    The victim's pulse is 0.6 V, the left neighbour's 0.05 V and the right one's 0.02 V. clk_d
    samples the middle of even bits at code 0; clk_e lands just after the next bit starts and
    clk_eb just after the one after, so an edge sample k reads data bit k + 1.
    """
    time = np.arange(2000.0)
    rectangle = ((time >= PULSE_START_PS) & (time < PULSE_START_PS + 500)).astype(float)
    codes = np.arange(CODES) * 1000 / CODES
    pin = 0.9 + (30 - np.arange(CODES)) * STEP_V
    node = 0.9 + (np.arange(CODES)[None, :] - np.arange(CODES)[:, None]) * STEP_V
    corner = Corner(
        name="hand", vdd=1.8, temp=25.0,
        pulse_step_ps=1.0, pulse_victim=(0.6 * rectangle).tolist(),
        pulse_neighbours=[(0.05 * rectangle).tolist(), (0.02 * rectangle).tolist()],
        pulse_pair_overlap=np.zeros(10).tolist(),
        low_v=0.6, high_v=1.2, vref_v=0.9,
        clock_rising_ps={"clk_d": (300 + codes).tolist(), "clk_db": (800 + codes).tolist(),
                         "clk_e": (600 + codes).tolist(), "clk_eb": (1100 + codes).tolist()},
        slicer_instant_ps=50.0,
        term_up_ohm=[100.0] * CODES, term_dn_ohm=[100.0] * CODES,
        replica_pin_v=pin.tolist(), replica_node_v=node.tolist(), replica_vref_v=0.9,
    )
    return dataclasses.replace(corner, **changes)


def stream_bits(plant, stream, index):
    """Bit `index` (any integer) of a stream, from its far transmitter's seed."""
    return prbs7(127, plant.seeds[stream])[np.asarray(index) % 127]


# Comparator

OFFSET_MV = 1.5 * STEP_V * 1e3


@pytest.mark.parametrize("offset_mv, swap, code, decision", [
    (OFFSET_MV, 0, 28, 1), (OFFSET_MV, 0, 29, 0),    # straight: 1 above vref + offset
    (OFFSET_MV, 1, 31, 0), (OFFSET_MV, 1, 32, 1),    # swapped: 1 below vref - offset
    (-OFFSET_MV, 0, 31, 1), (-OFFSET_MV, 0, 32, 0),
    (-OFFSET_MV, 1, 28, 0), (-OFFSET_MV, 1, 29, 1),
])
def test_comparator_on_the_pin_with_offset_and_swap(offset_mv, swap, code, decision):
    replica = Replica(node=0, swap=swap, dn_code=code, dn_enable=1)
    assert replica_voltage(hand_corner(), replica) == pytest.approx(0.9 + (30 - code) * STEP_V)
    assert comparator(hand_corner(), replica, offset_mv) == decision


def test_comparator_on_the_node():
    corner = hand_corner()
    at = dict(node=1, up_code=40, dn2_code=38, up_enable=1, dn2_enable=1)
    assert replica_voltage(corner, Replica(**at)) == pytest.approx(0.9 + 2 * STEP_V)
    assert comparator(corner, Replica(**at), OFFSET_MV) == 1
    assert comparator(corner, Replica(**at, swap=1), OFFSET_MV) == 0
    assert comparator(corner, Replica(**{**at, "up_code": 39}), OFFSET_MV) == 0


def test_wrong_halves_do_not_look_right():
    corner = hand_corner()
    # pin without its pull-down: the reference pulls it to VDD
    assert replica_voltage(corner, Replica(node=0, dn_code=30, dn_enable=0)) == 1.8
    # node with one half: that half's rail; with none: floating, leaking to VSS
    assert replica_voltage(corner, Replica(node=1, up_code=30, dn2_code=30, up_enable=1)) == 1.8
    assert replica_voltage(corner, Replica(node=1, up_code=30, dn2_code=30, dn2_enable=1)) == 0.0
    assert replica_voltage(corner, Replica(node=1, up_code=30, dn2_code=30)) == 0.0
    # the pull-down on the pin does not reach the node, and the node's halves not the pin
    assert replica_voltage(corner, Replica(node=1, up_code=30, dn2_code=30, dn_enable=1)) == 0.0
    assert replica_voltage(corner, Replica(node=0, dn_code=30, up_enable=1, dn2_enable=1)) == 1.8
    with pytest.raises(PlantError):
        replica_voltage(corner, Replica(node=0, dn_code=64, dn_enable=1))


def test_search_decisions_on_the_pin():
    # crossed from code 30 up: the approximation keeps bits 4 to 1, then the check steps down once
    result = calibrate(hand_corner(), 0.0)
    assert [code for step, _, code, _ in result.decisions if step == 0][:8] == [31, 15, 23, 27, 29, 30, 30, 29]
    assert [decision for step, swap, _, decision in result.decisions if step == 0 and swap == 0] == \
        [0, 1, 1, 1, 1, 0, 0, 1]
    assert len(result.decisions) == 2 * 2 * (6 + 2)


@pytest.mark.parametrize("offset_mv, trips", [
    (OFFSET_MV, (29, 32, 32, 29)), (-OFFSET_MV, (32, 29, 29, 32)), (0.0, (30, 31, 31, 30)),
])
def test_search_trips_straight_and_swapped(offset_mv, trips):
    # the pin and the node both cross at code 30, and the average drops half a code
    result = calibrate(hand_corner(), offset_mv)
    assert result.done and result.trips == trips
    assert (result.term_dn, result.term_up) == (30, 30)


def test_search_runs_step_two_at_step_one_result():
    # the pin crosses at 36 now, so the node, whose crossing follows the second pull-down, does too
    corner = hand_corner(replica_pin_v=(0.9 + (36 - np.arange(CODES)) * STEP_V).tolist())
    result = calibrate(corner, OFFSET_MV)
    assert result.trips == (35, 38, 38, 35) and (result.term_dn, result.term_up) == (36, 36)
    assert {code for step, _, code, _ in result.decisions if step == 1} >= {35, 38}


@pytest.mark.parametrize("pin_v, end", [(0.5, 0), (1.3, CODES - 1)])
def test_search_out_of_range_stays_at_the_end_code(pin_v, end):
    result = calibrate(hand_corner(replica_pin_v=[pin_v] * CODES), 0.0)
    assert not result.done and result.trips == (None, None, None, None)
    assert (result.term_dn, result.term_up) == (end, 32)
    assert result.decisions[-1] == (0, 0, end, int(pin_v > 0.9)) and len(result.decisions) == 7


def test_search_out_of_range_in_step_two():
    # the pull-up cannot lift the node to VDD/2: step one ends, step two sits at code 63
    corner = hand_corner(replica_node_v=[[0.5] * CODES] * CODES)
    result = calibrate(corner, 0.0)
    assert not result.done and result.trips[:2] == (30, 31) and result.trips[2:] == (None, None)
    assert (result.term_dn, result.term_up) == (30, 63)


# Calibration range

def law_corner(up_base=42.0, up_scale=1.0, reference_ohm=100.0):
    """Replica halves by the rx_term law: pull-down 7400 / (42 + code), pull-up scaled from its own base."""
    codes = np.arange(CODES)
    down = 7400.0 / (42.0 + codes)
    up = up_scale * 7400.0 / (up_base + codes)
    pin = 1.8 * down / (down + reference_ohm)
    node = 1.8 * down[:, None] / (up[None, :] + down[:, None])
    return hand_corner(reference_ohm=reference_ohm, replica_pin_v=pin.tolist(), replica_node_v=node.tolist())


def test_calibration_range_set_by_the_pin():
    # A pull-up that reaches far past the pull-down leaves the ends to step one: the pin at code 63
    # below vref - 24 mV and at code 0 above vref + 24 mV.
    corner = law_corner(up_base=10.0, up_scale=0.5)
    found = calibration_range(corner, 24.0)
    low = 7400.0 / 105 * (1.8 - 0.876) / 0.876
    high = 7400.0 / 42 * (1.8 - 0.924) / 0.924
    assert found.low_ohm == pytest.approx(low, rel=1e-9) and found.high_ohm == pytest.approx(high, rel=1e-9)
    assert found.offset_mv == 24.0
    assert calibration_range(corner, -24.0) == found
    assert calibration_range(dataclasses.replace(corner, slicer_offset_3sigma_mv=24.0)) == found

    # no offset widens the range, a larger one narrows it
    wide, narrow = calibration_range(corner, 0.0), calibration_range(corner, 48.0)
    assert wide.low_ohm < found.low_ohm < narrow.low_ohm
    assert wide.high_ohm > found.high_ohm > narrow.high_ohm


def test_calibration_range_ends_with_a_weak_pull_up():
    # The pull-up of base 40 reaches less far, so step two ends the range on the low side.
    corner = law_corner(up_base=40.0)
    found = calibration_range(corner, 24.0)
    assert found.low_ohm > calibration_range(law_corner(up_base=10.0, up_scale=0.5), 24.0).low_ohm + 1
    for end, inside, outside in ((found.low_ohm, 1.001, 0.999), (found.high_ohm, 0.999, 1.001)):
        for offset in (24.0, -24.0):
            assert calibrate(reference_corner(corner, end * inside), offset).done, (end, offset)
        assert not all(calibrate(reference_corner(corner, end * outside), offset).done for offset in (24.0, -24.0))


def test_reference_corner_keeps_the_replica():
    corner = law_corner()
    moved = reference_corner(reference_corner(corner, 80.0), 100.0)
    assert np.allclose(moved.replica_pin_v, corner.replica_pin_v, rtol=1e-12)
    assert moved.replica_node_v is corner.replica_node_v


@pytest.mark.parametrize("changes", [
    {"replica_pin_v": [1.8] * CODES},
    {"replica_pin_v": [float("nan")] * CODES},
    {"replica_pin_v": [0.9] * 10},
    {"reference_ohm": 0.0},
])
def test_calibration_range_refuses_a_garbled_replica(changes):
    with pytest.raises(PlantError):
        calibration_range(dataclasses.replace(law_corner(), **changes), 24.0)


def test_calibration_range_refuses_a_reference_that_does_not_calibrate():
    with pytest.raises(PlantError):
        calibration_range(law_corner(reference_ohm=400.0), 24.0)
    with pytest.raises(PlantError):
        calibration_range(law_corner(), float("nan"))


# PI code

def test_pi_code_inverts_the_decode():
    for code in range(CODES):
        therm, sign_i, sign_q = loop.pi_decode(code)
        assert pi_code([therm], [sign_i], [sign_q])[0] == code


@pytest.mark.parametrize("therm, sign_i, sign_q", [(0b101, 0, 0), (0xFFFF, 0, 0), (0, 0, 1), (1 << 16, 0, 0)])
def test_pi_code_refuses_what_is_no_code(therm, sign_i, sign_q):
    with pytest.raises(PlantError):
        pi_code([therm], [sign_i], [sign_q])


# Clock path

def test_clock_path_runs_on_through_the_wrap():
    codes = np.arange(CODES) * 1000 / CODES
    tables = {"clk_d": (700 + codes) % 1000, "clk_db": (1200 + codes) % 1000,
              "clk_e": (950 + codes) % 1000, "clk_eb": (1450 + codes) % 1000}
    clock = ClockPath(hand_corner(clock_rising_ps={name: table.tolist() for name, table in tables.items()}))
    unwrapped = np.arange(-70, 200)
    assert np.allclose(np.diff(clock.data_phase(unwrapped)), 1000 / CODES)
    assert np.allclose(clock.phase("clk_e", unwrapped + 16) - clock.phase("clk_d", unwrapped), 250)
    assert np.allclose(clock.phase("clk_eb", unwrapped + 16) - clock.phase("clk_d", unwrapped), 750)
    assert np.allclose(clock.phase("clk_db", unwrapped) - clock.phase("clk_d", unwrapped), 500)


# Pad voltage

def test_sampler_against_a_hand_made_pulse():
    skews = np.array([200.0, -150.0, 60.0])
    plant = Plant(hand_corner(), skews, seed=3, jitter_ui=0, noise_mv=0)
    delays = np.concatenate([[0.0], skews, [0.0]])
    n = np.arange(300, 340)
    times = n * 500.0 + 480
    volts = plant.pad_volts(np.arange(3), np.tile(times, (3, 1)))

    def bit(stream):
        return stream_bits(plant, stream, np.floor((times - PULSE_START_PS - delays[stream]) / 500).astype(int))

    for wire in range(3):
        expected = 0.6 + 0.6 * bit(wire + 1) + 0.05 * bit(wire) + 0.02 * bit(wire + 2)
        assert np.allclose(volts[wire], expected, atol=1e-9), wire


def test_sampler_follows_steps_ramps_and_stuck_wires():
    plant = Plant(hand_corner(), np.zeros(2), seed=3, jitter_ui=0, noise_mv=0)
    plant.step([0], 500.0)
    plant.ramp([0.0, 1000.0], 0.0)
    time = 100_480.0
    assert plant.delay_ps(time, np.array([0, 1, 2, 3])) == pytest.approx([0.0, 500.0, 100.48, 0.0])

    def bit(stream, delay):
        return stream_bits(plant, stream, int(np.floor((time - PULSE_START_PS - delay) / 500)))

    volts = plant.pad_volts(np.arange(2), np.full((2, 1), time))[:, 0]
    assert volts[0] == pytest.approx(0.6 + 0.6 * bit(1, 500) + 0.05 * bit(0, 0) + 0.02 * bit(2, 100.48))

    plant.set_kind(STUCK_1, [1])
    plant.set_kind(INVERTED, [0])
    volts = plant.pad_volts(np.arange(2), np.full((2, 1), time))[:, 0]
    assert volts[0] == pytest.approx(0.6 + 0.6 * (1 - bit(1, 500)) + 0.05 * bit(0, 0) + 0.02)
    assert volts[1] == pytest.approx(1.2 + 0.05 * (1 - bit(1, 500)) + 0.02 * bit(3, 0))
    plant.clear_case()
    assert set(plant.kinds) == {PRBS} and not plant.steps_ps.any() and not plant.ramp_ppm.any()


def test_ramp_keeps_its_phase_when_it_stops():
    plant = Plant(hand_corner(), np.zeros(1), seed=3)
    plant.ramp(200.0, 1e6)
    assert plant.delay_ps(1e6 + 1e5, np.array([1]))[0] == pytest.approx(20.0)
    plant.ramp(0.0, 1e6 + 1e5)
    assert plant.delay_ps(1e6 + 5e5, np.array([1]))[0] == pytest.approx(20.0)


# Demux words and rxclk_250

def test_demux_words_follow_the_bit_map():
    """Words against tb/demux_map.svh.

    From a base bit b, d0 q holds bit b + 2q, d1 q bit b + 2q + 3, e1 q edge b + 2q + 1 and e0 q
    edge b + 2q + 4.
    """
    plant = Plant(hand_corner(pulse_neighbours=[[0.0] * 10, [0.0] * 10]), np.zeros(1), seed=5,
                  jitter_ui=0, noise_mv=0)
    captures = []
    for window in range(40):
        start = 4001.0 + 8000 * window
        events = plant.window(start, np.array([0]), np.array([16]))
        for time, event, words in zip(events.time_ps, events.event, events.words):
            if event == WORDS and window > 4:
                captures.append((round((time - 300 - 300) / 1000) + 1, int(words)))
    assert len(captures) > 50

    for capture, words in captures:
        assert capture % 4 == 0
        base = 2 * (capture - 7)
        data = lambda k: stream_bits(plant, 1, k)
        edge = lambda k: data(k + 1)  # edge samples land in the next bit here
        expected = 0
        for q in range(4):
            expected |= int(data(base + 2 * q)) << q
            expected |= int(data(base + 2 * q + 3)) << (4 + q)
            expected |= int(edge(base + 2 * q + 4)) << (8 + q)
            expected |= int(edge(base + 2 * q + 1)) << (12 + q)
        assert words == expected, capture


def test_rxclk_stays_even_while_the_code_turns():
    plant = Plant(hand_corner(), np.zeros(1), seed=5)
    rises = []
    falls = []
    for window in range(200):
        code = window % CODES
        events = plant.window(4001.0 + 8000 * window, np.array([code]), np.array([(code + 16) % CODES]))
        rises += events.time_ps[events.event == RISE].tolist()
        falls += events.time_ps[events.event == FALL].tolist()

    # one step a word clock, so a 4 ns period takes at most one step, across the wrap as well
    periods = np.diff(rises)
    assert len(rises) > 390
    assert np.all(np.isclose(periods, 4000) | np.isclose(periods, 4000 + 1000 / CODES))
    highs = [min(fall for fall in falls if fall > rise) - rise for rise in rises[:-1]]
    assert np.all((np.array(highs) >= 2000) & (np.array(highs) <= 2000 + 1000 / CODES))


# PRBS of the far transmitters

def test_prbs7_and_its_seeds():
    bits = prbs7(254, 0x35)
    assert np.all(bits[7:] == bits[1:-6] ^ bits[:-7])
    assert np.array_equal(bits[:127], bits[127:])
    reference = prbs7(254, 0x7F)
    for seed in (0x01, 0x35, 0x7E):
        offset = prbs7_offset(seed)
        assert np.array_equal(prbs7(100, seed), reference[offset:offset + 100])
    with pytest.raises(PlantError):
        prbs7(10, 0)


# A garbled corner

@pytest.mark.parametrize("changes", [
    {"pulse_victim": []},
    {"pulse_neighbours": [[0.0] * 10]},
    {"pulse_victim": (0.3 * np.ones(600)).tolist()},
    {"clock_rising_ps": {"clk_d": [0.0] * CODES, "clk_db": [500.0] * CODES,
                         "clk_e": [250.0] * CODES, "clk_eb": [750.0] * CODES}},
    {"clock_rising_ps": {"clk_d": [float("nan")] * CODES, "clk_db": [0.0] * CODES,
                         "clk_e": [0.0] * CODES, "clk_eb": [0.0] * CODES}},
    {"replica_node_v": [[0.9] * CODES] * 10},
])
def test_a_garbled_corner_fails(changes):
    with pytest.raises(PlantError):
        Plant(hand_corner(**changes), np.zeros(2))


def test_skews_must_be_finite():
    with pytest.raises(PlantError):
        Plant(hand_corner(), [0.0, float("nan")])
