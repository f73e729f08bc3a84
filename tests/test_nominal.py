import numpy as np
import pytest

from model import eye, nominal
from model.corner import CODES, Corner


@pytest.fixture(scope="module")
def corner():
    return nominal.nominal_corner()


def db(value):
    return 20 * np.log10(np.abs(value))


# Channel, against the package trace's targets (twice the far pad over the source, 50 ohm ports)

def test_through_and_crosstalk_at_1ghz():
    assert db(2 * nominal.transfer([1e9], driven=1))[0] == pytest.approx(-4.0, abs=0.2)
    assert db(2 * nominal.transfer([1e9], driven=0))[0] == pytest.approx(-26.0, abs=1.0)
    assert db(2 * nominal.transfer([1e9], driven=2))[0] == pytest.approx(-26.0, abs=1.0)


def test_transfer_at_low_frequency_is_the_resistive_divider():
    # 50 ohm driver, 12 mm of 4.18 ohm/mm, 50 ohm termination
    assert abs(nominal.transfer([1e6], driven=1)[0]) == pytest.approx(50 / (100 + 12 * 4.18), rel=1e-3)
    assert abs(nominal.transfer([1e6], driven=0)[0]) < 1e-3


def test_pad_levels(corner):
    gain = 50 / (100 + 12 * 4.18)
    assert corner.low_v == pytest.approx(0.9 * (1 - gain))
    assert corner.high_v - corner.low_v == pytest.approx(1.8 * gain)
    assert corner.vref_v == pytest.approx(0.9)


def test_pulses(corner):
    victim = np.array(corner.pulse_victim)
    assert victim.max() == pytest.approx(1.8 * 50 / (100 + 12 * 4.18), rel=0.01)
    assert 70 < nominal.channel_delay_ps(victim) < 100
    # superposition holds: a long run of 1s reaches the high level
    eye.pulses(corner)
    neighbour = np.array(corner.pulse_neighbours[0])
    assert abs(neighbour.sum()) * corner.pulse_step_ps < 1e-3 * victim.sum() * corner.pulse_step_ps
    assert 0.02 < np.abs(neighbour).max() < 0.2
    assert np.abs(corner.pulse_pair_overlap).max() < 1e-3


def test_termination_law():
    assert nominal.half_ohm(32) == pytest.approx(100.0)
    assert nominal.half_ohm(0) == pytest.approx(100 * 74 / 42)
    assert nominal.half_ohm(63) == pytest.approx(100 * 74 / 105)
    assert np.all(np.diff(nominal.half_ohm(np.arange(CODES))) < 0)


def test_replica_crosses_vref_where_the_halves_match(corner):
    assert corner.replica_pin_v[32] == pytest.approx(0.9)
    assert corner.replica_pin_v[31] > 0.9 > corner.replica_pin_v[33]
    node = np.array(corner.replica_node_v)
    assert np.allclose(np.diag(node), 0.9)
    assert node[20, 21] > 0.9 > node[20, 19]
    other = nominal.nominal_corner(reference_ohm=150.0)
    assert other.replica_pin_v[8] == pytest.approx(1.8 * nominal.half_ohm(8) / (nominal.half_ohm(8) + 150))


def test_uniform_pi_tables(corner):
    tables = {name: np.array(values) for name, values in corner.clock_rising_ps.items()}
    assert np.allclose(np.diff(tables["clk_d"]), 1000 / 64)
    assert np.allclose(tables["clk_db"] - tables["clk_d"], 500)
    assert np.allclose(tables["clk_e"] - tables["clk_d"], 250)
    assert np.allclose(tables["clk_eb"] - tables["clk_d"], 750)
    assert corner.slicer_instant_ps == 60.0


def test_corner_is_whole_and_saves(corner, tmp_path):
    corner.check()
    corner.save(tmp_path / "nominal.json")
    again = Corner.load(tmp_path / "nominal.json")
    assert again.pulse_victim == corner.pulse_victim
    assert again.clock_rising_ps == corner.clock_rising_ps
