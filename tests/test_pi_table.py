import pytest

from benches import pi_table
from benches.pi_table import PhaseTableError, parse, step_stats

LSB = 1000.0 / 64


def uniform(offset=0.0):
    return [(offset + code * LSB) % 1000.0 for code in range(64)]


def log(data, edge=None, failed="0", rows=None):
    edge = edge or [(phase + 250.0) % 1000.0 for phase in data]
    lines = [f"pi_table {code} {data[code]} {edge[code]} 50.1" for code in range(len(data))]
    return "\n".join((rows or lines) + ["monotonic = 1", f"measures_failed = {failed}"]) + "\n"


def from_steps(steps, start=100.0):
    """A table whose steps are these; the last one closes the turn and must make it 1000 ps."""
    assert sum(steps) == pytest.approx(1000.0)
    phases = [start]
    for step in steps[:-1]:
        phases.append(phases[-1] + step)
    return [phase % 1000.0 for phase in phases]


def test_uniform_table():
    assert step_stats(uniform()) == (True, pytest.approx(LSB), pytest.approx(LSB))


def test_period_wrap_inside_table():
    assert step_stats(uniform(offset=990.0)) == (True, pytest.approx(LSB), pytest.approx(LSB))


def test_twice_the_step_runs_round_twice():
    doubled = [(code * 2 * LSB) % 1000.0 for code in range(64)]
    monotonic, smallest, largest = step_stats(doubled)
    assert not monotonic
    assert smallest == pytest.approx(2 * LSB)
    assert largest == pytest.approx(2 * LSB)


def test_swapped_pair_of_codes():
    phases = uniform()
    phases[10], phases[11] = phases[11], phases[10]
    monotonic, smallest, largest = step_stats(phases)
    assert not monotonic
    assert smallest == pytest.approx(-LSB)
    assert largest == pytest.approx(2 * LSB)


def test_falling_table_is_not_monotonic():
    monotonic, smallest, largest = step_stats(uniform()[::-1])
    assert not monotonic
    assert smallest == pytest.approx(-LSB)
    assert largest == pytest.approx(-LSB)


@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_steps_either_order(reverse):
    steps = [10.0] + [965.0 / 62] * 62 + [25.0]
    if reverse:
        steps = steps[::-1]
    phases = from_steps(steps)
    monotonic, smallest, largest = step_stats(phases)
    assert monotonic
    assert smallest == pytest.approx(10.0)
    assert largest == pytest.approx(25.0)


@pytest.mark.parametrize("wrap", [55.0, 7.0])
def test_wrap_step_counts(wrap):
    others = (1000.0 - wrap) / 63
    monotonic, smallest, largest = step_stats(from_steps([others] * 63 + [wrap]))
    assert monotonic
    assert smallest == pytest.approx(min(wrap, others))
    assert largest == pytest.approx(max(wrap, others))


def test_parse_reads_both_mixers():
    data = uniform(offset=300.0)
    edge = uniform(offset=550.0)
    found_data, found_edge = parse(log(data, edge))
    assert found_data == pytest.approx(data)
    assert found_edge == pytest.approx(edge)


def test_parse_rejects_missing_output():
    with pytest.raises(PhaseTableError):
        parse("")


def test_parse_rejects_missing_code():
    lines = log(uniform()).split("\n")
    del lines[17]
    with pytest.raises(PhaseTableError):
        parse("\n".join(lines))


def test_parse_rejects_garbled_row():
    text = log(uniform()).replace("pi_table 5 ", "pi_table 5 nan", 1)
    with pytest.raises(PhaseTableError):
        parse(text)


def test_parse_rejects_non_number():
    text = log(uniform()).replace(f"pi_table 9 {uniform()[9]}", "pi_table 9 12.5.3", 1)
    with pytest.raises(PhaseTableError):
        parse(text)


def test_parse_rejects_failed_measure():
    with pytest.raises(PhaseTableError):
        parse(log(uniform(), failed="2"))


def test_parse_rejects_ngspice_error():
    with pytest.raises(PhaseTableError):
        parse("Error: no such vector clk_d\n" + log(uniform()))


def test_missing_header_raises(tmp_path):
    with pytest.raises(PhaseTableError):
        pi_table.phase_table(tmp_path / "nokit.spice", tmp_path / "none.spice", tmp_path / "run")
