import math
import re

import numpy as np
import pytest

from benches import lane, measure
from model import loop

VDD = 1.8
UNIT = lane.UNIT
DELAY = 0.37e-9
EDGE = 40e-12
# data samples land in the middle of the pad bits: bit n crosses at
# start + DELAY + EDGE / 2 + n UI, so clk_d rises at 0.64 ns + k ns
PHASE = (2e-9 + DELAY + EDGE / 2 + UNIT / 2) % 1e-9
JITTER = 40e-12
STEP = 1e-9 / 64
CURRENTS = {"vtx": -10e-3, "vrx": -20e-3, "vpi": -2e-3, "vck": -32e-3}


def setup_for_tests(**changes):
    return lane.LaneSetup(vdd=VDD, legs=8, term_up=33, term_dn=32, pi_code=15, **changes)


def clock_wave(time, first, duties, edge=20e-12):
    """A clock rising at first + k ns, high for duties[k] % of cycle k (the last duty repeats)."""
    count = int((time[-1] - first) / 1e-9) + 2
    points_t, points_v = [0.0], [0.0]
    for k in range(count):
        duty = duties[min(k, len(duties) - 1)]
        rise = first + k * 1e-9
        fall = rise + duty / 100 * 1e-9
        points_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    return np.interp(time, points_t, points_v)


def code_offset_at(setup, t):
    steps = setup.steps()
    offset = 0
    for step in steps:
        if t >= step.change:
            offset = step.offset
    return offset


def synthetic_run(setup, zero_steps, swap_edges=False, duties=None, flip=None):
    """The table of a lane run whose edge samplers cross the data edges at zero_steps from the
    code.

    Every transition has its own offset of up to +-JITTER, spread evenly, so the vote
    count falls linearly through zero_steps. swap_edges builds the words of a lane whose
    clk_e and clk_eb are swapped. flip lists data sample times whose bit is inverted.
    """
    duties = duties or {}
    sent = measure.prbs7(setup.bits)
    time = np.arange(0.0, setup.stop + 0.5e-9, 5e-12)
    table = {"time": time}
    pad = lane.nrz_pwl(sent, setup.start + DELAY, UNIT, EDGE, 0.6, 1.2)
    table["v(drx)"] = np.interp(time, *zip(*pad))
    table["v(vref)"] = np.full_like(time, 0.9)
    phases = {"clk_d": 0.0, "clk_e": 0.25e-9, "clk_db": 0.5e-9, "clk_eb": 0.75e-9}
    default = {"clk_d": [56, 54, 52.5, 51.4, 50.8, 50.3], "clk_db": [45, 47, 49.5, 50.2],
               "clk_e": [50.0], "clk_eb": [50.0]}
    for name, phase in phases.items():
        table[f"v({name})"] = clock_wave(time, PHASE + phase, duties.get(name, default[name]))

    # captures on every fourth clk_d edge from 8 ns on, clk250 rising 200 ps after it
    launch = PHASE + 8e-9 + 4e-9 * np.arange(int((time[-1] - PHASE - 8e-9) / 4e-9) + 1)
    clk250 = np.zeros_like(time)
    for at in launch:
        clk250[(time >= at + 0.2e-9) & (time < at + 2.2e-9)] = VDD
    table["v(clk250)"] = clk250

    first_centre = setup.start + DELAY + EDGE / 2 + UNIT / 2
    flipped = {int(round((t - first_centre) / UNIT)) for t in (flip or [])}

    def data_at(t):
        n = int(round((t - first_centre) / UNIT))
        return int(sent[n]) ^ (n in flipped)

    # transitions in turn take evenly spread offsets, so that even 16 bits vote in proportion
    ordinal = np.concatenate(([0], np.cumsum(sent[1:] != sent[:-1])))

    def edge_at(t):
        n = int(round((t - UNIT / 2 - first_centre) / UNIT))
        spread = JITTER * (2 * ((ordinal[n] * 0.6180339887) % 1.0) - 1)
        shift = (code_offset_at(setup, t) - zero_steps) * STEP + spread
        return int(sent[n + 1] if shift > 0 else sent[n])

    times = dict(lane.WORD_TIMES_NS)
    if swap_edges:
        times["e0"], times["e1"] = times["e1"], times["e0"]
    for slicer, offsets in times.items():
        sampled = data_at if slicer[0] == "d" else edge_at
        for q, offset in enumerate(offsets):
            column = np.zeros_like(time)
            for j, at in enumerate(launch):
                begin = launch[j - 1] + 0.7e-9 if j else 0.0
                column[time >= begin] = VDD * sampled(at - offset * 1e-9)
            table[f"v({slicer}q{q})"] = column
    for name, current in CURRENTS.items():
        table[f"i({name})"] = np.full_like(time, current)
    return table, sent


@pytest.fixture(scope="module")
def lane_run():
    setup = setup_for_tests()
    table, sent = synthetic_run(setup, 1.3)
    return setup, table, sent, lane.evaluate(setup, table)


# Codes

def test_pi_levels_match_the_logic_decode():
    for code in range(64):
        therm, sign_i, sign_q = lane.pi_levels(code)
        word, si, sq = loop.pi_decode(code)
        assert word == (1 << therm) - 1 and (si, sq) == (sign_i, sign_q)
        after = lane.pi_levels(code + 1)
        assert abs(after[0] - therm) == 1
        # a sign changes only where its axis is left with no unit
        if after[1] != sign_i:
            assert after[0] == 16
        if after[2] != sign_q:
            assert after[0] == 0


def pwl_level(line, at):
    """Value of a DC or PWL source line at time at."""
    match = re.search(r"pwl\((.*)\)", line)
    if not match:
        return float(line.split()[-1])
    values = [float(v) for v in match.group(1).split()]
    return float(np.interp(at, values[0::2], values[1::2]))


def test_code_pins_follow_the_steps():
    setup = setup_for_tests()
    steps = setup.steps()
    assert [step.code for step in steps] == [11, 13, 14, 15, 16, 17, 19]
    data, edge = lane.code_schedules(setup)
    data_lines = lane.code_sources("d", data, VDD, setup.code_edge)
    edge_lines = lane.code_sources("e", edge, VDD, setup.code_edge)
    assert len(data_lines) == len(edge_lines) == 18
    # the data code holds the logic's code; the edge code holds code + 16 through the compare
    # window and then steps at code + 16 + offset
    for when, code in ([(0.0, 15), (setup.settle, 15), (setup.window_stop - 1e-12, 15)]
                       + [(s.begin, s.code) for s in steps]):
        assert [pwl_level(line, when) > VDD / 2 for line in data_lines] == lane.pin_levels(15)
        levels = [pwl_level(line, when) > VDD / 2 for line in edge_lines]
        assert levels == lane.pin_levels((code + 16) % 64), when


def test_schedule_of_one_run():
    setup = setup_for_tests()
    assert setup.window_stop == pytest.approx(setup.settle + 127 * UNIT)
    steps = setup.steps()
    assert steps[0].change == pytest.approx(setup.window_stop)
    assert steps[-1].stop == pytest.approx(setup.steps_stop)
    for before, after in zip(steps, steps[1:]):
        assert after.change == pytest.approx(before.stop)
    for step in steps:
        assert step.begin - step.change == pytest.approx(setup.step_settle)
        assert step.stop - step.begin == pytest.approx(16 * UNIT)
    assert setup.steps_stop == pytest.approx(setup.window_stop
                                             + len(setup.step_offsets) * (1.5e-9 + 16 * UNIT))
    assert setup.stop == pytest.approx(setup.steps_stop + lane.READ_TAIL)
    assert setup.start + (setup.bits - 1) * UNIT >= setup.stop


def test_setup_refuses_bad_choices(tmp_path):
    setup_for_tests(step_offsets=(-2, 0, 2)).check()
    for offsets in ((2, 0, -2), (0, 2, 4), (-4, -2, 0), (-2, -2, 2)):
        with pytest.raises(measure.MeasureError):
            setup_for_tests(step_offsets=offsets).check()
    with pytest.raises(measure.MeasureError):
        setup_for_tests(step_bits=7).check()
    with pytest.raises(measure.MeasureError):
        setup_for_tests(settle=6e-9).check()
    with pytest.raises(measure.MeasureError):
        setup_for_tests(slice_netlist=tmp_path / "absent.sp").check()


def test_deck_holds_the_schedule(tmp_path):
    copy = tmp_path / "rx_slice.sp"
    copy.write_text(lane.ROOT.joinpath("blocks", "rx_slice.sp").read_text())
    setup = setup_for_tests(slice_netlist=copy)
    deck, data = lane.build_deck(setup, "header.spice", "cells.spice", tmp_path)
    text = deck.read_text()
    assert f".include {copy}" in text
    assert re.search(r"^\.tran \S+ (\S+)", text, re.M).group(1) == f"{setup.stop:.6e}"
    for probe in ("v(clk_d)", "v(clk_db)", "v(clk_e)", "v(clk_eb)", "v(e1q3)", "i(vck)"):
        assert probe in text
    assert np.array_equal(data, measure.prbs7(setup.bits))


def test_read_table_missing_garbled_and_short(tmp_path):
    with pytest.raises(measure.MeasureError):
        lane.read_table_single(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1e-12 nan\n")
    with pytest.raises(measure.MeasureError):
        lane.read_table_single(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n" + "".join(f"{n * 1e-12} 0.5\n" for n in range(200)))
    assert lane.read_table_single(short)["v(a)"].size == 200
    with pytest.raises(measure.MeasureError, match="before the run"):
        lane.read_table_single(short, stop=1e-9)


# Figures of a run

def test_bits_eye_and_energy_of_a_known_run(lane_run):
    setup, _, sent, result = lane_run
    figures = result["figures"]
    assert figures["bits_correct"] == 127 and figures["bits_compared"] == 127
    assert figures["eye_height_mv"] == pytest.approx(600, abs=5)
    assert figures["pad_delay_ps"] == pytest.approx(1e12 * (DELAY + EDGE / 2), abs=20)
    assert figures["sample_phase_ui"] == pytest.approx(0.5, abs=0.05)
    assert figures["energy_tx_pj"] == pytest.approx(9.0, rel=1e-3)
    assert figures["energy_rx_pj"] == pytest.approx(18.0, rel=1e-3)
    assert figures["energy_clock_wires_pj"] == pytest.approx(1.8, rel=1e-3)
    assert figures["energy_pj_per_bit"] == pytest.approx(9.0 + 18.0 + 1.8 + 1.8, rel=1e-3)

    # the window handed to the model is the pad bits under the compared samples
    first_sample = setup.settle + (PHASE - setup.settle) % 0.5e-9
    first_bit = int(round((first_sample - setup.start - DELAY - EDGE / 2 - UNIT / 2) / UNIT))
    assert (result["first_bit"], result["last_bit"]) == (first_bit, first_bit + 127)
    assert result["pad_delay_s"] == pytest.approx(1e-12 * figures["pad_delay_ps"])
    assert np.array_equal(result["victim_bits"], sent)
    assert [list(b) for b in result["neighbour_bits"]] == [
        list(measure.prbs7(setup.bits, seed)) for seed in setup.neighbour_seeds]


def test_clock_figures_of_a_known_run(lane_run):
    _, _, _, result = lane_run
    figures = result["figures"]
    assert figures["settle_clk_d_ns"] == pytest.approx(PHASE * 1e9 + 4, abs=0.01)
    assert figures["settle_clk_db_ns"] == pytest.approx(PHASE * 1e9 + 0.5 + 2, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(figures["settle_clk_d_ns"])
    assert figures["duty_clk_d_pct"] == pytest.approx(50.3, abs=0.05)
    assert figures["duty_clk_db_pct"] == pytest.approx(50.2, abs=0.05)


def test_votes_find_the_lane_zero(lane_run):
    _, _, _, result = lane_run
    figures = result["figures"]
    assert figures["vote_sign_ok"] == 1
    assert figures["vote_zero_steps"] == pytest.approx(1.3, abs=0.35)
    assert figures["votes_code_minus_4"] > 0 > figures["votes_code_plus_4"]
    assert figures["votes_code_minus_4"] == figures["transitions_code_minus_4"]
    assert figures["votes_code"] > 0 > figures["votes_code_plus_2"]
    assert min(figures[f"transitions_code_{side}_2"] for side in ("minus", "plus")) > 5


def test_votes_find_a_zero_below_the_code():
    setup = setup_for_tests()
    table, _ = synthetic_run(setup, -2.5)
    figures = lane.evaluate(setup, table)["figures"]
    assert figures["vote_sign_ok"] == 1
    assert figures["vote_zero_steps"] == pytest.approx(-2.5, abs=0.35)


def test_swapped_edge_clocks_fail_the_votes():
    setup = setup_for_tests()
    table, _ = synthetic_run(setup, 1.3, swap_edges=True)
    figures = lane.evaluate(setup, table)["figures"]
    assert figures["bits_correct"] == 127
    assert figures["vote_sign_ok"] == 0


def test_wrong_bit_in_the_window_is_counted():
    setup = setup_for_tests()
    flip = setup.settle + (PHASE - setup.settle) % 0.5e-9 + 40 * UNIT
    table, _ = synthetic_run(setup, 1.3, flip=[flip])
    assert lane.evaluate(setup, table)["figures"]["bits_correct"] == 126


# Settle rule

@pytest.mark.parametrize("late", ["clk_d", "clk_db"])
def test_late_clock_fails_the_settle_rule(late):
    setup = setup_for_tests()
    # one cycle outside the window 3 ns after the planned settle time
    duties = [50.2] * 200
    duties[int(setup.settle / 1e-9) + 3] = 51.5
    table, _ = synthetic_run(setup, 1.3, duties={late: duties})
    clocks = lane.clock_report(setup, table)
    with pytest.raises(lane.SettleError) as caught:
        lane.judge_settle(setup, clocks)
    message = str(caught.value)
    other = "clk_db" if late == "clk_d" else "clk_d"
    assert f"{late} settles at" in message and f"{other} settles" not in message
    assert caught.value.figures[f"settle_{late}_ns"] > setup.settle * 1e9


def test_clock_that_never_settles_fails_the_rule():
    setup = setup_for_tests()
    table, _ = synthetic_run(setup, 1.3, duties={"clk_db": [51.3]})
    clocks = lane.clock_report(setup, table)
    with pytest.raises(lane.SettleError, match="clk_db never settles") as caught:
        lane.judge_settle(setup, clocks)
    assert "settle_ns" not in caught.value.figures
    assert caught.value.figures["duty_clk_db_pct"] == pytest.approx(51.3, abs=0.05)


def test_settled_clocks_pass_the_rule(lane_run):
    setup, table, _, _ = lane_run
    lane.judge_settle(setup, lane.clock_report(setup, table))


def test_planned_settle_follows_the_clock_path():
    assert lane.planned_settle(21.1) == pytest.approx(34e-9)
    assert lane.planned_settle(34.52) == pytest.approx(47e-9)
    assert lane.planned_settle(19.7, margin_ns=0) == pytest.approx(20e-9)
    for unsettled in (None, math.nan, 0.0, -3.0):
        with pytest.raises(measure.MeasureError, match="did not settle"):
            lane.planned_settle(unsettled)
