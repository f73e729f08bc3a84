import sys

import numpy as np
import pytest

from model.icarus import ROOT
from model.nominal import nominal_corner
from model.plant import PRBS, STUCK_0, UI_PS, Plant, PlantError, prbs7, prbs7_offset

sys.path.insert(0, str(ROOT / "tb" / "cocotb"))
from loopback import TRANSMIT, TRANSMIT_AFTER_PS, LoopbackPlant  # noqa: E402

SEED = 0x35
SKEWS_PS = np.array([0.0, 80.0, -120.0, 35.0])
FIRST_EDGE_PS = 4000.0


@pytest.fixture(scope="module")
def corner():
    return nominal_corner()


def plants(corner):
    """A looped plant and a far plant whose streams all carry PRBS7 from one seed, without noise."""
    looped = LoopbackPlant(corner, SKEWS_PS, seed=3, jitter_ui=0, noise_mv=0)
    far = Plant(corner, SKEWS_PS, seed=3, jitter_ui=0, noise_mv=0)
    far.seeds[:] = SEED
    far.starts_ps[:] = prbs7_offset(SEED) * UI_PS
    return looped, far


def send_prbs(plant, words, first_bit=0):
    """tx words that continue the far transmitters' sequence, bit n launched at n UI."""
    sequence = prbs7(127, SEED)
    launched = int((FIRST_EDGE_PS + TRANSMIT_AFTER_PS) / UI_PS)
    for word in range(words):
        bits = sequence[(launched + first_bit + 16 * word + np.arange(16)) % 127]
        plant.transmit(int((bits.astype(int) << np.arange(16)).sum()), FIRST_EDGE_PS + 8000.0 * word)


def test_looped_prbs_reads_as_the_far_transmitters(corner):
    looped, far = plants(corner)
    send_prbs(looped, 40)
    looped.set_kind(TRANSMIT)
    times = np.tile(np.arange(30_000.0, 300_000.0, 137.0), (len(SKEWS_PS), 1))
    expected = far.pad_volts(np.arange(len(SKEWS_PS)), times)
    assert np.ptp(expected) > 0.3
    assert np.allclose(looped.pad_volts(np.arange(len(SKEWS_PS)), times), expected, atol=1e-9)

    # one wire looped, its neighbours on their own far streams
    looped.clear_case()
    far.set_kind(STUCK_0)
    looped.set_kind(STUCK_0)
    looped.set_kind(TRANSMIT, [1])
    far.set_kind(PRBS, [1])
    assert np.allclose(looped.pad_volts(np.arange(len(SKEWS_PS)), times),
                       far.pad_volts(np.arange(len(SKEWS_PS)), times), atol=1e-9)


def test_a_bit_late_does_not_match(corner):
    looped, far = plants(corner)
    send_prbs(looped, 40, first_bit=1)
    looped.set_kind(TRANSMIT)
    times = np.tile(np.arange(30_000.0, 300_000.0, 137.0), (len(SKEWS_PS), 1))
    difference = looped.pad_volts(np.arange(len(SKEWS_PS)), times) - far.pad_volts(np.arange(len(SKEWS_PS)), times)
    assert np.abs(difference).max() > 0.3


def test_an_idle_transmitter_is_a_low_line(corner):
    looped, far = plants(corner)
    looped.set_kind(TRANSMIT)
    far.set_kind(STUCK_0)
    times = np.tile(np.arange(0.0, 50_000.0, 250.0), (len(SKEWS_PS), 1))
    assert np.allclose(looped.pad_volts(np.arange(len(SKEWS_PS)), times),
                       far.pad_volts(np.arange(len(SKEWS_PS)), times), atol=1e-12)
    assert np.allclose(looped.pad_volts(np.arange(len(SKEWS_PS)), times), corner.low_v, atol=1e-12)


def test_words_must_follow_each_other(corner):
    looped, _ = plants(corner)
    looped.transmit(0x1234, FIRST_EDGE_PS)
    with pytest.raises(PlantError):
        looped.transmit(0x1234, FIRST_EDGE_PS + 16_000.0)


def test_samples_past_the_sent_bits_fail(corner):
    looped, _ = plants(corner)
    send_prbs(looped, 4)
    looped.set_kind(TRANSMIT)
    with pytest.raises(PlantError):
        looped.pad_volts(np.arange(len(SKEWS_PS)), np.full((len(SKEWS_PS), 1), 60_000.0))
