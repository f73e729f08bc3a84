import numpy as np
import pytest

from benches import lane, measure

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


def test_read_table_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        lane.read_table_single(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1e-12 nan\n")
    with pytest.raises(measure.MeasureError):
        lane.read_table_single(garbled)


def test_pi_code_decode_moves_one_unit_a_step():
    assert lane.pi_levels(0) == (0, False, False)
    assert lane.pi_levels(16) == (16, True, False)
    assert lane.pi_levels(33) == (1, True, True)
    assert lane.pi_levels(63) == (1, False, True)
    for code in range(64):
        therm, sign_i, sign_q = lane.pi_levels(code)
        after = lane.pi_levels(code + 1)
        assert abs(after[0] - therm) == 1
        # a sign changes only where its axis is left with no unit
        if after[1] != sign_i:
            assert after[0] == 16
        if after[2] != sign_q:
            assert after[0] == 0


def test_interleave_puts_each_slicer_in_its_place():
    count = 40
    bits = measure.prbs7(2 * count + 8)
    edges = 1 - bits
    streams = {
        "d0": bits[0::2][:count], "d1": bits[1::2][:count],
        "e0": edges[0::2][:count], "e1": edges[1::2][:count],
    }
    lag = {"d0": 0, "d1": -1, "e0": -2, "e1": 0}
    shifted = {name: np.roll(stream, lag[name]) for name, stream in streams.items()}
    data, edge = lane.interleave(shifted, lag)
    offset, matches = measure.align(data, measure.prbs7(127))
    assert matches == data.size
    assert np.array_equal(edge, 1 - data)
