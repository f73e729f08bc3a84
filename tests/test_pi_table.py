import pytest

from benches import pi_table
from benches.pi_table import OUTPUTS, SimulationError, parse, step_stats, unwrapped

LSB = 1000.0 / 64
OFFSETS = {"clk_d": 300.0, "clk_db": 800.0, "clk_e": 550.0, "clk_eb": 50.0}


def uniform(offset=0.0):
    return [(offset + code * LSB) % 1000.0 for code in range(64)]


def log(tables=None, duties=None, failed="0", drop=None, extra=""):
    tables = tables or {name: uniform(OFFSETS[name]) for name in OUTPUTS}
    duties = duties or {name: [50.0] * 64 for name in OUTPUTS}
    lines = []
    for code in range(64):
        if code == drop:
            continue
        values = [tables[name][code] for name in OUTPUTS] + [duties[name][code] for name in OUTPUTS]
        lines.append(f"pi_table {code} " + " ".join(f"{value:.6g}" for value in values))
    return "\n".join(lines + [extra, "monotonic = 1", f"measures_failed = {failed}"]) + "\n"


def from_steps(steps, start=100.0):
    """A table whose steps are these; the last one closes the turn and must make it 1000 ps."""
    assert sum(steps) == pytest.approx(1000.0)
    phases = [start]
    for step in steps[:-1]:
        phases.append(phases[-1] + step)
    return [phase % 1000.0 for phase in phases]


# step figures of one table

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
    monotonic, smallest, largest = step_stats(from_steps(steps))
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


def test_unwrapped_table_climbs_through_the_period():
    table = unwrapped(uniform(offset=990.0))
    assert table[0] == pytest.approx(990.0)
    assert table[1] == pytest.approx(990.0 + LSB)
    assert table[63] == pytest.approx(990.0 + 63 * LSB)


# the testbench log

def test_parse_reads_all_four_outputs():
    result = parse(log())
    for name in OUTPUTS:
        assert result["phase_ps"][name] == pytest.approx(uniform(OFFSETS[name]), abs=1e-3)
        assert result["rising_ps"][name][0] == pytest.approx(OFFSETS[name], abs=1e-3)
        assert result["rising_ps"][name][63] - result["rising_ps"][name][0] == \
            pytest.approx(63 * LSB, abs=1e-3)
    assert result["monotonic"]
    assert result["worst_step_max_ps"] == pytest.approx(LSB, abs=1e-3)


@pytest.mark.parametrize("output", OUTPUTS)
def test_worst_step_comes_from_any_output(output):
    tables = {name: uniform(OFFSETS[name]) for name in OUTPUTS}
    steps = [8.0] + [(1000.0 - 8.0 - 32.0) / 62] * 62 + [32.0]
    tables[output] = from_steps(steps, start=OFFSETS[output])
    result = parse(log(tables))
    assert result["monotonic"]
    assert result["worst_step_min_ps"] == pytest.approx(8.0, abs=1e-3)
    assert result["worst_step_max_ps"] == pytest.approx(32.0, abs=1e-3)
    assert result["step_max_ps"][output] == pytest.approx(32.0, abs=1e-3)
    others = [name for name in OUTPUTS if name != output]
    assert all(result["step_max_ps"][name] == pytest.approx(LSB, abs=1e-3) for name in others)


@pytest.mark.parametrize("output", OUTPUTS)
def test_backward_step_in_any_output_is_not_monotonic(output):
    tables = {name: uniform(OFFSETS[name]) for name in OUTPUTS}
    tables[output][20], tables[output][21] = tables[output][21], tables[output][20]
    result = parse(log(tables))
    assert not result["monotonic"]
    assert result["worst_step_min_ps"] == pytest.approx(-LSB, abs=1e-3)


@pytest.mark.parametrize("order", [(47.5, 51.0), (51.0, 47.5)])
def test_duty_farthest_from_half_in_either_order(order):
    duties = {name: [50.0] * 64 for name in OUTPUTS}
    duties["clk_eb"][5], duties["clk_eb"][40] = order
    result = parse(log(duties=duties))
    assert result["duty_pct"]["clk_eb"] == pytest.approx(47.5)
    assert result["duty_pct"]["clk_d"] == pytest.approx(50.0)


def test_parse_rejects_missing_output():
    with pytest.raises(SimulationError):
        parse("")


def test_parse_rejects_missing_code():
    with pytest.raises(SimulationError):
        parse(log(drop=17))


def test_parse_rejects_short_row():
    lines = log().split("\n")
    lines[5] = " ".join(lines[5].split()[:-1])
    with pytest.raises(SimulationError):
        parse("\n".join(lines))


@pytest.mark.parametrize("bad", ["nan", "12.5.3", "-"])
def test_parse_rejects_garbled_value(bad):
    lines = log().split("\n")
    fields = lines[9].split()
    fields[3] = bad
    lines[9] = " ".join(fields)
    with pytest.raises(SimulationError):
        parse("\n".join(lines))


def test_parse_rejects_failed_measure():
    with pytest.raises(SimulationError):
        parse(log(failed="2"))


def test_parse_rejects_ngspice_error():
    with pytest.raises(SimulationError):
        parse("Error: no such vector clk_db\n" + log())


def test_missing_header_raises(tmp_path):
    with pytest.raises(SimulationError):
        pi_table.phase_table(tmp_path / "nokit.spice", tmp_path / "none.spice", tmp_path / "run")


# tables walked in parts

def split(text, at):
    """The log of one run cut into the logs of two runs, codes below at and from at on."""
    rows = [line for line in text.splitlines() if line.startswith("pi_table ")]
    low = [row for row in rows if int(row.split()[1]) < at]
    high = [row for row in rows if int(row.split()[1]) >= at]
    return ["\n".join(part + ["measures_failed = 0"]) + "\n" for part in (low, high)]


def test_parts_give_the_whole_table():
    whole = parse(log())
    assert parse(*split(log(), 32)) == whole
    assert parse(*reversed(split(log(), 32))) == whole


def test_parts_must_cover_every_code_once():
    low, high = split(log(), 32)
    with pytest.raises(SimulationError, match="lacks"):
        parse(low)
    with pytest.raises(SimulationError, match="repeated"):
        parse(low, low, high)


def test_failed_measure_in_one_part_fails():
    low, high = split(log(), 32)
    with pytest.raises(SimulationError):
        parse(low, high.replace("measures_failed = 0", "measures_failed = 1"))


def test_deck_walks_the_codes_asked_for():
    text = pi_table.deck("header.spice", "cells.spice", 32, 32)
    assert "set first = 32\n" in text and "set count = 32\n" in text
    whole = pi_table.deck("header.spice", "cells.spice")
    assert "set first = 0\n" in whole and "set count = 64\n" in whole
    for first, count in ((-1, 32), (40, 32), (0, 0)):
        with pytest.raises(ValueError):
            pi_table.deck("header.spice", "cells.spice", first, count)


def test_lead_code_is_dropped_once():
    text = log()
    assert "pi_table 31 " not in pi_table.without_code(text, 31)
    assert "pi_table 30 " in pi_table.without_code(text, 31)
    with pytest.raises(SimulationError):
        pi_table.without_code(pi_table.without_code(text, 31), 31)
