import math

import numpy as np
import pytest

from benches import pi_table
from benches.pi_table import (BOUNDARIES, OUTPUTS, SimulationError, Trace, assemble, own_delay, parse,
                              step_stats, unwrapped)

LSB = 1000.0 / 64
OFFSETS = {"clk_d": 300.0, "clk_db": 800.0, "clk_e": 550.0, "clk_eb": 50.0}
VDD = 1.8


def uniform(offset=0.0):
    return [(offset + code * LSB) % 1000.0 for code in range(64)]


def each(value):
    return {name: [value] * 64 for name in OUTPUTS}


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


# rows of the second PI's bench, which prints its table

def log(tables=None, duties=None, failed="0", drop=None):
    tables = tables or {name: uniform(OFFSETS[name]) for name in OUTPUTS}
    duties = duties or each(50.0)
    lines = []
    for code in range(64):
        if code == drop:
            continue
        values = [tables[name][code] for name in OUTPUTS] + [duties[name][code] for name in OUTPUTS]
        lines.append(f"pi_table {code} " + " ".join(f"{value:.6g}" for value in values))
    return "\n".join(lines + [f"measures_failed = {failed}"]) + "\n"


def test_parse_reads_all_four_outputs():
    result = parse(log())
    for name in OUTPUTS:
        assert result["phase_ps"][name] == pytest.approx(uniform(OFFSETS[name]), abs=1e-3)
        assert result["rising_ps"][name][0] == pytest.approx(OFFSETS[name], abs=1e-3)
        assert result["rising_ps"][name][63] - result["rising_ps"][name][0] == \
            pytest.approx(63 * LSB, abs=1e-3)
    assert result["monotonic"]
    assert result["worst_step_max_ps"] == pytest.approx(LSB, abs=1e-3)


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


def test_deck_includes_the_corner_and_the_cells():
    text = pi_table.deck("header.spice", "cells.spice")
    lines = text.splitlines()
    assert lines[1].endswith('header.spice"') and lines[2].endswith('cells.spice"')
    assert text.count("\n.end\n") == 1 and text.endswith(".end\n")


def test_segment_deck_runs_its_schedule_and_ends_once():
    segment = pi_table.plan(True)[1]
    text = pi_table.segment_deck("header.spice", "cells.spice", segment)
    assert text.count("\n.end\n") == 1 and text.endswith(".end\n")
    assert text.count(".control") == 1 and text.count(".endc") == 1
    assert f"tran 10p {segment.stop_ns:.12g}n" in text
    assert text.count("alter v") == len(pi_table.PINS)


def test_pin_levels_follow_the_decode():
    assert pi_table.pin_levels(0) == [False] * 18
    assert pi_table.pin_levels(5)[:16] == [True] * 5 + [False] * 11
    assert pi_table.pin_levels(21)[:16] == [True] * 11 + [False] * 5
    assert [pi_table.pin_levels(code)[16:] for code in (0, 16, 32, 48)] == \
        [[False, False], [True, False], [True, True], [False, True]]
    assert pi_table.code_levels(60)[18:] == pi_table.pin_levels(12)


def test_missing_header_raises(tmp_path):
    with pytest.raises(SimulationError):
        pi_table.phase_table(tmp_path / "nokit.spice", tmp_path / "none.spice", tmp_path / "run")


# the table from every segment's readings

def readings(tables=None, duties=None, rest=None, early=None, delays=None, downs=None, drifts=None,
             tens=None, power_mw=6.5, drop=None, settle=True):
    """Readings of every segment as read_segment gives them, with the given values."""
    tables = tables or {name: uniform(OFFSETS[name]) for name in OUTPUTS}
    duties = duties or each(50.0)
    rest = rest or {}
    early = early or each(0.0)
    delays = delays or [600.0] * 64
    downs = downs or {}
    drifts = drifts or {}
    tens = tens or {}
    found = []
    for segment in pi_table.plan(settle):
        codes = [(segment.first + n) % 64 for n in range(1, segment.steps + 1)]
        span = segment.walk_end_ns * 1e-9 - segment.start_ns * 1e-9
        reading = {
            "first": segment.first, "last": segment.last, "vdd": VDD, "span": span,
            "charge": -power_mw * 1e-3 / VDD * span,
            "rest": {name: (tables[name][segment.first] + rest.get((segment.first, name), 0.0),
                            duties[name][segment.first]) for name in OUTPUTS},
            "held": {code: {name: (tables[name][code], duties[name][code]) for name in OUTPUTS}
                     for code in codes if code != drop},
            "early": {code: {name: early[name][code] for name in OUTPUTS} for code in codes},
            "delay_ps": {code: delays[code] for code in codes},
            "down": {}, "drift": {}, "ten": {},
        }
        for n, code in enumerate(segment.long_codes):
            if n == 0 or n % 3:
                reading["drift"][code] = {name: drifts.get((code, name), 0.1) for name in OUTPUTS}
            if n % 3:
                reading["down"][code] = {name: downs.get((code, name), -0.25) for name in OUTPUTS}
        for code in segment.passes:
            reading["ten"][code] = {name: tens.get((code, name), 50.0) for name in OUTPUTS}
        found.append(reading)
    return found


REGISTER = {"delay_ps": 500.0, "rise_ps": 600.0, "fall_ps": 400.0}


def test_whole_readings_give_every_figure():
    result = assemble(readings(), REGISTER, settle=True)
    assert result["withheld"] == []
    for name in OUTPUTS:
        assert result["phase_ps"][name] == pytest.approx(uniform(OFFSETS[name]))
    assert result["monotonic"]
    assert result["worst_step_min_ps"] == pytest.approx(LSB)
    assert result["settle_ps"] == pytest.approx(0.25)
    assert result["overlap_ps"] == pytest.approx(0.0)
    assert result["unsettled_holds"] == 0
    assert result["hold_drift_ps"] == pytest.approx(0.1)
    assert result["power_mw"] == pytest.approx(6.5)
    assert result["pi_delay_ps"] == pytest.approx(600.0)
    assert result["t_pi_ps"] == pytest.approx(1100.0)
    assert result["duty_ten_pct"] == {name: pytest.approx(50.0) for name in OUTPUTS}


def test_walk_alone_needs_no_settling_pass():
    result = assemble(readings(settle=False), REGISTER)
    assert result["withheld"] == []
    assert "settle_ps" not in result and "duty_ten_pct" not in result
    assert pi_table.checked(result) is result


@pytest.mark.parametrize("output", OUTPUTS)
def test_worst_step_comes_from_any_output(output):
    tables = {name: uniform(OFFSETS[name]) for name in OUTPUTS}
    steps = [8.0] + [(1000.0 - 8.0 - 32.0) / 62] * 62 + [32.0]
    tables[output] = from_steps(steps, start=OFFSETS[output])
    result = assemble(readings(tables), REGISTER, settle=True)
    assert result["monotonic"]
    assert result["worst_step_min_ps"] == pytest.approx(8.0, abs=1e-6)
    assert result["worst_step_max_ps"] == pytest.approx(32.0, abs=1e-6)
    others = [name for name in OUTPUTS if name != output]
    assert all(result["step_max_ps"][name] == pytest.approx(LSB) for name in others)


@pytest.mark.parametrize("output", OUTPUTS)
def test_backward_step_in_any_output_is_not_monotonic(output):
    tables = {name: uniform(OFFSETS[name]) for name in OUTPUTS}
    tables[output][20], tables[output][21] = tables[output][21], tables[output][20]
    result = assemble(readings(tables), REGISTER, settle=True)
    assert not result["monotonic"]
    assert result["worst_step_min_ps"] == pytest.approx(-LSB)


@pytest.mark.parametrize("order", [(47.5, 51.0), (51.0, 47.5)])
def test_duty_farthest_from_half_in_either_order(order):
    duties = each(50.0)
    duties["clk_eb"][5], duties["clk_eb"][40] = order
    result = assemble(readings(duties=duties), REGISTER, settle=True)
    assert result["duty_pct"]["clk_eb"] == pytest.approx(47.5)
    assert result["duty_pct"]["clk_d"] == pytest.approx(50.0)
    assert result["duty_code_pct"]["clk_eb"][5] == pytest.approx(order[0])


@pytest.mark.parametrize("shift, withheld", [(1.5, True), (-1.5, True), (0.9, False), (-0.9, False)])
def test_boundary_read_after_rest_must_agree_with_the_walk(shift, withheld):
    result = assemble(readings(rest={(32, "clk_db"): shift}), REGISTER, settle=True)
    assert result["overlap_ps"] == pytest.approx(abs(shift))
    assert bool(result["withheld"]) == withheld
    if withheld:
        with pytest.raises(SimulationError, match="after rest"):
            pi_table.checked(result)


@pytest.mark.parametrize("order", [(0.4, -2.5), (-2.5, 0.4)])
def test_overlap_is_the_largest_in_either_order(order):
    rest = {(0, "clk_d"): order[0], (32, "clk_e"): order[1]}
    assert assemble(readings(rest=rest), REGISTER, settle=True)["overlap_ps"] == pytest.approx(2.5)


def test_overlap_wraps_round_the_period():
    tables = {name: uniform(OFFSETS[name]) for name in OUTPUTS}
    tables["clk_d"] = uniform(999.8 - 32 * LSB)
    result = assemble(readings(tables, rest={(32, "clk_d"): -999.5}), REGISTER, settle=True)
    assert result["overlap_ps"] == pytest.approx(0.5)


@pytest.mark.parametrize("order", [(1.5, -3.25), (-3.25, 1.5)])
def test_settle_is_the_largest_up_step_distance_either_order_and_sign(order):
    early = each(0.25)
    early["clk_db"][3], early["clk_e"][60] = order
    result = assemble(readings(early=early), REGISTER, settle=True)
    assert result["settle_ps"] == pytest.approx(3.25)
    assert result["settle_up_ps"] == pytest.approx(3.25)


@pytest.mark.parametrize("order", [(1.75, -4.5), (-4.5, 1.75)])
def test_settle_counts_the_steps_down(order):
    downs = {(16, "clk_d"): order[0], (47, "clk_eb"): order[1]}
    result = assemble(readings(downs=downs), REGISTER, settle=True)
    assert result["settle_ps"] == pytest.approx(4.5)
    assert result["settle_down_ps"] == pytest.approx(4.5)
    assert result["withheld"] == []


@pytest.mark.parametrize("drift", [0.6, -0.6])
def test_long_hold_that_moves_withholds_the_table(drift):
    result = assemble(readings(drifts={(33, "clk_e"): drift, (63, "clk_d"): drift}), REGISTER,
                      settle=True)
    assert result["unsettled_holds"] == 2
    assert result["hold_drift_ps"] == pytest.approx(0.6)
    assert "long holds" in result["withheld"][0]
    assert result["settle_ps"] == pytest.approx(0.25)


@pytest.mark.parametrize("order", [(48.2, 50.9), (50.9, 48.2)])
def test_ten_cycle_duty_farthest_from_half_either_order(order):
    tens = {(16, "clk_e"): order[0], (48, "clk_e"): order[1], (0, "clk_db"): 50.1}
    result = assemble(readings(tens=tens), REGISTER, settle=True)["duty_ten_pct"]
    assert result == {"clk_d": pytest.approx(50.0), "clk_db": pytest.approx(50.1),
                      "clk_e": pytest.approx(48.2), "clk_eb": pytest.approx(50.0)}


def test_t_pi_is_the_mean_own_delay_and_the_register():
    delays = [600.0] * 64
    delays[3] = 664.0
    result = assemble(readings(delays=delays), REGISTER, settle=True)
    assert result["pi_delay_ps"] == pytest.approx(601.0)
    assert result["t_pi_ps"] == pytest.approx(1101.0)
    assert result["register_rise_ps"] == 600.0 and result["register_fall_ps"] == 400.0


def test_code_not_read_fails():
    with pytest.raises(SimulationError, match="code 17 is not read"):
        assemble(readings(drop=17), REGISTER, settle=True)


def test_code_read_twice_fails():
    found = readings()
    found[1]["held"][5] = found[0]["held"][5]
    with pytest.raises(SimulationError, match="two segments"):
        assemble(found, REGISTER, settle=True)


def test_missing_part_of_the_settling_pass_fails():
    found = readings()
    found[1]["ten"].popitem()
    with pytest.raises(SimulationError, match="settling pass"):
        assemble(found, REGISTER, settle=True)
    found = readings()
    del found[0]["down"][15]
    with pytest.raises(SimulationError, match="settling pass"):
        assemble(found, REGISTER, settle=True)


def test_power_that_is_not_drawn_fails():
    with pytest.raises(SimulationError, match="draws"):
        assemble(readings(power_mw=-0.5), REGISTER, settle=True)


# readings of one run's waves

PERIOD = 1e-9
STEP = 0.5e-12


def clock(time, phase_ps, duty=50.0):
    """A clock rising at phase_ps after every whole ns (phase_ps may be an array over time)."""
    position = ((time - np.asarray(phase_ps) * 1e-12) / PERIOD) % 1.0
    high = position < duty / 100
    edge = np.minimum(np.minimum(position, np.abs(position - duty / 100)), 1 - position)
    # 20 ps edges, linear through the middle
    return VDD * np.where(high, 0.5 + np.minimum(edge / 0.02, 0.5), 0.5 - np.minimum(edge / 0.02, 0.5))


def trace(phases, duty=50.0, stop=20e-9):
    time = np.arange(0, stop, STEP)
    waves = {"v(level)": np.full(time.size, VDD), "v(i)": clock(time, 0.0),
             "vpi#branch": np.full(time.size, -1e-3)}
    for name in OUTPUTS:
        waves[f"v({name})"] = clock(time, phases(name, time), duty)
    return Trace(time, waves)


def test_reading_gives_phase_and_duty():
    found = trace(lambda name, time: OFFSETS[name] + 12.5, duty=47.0)
    for name in OUTPUTS:
        phase, duty = found.reading(name, 4.3e-9)
        assert phase == pytest.approx((OFFSETS[name] + 12.5) % 1000, abs=0.01)
        assert duty == pytest.approx(47.0, abs=0.01)
        assert found.ten_cycles(name, 2e-9) == pytest.approx(47.0, abs=0.01)


def test_reading_past_the_run_fails():
    found = trace(lambda name, time: OFFSETS[name], stop=6e-9)
    with pytest.raises(SimulationError, match="no rising edge"):
        found.reading("clk_d", 5.9e-9)
    with pytest.raises(SimulationError):
        found.ten_cycles("clk_d", 1e-9)


# the jumps fall clear of the edges, where the old and the new clock would differ
@pytest.mark.parametrize("delay_ps", [350.0, 777.0, 1234.0])
def test_own_delay_is_halfway_between_the_edges_around_the_jump(delay_ps):
    change = 5.01e-9
    step = 15.0
    old = {name: OFFSETS[name] for name in OUTPUTS}
    new = {name: OFFSETS[name] + step for name in OUTPUTS}
    jump = change + delay_ps * 1e-12
    found = trace(lambda name, time: np.where(time < jump, old[name], new[name]))
    edges = sorted(float(edge) for name in OUTPUTS for edge in found.rises[name])
    before = max(edge for edge in edges if change <= edge < jump)
    after = min(edge for edge in edges if edge >= jump)
    want = ((before + after) / 2 - change) * 1e12
    got = own_delay(found, change, change + 6e-9, old, new)
    assert got == pytest.approx(want, abs=0.05)
    assert abs(got - delay_ps) < 130


def test_own_delay_counts_from_the_change_when_the_first_edge_is_new():
    change = 5.01e-9
    old = {name: OFFSETS[name] for name in OUTPUTS}
    new = {name: OFFSETS[name] + 15.0 for name in OUTPUTS}
    found = trace(lambda name, time: np.full(time.shape, new[name]))
    first = min(float(edge) for name in OUTPUTS for edge in found.rises[name] if edge >= change)
    assert own_delay(found, change, change + 6e-9, old, new) == pytest.approx((first - change) / 2 * 1e12,
                                                                               abs=0.05)


def test_own_delay_fails_without_a_new_phase_or_a_step():
    change = 5.01e-9
    old = {name: OFFSETS[name] for name in OUTPUTS}
    new = {name: OFFSETS[name] + 15.0 for name in OUTPUTS}
    found = trace(lambda name, time: np.full(time.shape, old[name]))
    with pytest.raises(SimulationError, match="carries the new phase"):
        own_delay(found, change, change + 6e-9, old, new)
    with pytest.raises(SimulationError, match="too little"):
        own_delay(found, change, change + 6e-9, old, old)


def test_supply_that_moves_fails():
    time = np.arange(0, 5e-9, STEP)
    waves = {"v(level)": np.linspace(0, VDD, time.size), "v(i)": clock(time, 0.0),
             "vpi#branch": np.zeros(time.size)}
    waves.update({f"v({name})": clock(time, 0.0) for name in OUTPUTS})
    with pytest.raises(SimulationError, match="supply"):
        Trace(time, waves)


def test_folded_distance():
    assert pi_table.folded(999.5 - 0.5) == pytest.approx(-1.0)
    assert pi_table.folded(-700.0) == pytest.approx(300.0)
    assert math.isclose(pi_table.folded(250.0), 250.0)


def test_boundaries_leave_one_axis_without_units():
    for code in BOUNDARIES:
        assert len(set(pi_table.pin_levels(code)[:16])) == 1
