import numpy as np
import pytest

from benches import measure

UNIT = 500e-12


def waveform(bits, start=1e-9, delay=0.0, edge=40e-12, jitter=0.0, low=0.0, high=1.0,
             weak=None, step=1e-12):
    """NRZ with linear edges; edges of even bits are late by jitter, odd bits early.

    weak maps a bit index to the level that bit only reaches, for a known
    inner eye.
    """
    weak = weak or {}
    stop = start + delay + (len(bits) + 1) * UNIT
    time = np.arange(0.0, stop, step)
    points_t, points_v = [0.0], [high if bits[0] else low]
    level = points_v[0]
    for n, bit in enumerate(bits):
        target = weak.get(n, high if bit else low)
        if target != level:
            shift = jitter if n % 2 == 0 else -jitter
            t = start + delay + n * UNIT + shift
            points_t += [t, t + edge]
            points_v += [level, target]
            level = target
    return time, np.interp(time, points_t, points_v)


def test_prbs7_period_and_runs():
    bits = measure.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    text = "".join(map(str, bits[:127])) * 2
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_prbs7_seeds_differ_and_zero_seed_fails():
    assert not np.array_equal(measure.prbs7(127, 0x2B), measure.prbs7(127, 0x56))
    with pytest.raises(measure.MeasureError):
        measure.prbs7(10, 0)


def test_eye_of_known_jitter_and_level():
    bits = measure.prbs7(140)
    # one weak 1 and one weak 0 inside the measured range, each entered from
    # the other level so that it never passes through a stronger value
    ones = [n for n in range(20, 120) if bits[n] and not bits[n - 1]]
    zeros = [n for n in range(20, 120) if not bits[n] and bits[n - 1]]
    weak = {ones[10]: 0.8, zeros[20]: 0.15}
    time, volts = waveform(bits, delay=123e-12, jitter=40e-12, weak=weak)
    delay = measure.nrz_delay(time, volts, bits, UNIT, 1e-9, 0.5, 1e-9)
    assert abs(delay - 123e-12) <= 20e-12
    shape = measure.eye(time, volts, bits, UNIT, 1e-9, 0.5, delay, 10, 130)
    assert shape["height"] == pytest.approx(0.65, abs=0.01)
    # crossings at the threshold spread over 2 x 40 ps, half an edge after each
    # bit starts, so the opening is centred half a UI plus half an edge in
    assert shape["width"] == pytest.approx(1 - 80e-12 / UNIT, abs=0.02)
    expected = (0.5 * UNIT + 20e-12 + 123e-12 - delay) / UNIT
    assert shape["centre"] == pytest.approx(expected, abs=0.01)


def test_eye_worst_found_early_or_late():
    bits = measure.prbs7(140)
    ones = [n for n in range(20, 120) if bits[n] and not bits[n - 1]]
    for index in (ones[2], ones[-2]):
        time, volts = waveform(bits, weak={index: 0.7})
        shape = measure.eye(time, volts, bits, UNIT, 1e-9, 0.5, 0.0, 10, 130)
        assert shape["height"] == pytest.approx(0.7, abs=0.01)


def test_eye_closed_gives_zero_width():
    bits = measure.prbs7(140)
    zeros = [n for n in range(20, 120) if not bits[n]]
    time, volts = waveform(bits, weak={zeros[5]: 0.6})
    shape = measure.eye(time, volts, bits, UNIT, 1e-9, 0.5, 0.0, 10, 130)
    assert shape["width"] == 0.0


def test_inverted_waveform_does_not_align():
    bits = measure.prbs7(140)
    time, volts = waveform(bits)
    with pytest.raises(measure.MeasureError):
        measure.nrz_delay(time, 1.0 - volts, bits, UNIT, 1e-9, 0.5, 1e-9)


def test_eye_range_beyond_run_fails():
    bits = measure.prbs7(60)
    time, volts = waveform(bits[:40])
    with pytest.raises(measure.MeasureError):
        measure.eye(time, volts, bits, UNIT, 1e-9, 0.5, 0.0, 10, 60)


def test_align_finds_offset_and_counts_errors():
    period = measure.prbs7(127)
    received = np.roll(period, -37)[:127].copy()
    assert measure.align(received, period) == (37, 127)
    received[[5, 90]] ^= 1
    assert measure.align(received, period) == (37, 125)


def test_align_refuses_garbage():
    with pytest.raises(measure.MeasureError):
        measure.align([], measure.prbs7(127))
    with pytest.raises(measure.MeasureError):
        measure.align([0, 1, 2], measure.prbs7(127))


def test_logic_levels_refuse_midrail():
    assert list(measure.logic_levels([0.1, 1.7], 1.8)) == [0, 1]
    with pytest.raises(measure.MeasureError):
        measure.logic_levels([0.1, 0.9], 1.8)


def test_energy_of_known_current_and_sign():
    time = np.linspace(0, 10e-9, 1001)
    delivering = np.full_like(time, -2e-3)
    charging = np.full_like(time, 1e-3)
    result = measure.energy(time, {"a": delivering, "b": charging}, {"a": 1.8, "b": 1.0},
                            2e-9, 6e-9)
    assert result["a"] == pytest.approx(1.8 * 2e-3 * 4e-9, rel=1e-6)
    assert result["b"] == pytest.approx(-1e-3 * 4e-9, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.energy(time, {"a": delivering}, {"a": 1.8}, 6e-9, 2e-9)


# Clock duty and settling

def square(duties, first=2e-9, period=1e-9, edge=20e-12, step=2e-12, tail=3e-9, vdd=1.8,
           skip=()):
    """A clock whose cycle n is high for duties[n] % of the period; cycles in skip stay low."""
    points_t, points_v = [0.0], [0.0]
    for n, duty in enumerate(duties):
        if n in skip:
            continue
        rise = first + n * period
        fall = rise + duty / 100 * period
        points_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        points_v += [0.0, vdd, vdd, 0.0]
    time = np.arange(0.0, first + len(duties) * period + tail, step)
    return time, np.interp(time, points_t, points_v)


def test_cycles_measure_known_duty():
    duties = [60.0, 40.0, 50.5, 25.0]
    time, volts = square(duties + [50.0])
    cycles = measure.clock_cycles(time, volts, 0.9)
    assert cycles["rise"] == pytest.approx([2e-9, 3e-9, 4e-9, 5e-9], abs=1e-12)
    assert cycles["duty"] == pytest.approx(duties, abs=0.01)
    assert cycles["length"] == pytest.approx([1e-9] * 4, abs=1e-12)


def test_settle_after_a_known_duty_history():
    # from 55 % down to 50.4 %: cycle 5 is the first of the run inside 49..51
    duties = [55.0, 53.0, 52.0, 51.5, 51.1, 50.9, 50.6, 50.5] + [50.4] * 20
    time, volts = square(duties)
    cycles = measure.clock_cycles(time, volts, 0.9)
    settled = measure.settle_time(cycles, 25e-9, 1e-9)
    assert settled["time"] == pytest.approx(7e-9, abs=1e-12)
    assert "6.00 ns, 51.10 %" in settled["reason"]

    # the same history below 50 settles at the same cycle
    time, volts = square([100 - d for d in duties])
    settled = measure.settle_time(measure.clock_cycles(time, volts, 0.9), 25e-9, 1e-9)
    assert settled["time"] == pytest.approx(7e-9, abs=1e-12)


def test_settle_rejects_a_missing_edge():
    duties = [50.2] * 30
    time, volts = square(duties, skip={12})
    cycles = measure.clock_cycles(time, volts, 0.9)
    settled = measure.settle_time(cycles, 28e-9, 1e-9)
    assert settled["time"] == pytest.approx(15e-9, abs=1e-12)
    assert "missing edge" in settled["reason"]


def test_settle_fails_when_the_clock_stops():
    time, volts = square([50.0] * 10, tail=12e-9)
    settled = measure.settle_time(measure.clock_cycles(time, volts, 0.9), 18e-9, 1e-9)
    assert settled["time"] is None
    assert "no rising edge after" in settled["reason"]


def test_settle_never_reached():
    time, volts = square([51.3] * 40)
    settled = measure.settle_time(measure.clock_cycles(time, volts, 0.9), 38e-9, 1e-9)
    assert settled["time"] is None
    assert "51.30 %" in settled["reason"]


def test_settle_counts_a_later_departure():
    duties = [50.3] * 40
    duties[30] = 51.6
    time, volts = square(duties)
    cycles = measure.clock_cycles(time, volts, 0.9)
    assert measure.settle_time(cycles, 38e-9, 1e-9)["time"] == pytest.approx(33e-9, abs=1e-12)
    # only cycles that end by stop are judged
    assert measure.settle_time(cycles, 32.9e-9, 1e-9)["time"] == pytest.approx(2e-9, abs=1e-12)
    assert measure.settle_time(cycles, 33.1e-9, 1e-9)["time"] is None


def test_settle_needs_cycles():
    time = np.linspace(0, 10e-9, 1000)
    cycles = measure.clock_cycles(time, np.zeros_like(time), 0.9)
    assert measure.settle_time(cycles, 8e-9, 1e-9)["time"] is None


# Vote zero

def test_vote_zero_between_known_counts():
    # votes per transition 1, 0.5, 0.15625, -0.75, -1: the zero lies 0.345 steps above the code
    offsets = [-4, -2, 0, 2, 4]
    votes = [8, 4, 10, -6, -8]
    transitions = [8, 8, 64, 8, 8]
    zero = measure.vote_zero(offsets, votes, transitions)
    assert zero == pytest.approx(2 * 0.15625 / 0.90625, abs=1e-9)
    # any order of the steps gives the same zero
    order = [3, 0, 4, 2, 1]
    assert measure.vote_zero([offsets[k] for k in order], [votes[k] for k in order],
                             [transitions[k] for k in order]) == pytest.approx(zero, abs=1e-9)
    assert measure.vote_signs_ok(offsets, votes, transitions)


def test_vote_zero_below_the_code():
    offsets = [4, 2, 0, -2, -4]
    votes = [-7, -5, -30, 2, 6]
    transitions = [7, 8, 60, 8, 8]
    # -0.5 at 0 and +0.25 at -2: zero at -4/3
    assert measure.vote_zero(offsets, votes, transitions) == pytest.approx(-4 / 3, abs=1e-9)
    assert measure.vote_signs_ok(offsets, votes, transitions)


def test_vote_zero_on_a_step():
    assert measure.vote_zero([-4, -2, 0, 2, 4], [6, 3, 0, -4, -8], [8, 8, 60, 8, 8]) == 0.0
    assert measure.vote_zero([-2, 0, 2], [3, 0, 0], [8, 60, 8]) == 1.0


def test_vote_zero_missing_without_a_sign_change():
    transitions = [8, 8, 64, 8, 8]
    assert measure.vote_zero([-4, -2, 0, 2, 4], [8, 6, 20, 3, 1], transitions) is None
    assert measure.vote_zero([-4, -2, 0, 2, 4], [-1, -3, -20, -6, -8], transitions) is None
    assert not measure.vote_signs_ok([-4, -2, 0, 2, 4], [8, 6, 20, 3, 1], transitions)
    assert not measure.vote_signs_ok([-4, -2, 0, 2, 4], [-1, -3, -20, -6, -8], transitions)


def test_vote_zero_ignores_the_wrong_slope():
    # late below the code and early above it: a loop would run away from this zero
    offsets, votes, transitions = [-4, -2, 0, 2, 4], [-6, -4, 0, 3, 7], [8, 8, 64, 8, 8]
    assert measure.vote_zero(offsets, votes, transitions) is None
    assert not measure.vote_signs_ok(offsets, votes, transitions)


def test_vote_signs_need_a_clear_majority_at_both_ends():
    # 5 of 8 early is the right sign but no clear majority; 6 of 8 (a count of 4) is
    offsets, transitions = [-4, 0, 4], [8, 8, 8]
    assert not measure.vote_signs_ok(offsets, [2, 0, -8], transitions)
    assert not measure.vote_signs_ok(offsets, [8, 0, -2], transitions)
    assert measure.vote_signs_ok(offsets, [4, 0, -4], transitions)
    assert measure.vote_signs_ok(offsets[::-1], [-4, 0, 4], transitions)
    with pytest.raises(measure.MeasureError):
        measure.vote_signs_ok(offsets, [4, 0, -4], [8, 8])


def test_vote_zero_picks_the_one_nearest_the_code():
    offsets, transitions = [-4, -2, 0, 2, 4], [8] * 5
    # zeros at -1 and 3, then at -3 and 1
    assert measure.vote_zero(offsets, [4, 4, -4, 4, -4], transitions) == pytest.approx(-1.0)
    assert measure.vote_zero(offsets, [4, -4, 4, -4, -4], transitions) == pytest.approx(1.0)


def test_vote_zero_refuses_bad_tables():
    with pytest.raises(measure.MeasureError):
        measure.vote_zero([0, 0, 2], [1, 2, -1], [8, 8, 8])
    with pytest.raises(measure.MeasureError):
        measure.vote_zero([-2, 0, 2], [1, 2, -1], [8, 0, 8])
    with pytest.raises(measure.MeasureError):
        measure.vote_zero([-2, 0, 2], [9, 2, -1], [8, 8, 8])
    with pytest.raises(measure.MeasureError):
        measure.vote_zero([0], [1], [8])
    with pytest.raises(measure.MeasureError):
        measure.vote_signs_ok([0], [1], [8])


def test_vote_zero_between_unanimous_steps_is_a_bound():
    # every vote early at 0 and every vote late at +1: the zero lies somewhere in between
    offsets, transitions = [-4, -2, -1, 0, 1, 2, 4], [8, 8, 8, 8, 8, 8, 8]
    found = measure.vote_zero_bracket(offsets, [8, 8, 8, 8, -8, -8, -8], transitions)
    assert found == {"zero": 0.5, "low": 0.0, "high": 1.0, "unanimous": True}
    order = [6, 3, 0, 5, 1, 4, 2]
    votes = [8, 8, 8, 8, -8, -8, -8]
    assert measure.vote_zero_bracket([offsets[k] for k in order], [votes[k] for k in order],
                                     [transitions[k] for k in order]) == found


def test_vote_zero_from_a_split_step_is_a_measurement():
    # 6 of 8 early at 0 (a count of 4) and all late at +1: the zero sits at 1/3
    offsets, transitions = [-4, -2, -1, 0, 1, 2, 4], [8, 8, 8, 8, 8, 8, 8]
    found = measure.vote_zero_bracket(offsets, [8, 8, 8, 4, -8, -8, -8], transitions)
    assert found["zero"] == pytest.approx(1 / 3, abs=1e-9)
    assert (found["low"], found["high"], found["unanimous"]) == (0.0, 1.0, False)
    # the same split on the late side moves the zero the other way
    found = measure.vote_zero_bracket(offsets, [8, 8, 8, 8, -4, -8, -8], transitions)
    assert found["zero"] == pytest.approx(2 / 3, abs=1e-9)
    assert found["unanimous"] is False


def test_vote_zero_bracket_of_a_run_of_zeros():
    found = measure.vote_zero_bracket([-2, -1, 0, 1, 2], [6, 0, 0, -6, -8], [8, 8, 8, 8, 8])
    assert found["zero"] == pytest.approx(-0.5)
    assert (found["low"], found["high"]) == (-2.0, 1.0)
    assert measure.vote_zero_bracket([-2, -1, 0, 1, 2], [6, 5, 3, 2, 1], [8, 8, 8, 8, 8]) is None
