import pytest

from benches import pi_table
from benches.pi_table import (OUTPUTS, TEN_CYCLE_CODES, SimulationError, measure, parse, step_stats,
                              unwrapped)

LSB = 1000.0 / 64
OFFSETS = {"clk_d": 300.0, "clk_db": 800.0, "clk_e": 550.0, "clk_eb": 50.0}


def uniform(offset=0.0):
    return [(offset + code * LSB) % 1000.0 for code in range(64)]


def each(value):
    return {name: [value] * 64 for name in OUTPUTS}


def log(tables=None, duties=None, ups=None, downs=None, delays=None, tens=None, failed="0",
        printed=None, drop=None):
    """A testbench log: every row of the walk and the settling pass, and the figures that the deck
    prints, worked out from the rows unless printed gives them."""
    tables = tables or {name: uniform(OFFSETS[name]) for name in OUTPUTS}
    duties = duties or each(50.0)
    ups = ups or each(0.0)
    downs = downs or each(0.0)
    delays = delays or each(800.0)
    tens = tens or {code: [50.0] * 4 for code in TEN_CYCLE_CODES}
    lines = []
    for code in range(64):
        if code == drop:
            continue
        values = [tables[name][code] for name in OUTPUTS] + [duties[name][code] for name in OUTPUTS]
        lines.append(f"pi_table {code} " + " ".join(f"{value:.6g}" for value in values))
    for code in range(64):
        values = [ups[name][code] for name in OUTPUTS] + [downs[name][code] for name in OUTPUTS] \
            + [tables[name][code] for name in OUTPUTS]
        lines.append(f"pi_settle {code} " + " ".join(f"{value:.6g}" for value in values))
        lines.append(f"pi_delay {code} " + " ".join(f"{delays[name][code]:.6g}" for name in OUTPUTS))
        if code in tens:
            lines.append(f"pi_ten {code} " + " ".join(f"{value:.6g}" for value in tens[code]))
    figures = {"measures_failed": failed}
    table = parse("\n".join(lines + ["measures_failed = 0"]))
    figures["monotonic"] = int(table["monotonic"])
    figures["step_min_ps"] = table["worst_step_min_ps"]
    figures["step_max_ps"] = table["worst_step_max_ps"]
    figures["duty_pct"] = max((duty for name in OUTPUTS for duty in duties[name]),
                              key=lambda duty: abs(duty - 50))
    figures["duty_ten_pct"] = max((duty for row in tens.values() for duty in row),
                                  key=lambda duty: abs(duty - 50))
    figures["settle_ps"] = max(abs(value) for name in OUTPUTS for value in ups[name] + downs[name])
    figures["t_pi_ps"] = sum(sum(delays[name]) for name in OUTPUTS) / 256
    figures["power_mw"] = 6.5
    figures["start_drift_ps"] = 0.125
    figures["unsettled_holds"] = 0
    figures.update(printed or {})
    lines += [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in figures.items() if value is not None]
    return "\n".join(lines) + "\n"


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


# the walk's rows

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
    duties = each(50.0)
    duties["clk_eb"][5], duties["clk_eb"][40] = order
    result = measure(log(duties=duties))
    assert result["duty_pct"]["clk_eb"] == pytest.approx(47.5)
    assert result["duty_pct"]["clk_d"] == pytest.approx(50.0)
    assert result["duty_code_pct"]["clk_eb"][5] == pytest.approx(order[0])
    assert result["duty_code_pct"]["clk_eb"][40] == pytest.approx(order[1])


def test_parse_rejects_missing_output():
    with pytest.raises(SimulationError):
        parse("")


def test_parse_rejects_missing_code():
    with pytest.raises(SimulationError, match="lack"):
        parse(log(drop=17))


def test_parse_rejects_repeated_code():
    text = log()
    row = next(line for line in text.splitlines() if line.startswith("pi_table 9 "))
    with pytest.raises(SimulationError, match="repeated"):
        parse(text + row + "\n")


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


def test_deck_includes_the_corner_and_the_cells():
    text = pi_table.deck("header.spice", "cells.spice")
    lines = text.splitlines()
    assert lines[1].endswith('header.spice"') and lines[2].endswith('cells.spice"')
    assert text.count("\n.end\n") == 1 and text.endswith(".end\n")


# the settling pass and the long holds

def test_whole_log_gives_every_figure():
    result = measure(log())
    assert result["settle_ps"] == pytest.approx(0.0)
    assert result["t_pi_ps"] == pytest.approx(800.0)
    assert result["power_mw"] == pytest.approx(6.5)
    assert result["start_drift_ps"] == pytest.approx(0.125)
    assert result["duty_ten_pct"] == {name: pytest.approx(50.0) for name in OUTPUTS}
    assert result["settled_ps"]["clk_e"] == pytest.approx(uniform(OFFSETS["clk_e"]), abs=1e-3)


@pytest.mark.parametrize("order", [(1.5, -3.25), (-3.25, 1.5)])
@pytest.mark.parametrize("direction", ["ups", "downs"])
def test_settle_is_the_largest_distance_either_order_sign_and_direction(order, direction):
    distances = {"ups": each(0.25), "downs": each(-0.5)}
    distances[direction]["clk_db"][0], distances[direction]["clk_e"][63] = order
    assert measure(log(**distances))["settle_ps"] == pytest.approx(3.25)


def test_t_pi_is_the_mean_delay():
    delays = each(600.0)
    delays["clk_eb"] = [1400.0] * 64
    assert measure(log(delays=delays))["t_pi_ps"] == pytest.approx(800.0)
    delays["clk_d"][3] = 856.0
    assert measure(log(delays=delays))["t_pi_ps"] == pytest.approx(801.0)


@pytest.mark.parametrize("order", [(48.2, 50.9), (50.9, 48.2)])
def test_ten_cycle_duty_farthest_from_half_either_order(order):
    tens = {code: [50.0, 50.1, 49.95, 50.0] for code in TEN_CYCLE_CODES}
    tens[16][2], tens[48][2] = order
    result = measure(log(tens=tens))["duty_ten_pct"]
    assert result == {"clk_d": pytest.approx(50.0), "clk_db": pytest.approx(50.1),
                      "clk_e": pytest.approx(48.2), "clk_eb": pytest.approx(50.0)}


@pytest.mark.parametrize("name", ["settle_ps", "t_pi_ps", "power_mw", "duty_ten_pct",
                                  "step_max_ps", "monotonic", "start_drift_ps", "unsettled_holds"])
def test_figure_that_the_deck_withheld_fails(name):
    with pytest.raises(SimulationError, match="missing"):
        measure(log(printed={name: None}))


def test_unsettled_holds_withhold_settle_but_keep_the_delay():
    result = measure(log(printed={"unsettled_holds": 3, "settle_ps": None}))
    assert result["settle_ps"] is None and result["unsettled_holds"] == 3
    assert result["t_pi_ps"] == pytest.approx(800.0)
    with pytest.raises(SimulationError, match="still moved"):
        measure(log(printed={"unsettled_holds": 3}))
    with pytest.raises(SimulationError, match="unsettled_holds"):
        measure(log(printed={"unsettled_holds": 1.5, "settle_ps": None}))


@pytest.mark.parametrize("name, value", [("settle_ps", 0.5), ("t_pi_ps", 810.0),
                                         ("step_min_ps", 14.0), ("monotonic", 0),
                                         ("duty_pct", 51.0), ("duty_ten_pct", 49.0)])
def test_printed_figure_must_match_its_rows(name, value):
    with pytest.raises(SimulationError, match=name):
        measure(log(printed={name: value}))


def test_short_settling_row_fails():
    lines = log().split("\n")
    index = next(k for k, line in enumerate(lines) if line.startswith("pi_settle 7 "))
    lines[index] = " ".join(lines[index].split()[:-4])
    with pytest.raises(SimulationError, match="garbled"):
        measure("\n".join(lines))


def test_missing_settling_row_fails():
    text = "\n".join(line for line in log().splitlines() if not line.startswith("pi_delay 40 "))
    with pytest.raises(SimulationError, match="pi_delay"):
        measure(text)


def test_missing_ten_cycle_row_fails():
    text = "\n".join(line for line in log().splitlines() if not line.startswith("pi_ten 32 "))
    with pytest.raises(SimulationError, match="pi_ten"):
        measure(text)


def test_ten_cycle_row_at_another_code_fails():
    with pytest.raises(SimulationError, match="garbled"):
        measure(log() + "pi_ten 8 50 50 50 50\n")


@pytest.mark.parametrize("delay", [-5.0, 3100.0])
def test_delay_outside_the_hold_fails(delay):
    delays = each(800.0)
    delays["clk_db"][12] = delay
    with pytest.raises(SimulationError, match="delay"):
        measure(log(delays=delays))


def test_power_that_is_not_drawn_fails():
    with pytest.raises(SimulationError, match="power_mw"):
        measure(log(printed={"power_mw": -0.5}))
