import math

import numpy as np
import pytest

from model import loop
from test_eye import make_corner

QUICK = {"words": 2048}


# Latency

def test_latency_from_the_shares_in_ps():
    assert loop.latency_word_clocks(3250.0, 25550.0) == pytest.approx(3.6)
    assert loop.latency_word_clocks(0.0, 8000.0) == pytest.approx(1.0)


@pytest.mark.parametrize("demux, rtl", [(-1.0, 8000.0), (3000.0, 0.0), (float("nan"), 8000.0)])
def test_latency_rejects_bad_shares(demux, rtl):
    with pytest.raises(ValueError):
        loop.latency_word_clocks(demux, rtl)


# First-order loop

@pytest.mark.parametrize("M", [0, 1, 3, 6])
@pytest.mark.parametrize("K", [0.01, 0.05, 0.2, 0.6])
def test_first_order_formula_matches_discrete_time_loop(K, M):
    assert loop.phase_margin_first_order(K, M) == pytest.approx(
        loop.phase_margin_first_order_dt(K, M), abs=1e-6)


@pytest.mark.parametrize("M", [1.5, 3.6, 5.24])
@pytest.mark.parametrize("K", [0.01, 0.05, 0.2])
def test_first_order_formula_at_a_real_latency(K, M):
    # The closed form takes the delay as pure; the word-averaged remainder departs from it only
    # where K is far above the loop's gains.
    assert loop.phase_margin_first_order(K, M) == pytest.approx(
        loop.phase_margin_first_order_dt(K, M), abs=0.25)


def test_first_order_known_value():
    # 90 deg less 2 (M + 0.5) arcsin(K / 2), typed in for K = 0.1 and M = 3
    assert loop.phase_margin_first_order(0.1, 3) == pytest.approx(69.938, abs=0.01)
    assert loop.phase_margin_first_order_dt(0.1, 3) == pytest.approx(69.938, abs=0.01)
    assert loop.phase_margin_first_order(0.1, 3.6) == pytest.approx(66.499, abs=0.01)


# Second-order loop with delay

def test_margin_at_six_words():
    assert loop.phase_margin_ct(1.6, 0.026, 6) == pytest.approx(53.3, abs=0.1)
    Kp, Ki = loop.gains_from_zeta(1.6, 0.026)
    assert loop.phase_margin_dt(Kp, Ki, 6) == pytest.approx(53.4, abs=0.1)


def test_margin_falls_with_delay_and_gain():
    assert loop.phase_margin_ct(1.6, 0.026, 8) < loop.phase_margin_ct(1.6, 0.026, 6) - 5
    Kp, Ki = loop.gains_from_zeta(1.6, 0.026)
    assert loop.phase_margin_dt(2 * Kp, 2 * Ki, 6) < loop.phase_margin_dt(Kp, Ki, 6) - 10


def test_discrete_margin_at_a_real_latency_lies_between_its_neighbours():
    Kp, Ki = loop.gains_from_zeta(1.4, 0.04)
    low, real, high = (loop.phase_margin_dt(Kp, Ki, M) for M in (3, 3.6, 4))
    assert high < real < low
    assert real == pytest.approx(low + 0.6 * (high - low), abs=0.1)


def _formula_error(M, zeta, wnT):
    Kp, Ki = loop.gains_from_zeta(zeta, wnT)
    return loop.phase_margin_ct(zeta, wnT, M) - loop.phase_margin_dt(Kp, Ki, M)


# Below wnT = 1/(5M) the formula holds within 3 deg for every latency from 1 to 8 word clocks at
# damping 0.5 to 2.5, with two misses: at one word clock and damping 0.5 it is 3.1 deg high, and at
# 1.5 word clocks and damping 2.5 it is 3.5 deg low. The discrete-time loop has the filter's
# integral path, one word clock behind the proportional path.
FRACTIONS = (0.1, 0.25, 0.5, 0.75, 0.999)

MISSES = {
    (1, 0.5): "at M = 1 and damping 0.5 the continuous-time formula is 3.1 deg high at wnT = 1/(5M)",
    (1.5, 2.5): "at M = 1.5 and damping 2.5 the continuous-time formula is 3.5 deg low at wnT = 1/(5M)",
}


def _formula_cases():
    for M in [1, 2, 3, 4, 5, 6, 7, 8, 1.5, 3.46, 3.96, 5.24]:
        for zeta in [0.5, 0.7, 1.0, 1.3, 1.6, 2.0, 2.5]:
            marks = [pytest.mark.xfail(strict=True, reason=MISSES[(M, zeta)])] if (M, zeta) in MISSES else []
            yield pytest.param(M, zeta, marks=marks, id=f"M{M}-zeta{zeta}")


@pytest.mark.parametrize("M, zeta", list(_formula_cases()))
def test_delay_formula_within_3_deg_below_one_fifth_of_1_over_M(M, zeta):
    for fraction in FRACTIONS:
        assert abs(_formula_error(M, zeta, fraction / (5 * M))) < 3.0


@pytest.mark.parametrize("M", [1, 2])
def test_delay_formula_error_grows_above_the_range(M):
    errors = [abs(_formula_error(M, 1.0, multiple / (5 * M))) for multiple in (1, 2, 3, 4)]
    assert errors == sorted(errors)
    assert errors[0] < 3.0
    assert errors[2] > 3.0


# Gains

def test_register_gains_rounding():
    # 0.0832 / 9.973 counts per step * 2^12 = 34.17, 0.000676 / 9.973 * 2^18 = 17.77
    assert loop.register_gains(0.0832, 0.000676) == (34, 18)


def test_register_gains_reject_swapped_or_oversized():
    with pytest.raises(ValueError):
        loop.register_gains(0.000676, 0.0832)
    with pytest.raises(ValueError):
        loop.register_gains(3.0, 0.000676)


def test_detector_gain():
    assert loop.DETECTOR_GAIN == pytest.approx(319.2, abs=0.1)
    assert loop.COUNTS_PER_STEP == pytest.approx(9.973, abs=0.001)


def test_choose_gains_are_the_largest_that_hold_the_margin():
    chosen = loop.choose_gains(6, 1.0, zeta=1.6)
    assert chosen["zeta"] == pytest.approx(1.6, abs=0.05)
    assert (chosen["kp"], chosen["ki"]) == (38, 21)
    pm_ct, pm_dt = loop.margins(chosen["kp"], chosen["ki"], 6)
    assert 50.0 <= min(pm_ct, pm_dt) < 51.0
    assert pm_ct == pytest.approx(chosen["phase_margin_ct_deg"])
    assert pm_dt == pytest.approx(chosen["phase_margin_dt_deg"])
    assert min(loop.margins(chosen["kp"] + 2, chosen["ki"] + 2, 6)) < 50.0


def test_choose_gains_holds_margin_at_the_largest_step():
    # Gains placed at the nominal step drop below 30 deg at a 30 ps step; the chosen ones keep 50
    ratio = 30.0 / loop.STEP_PS
    Kp, Ki = loop.gains_from_zeta(1.6, 0.026)
    zeta, wnT = loop.zeta_from_gains(ratio * Kp, ratio * Ki)
    assert loop.phase_margin_ct(zeta, wnT, 6) < 30.0
    chosen = loop.choose_gains(6, ratio)
    assert (chosen["kp"], chosen["ki"]) == (19, 11)
    pm_ct, pm_dt = loop.margins(chosen["kp"], chosen["ki"], 6, ratio)
    assert pm_ct >= 50.0 and pm_dt >= 50.0
    assert loop.margins(chosen["kp"], chosen["ki"], 6, 1.0)[0] > pm_ct


def test_choose_gains_refuses_an_impossible_target():
    with pytest.raises(ValueError):
        loop.choose_gains(6, 1.0, pm_min_deg=89.0)
    with pytest.raises(ValueError):
        loop.choose_gains(4, 1.0, zeta=0.3)


# Filter

def test_filter_takes_two_words_of_votes():
    # acc takes freq as it was before the word's update, which is 0 from reset
    state = loop.filter_step(loop.filter_reset(), 32, 35, 18)
    assert state == {"acc": 35 * 32, "freq": 18 * 32}
    state = loop.filter_step(loop.filter_reset(), -32, 35, 18)
    assert state == {"acc": (-35 * 32) % 2**18, "freq": -18 * 32}
    for count in (33, -33, 63, -64):
        with pytest.raises(ValueError):
            loop.filter_step(loop.filter_reset(), count, 35, 18)


# PI tables

def _table_with_one_step(step_ps, at=10):
    steps = np.full(64, (1000.0 - step_ps) / 63)
    steps[at] = step_ps
    return np.concatenate(([0.0], np.cumsum(steps)[:-1]))


def test_step_ratio_of_table():
    assert loop.step_ratio_of(np.arange(64) * loop.STEP_PS) == pytest.approx(1.0)
    assert loop.step_ratio_of(_table_with_one_step(30.0)) == pytest.approx(30.0 / loop.STEP_PS)


def test_step_ratio_counts_the_wrap():
    table = np.arange(64) * 15.0
    assert loop.step_ratio_of(table) == pytest.approx((1000 - 63 * 15.0) / loop.STEP_PS)


def test_folded_and_rotated_tables_unwrap():
    # the edge table by data code starts a quadrant in and is folded into one period
    table = np.mod(700.0 + np.roll(_table_with_one_step(25.0, at=50), -16), 1000.0)
    assert loop.step_ratio_of(table) == pytest.approx(25.0 / loop.STEP_PS)
    turn = loop.unwrapped(table)
    assert turn[0] == table[0]
    assert np.all(np.diff(turn) > 0)
    assert turn[-1] - turn[0] < 1000.0


@pytest.mark.parametrize("table", [np.arange(63) * 15.625, np.r_[np.arange(63) * 15.625, 980.0][::-1],
                                   np.r_[np.arange(63) * 15.625, np.nan]])
def test_step_ratio_rejects_bad_tables(table):
    with pytest.raises(ValueError):
        loop.step_ratio_of(table)


def test_pi_decode():
    assert loop.pi_decode(0) == (0, 0, 0)
    assert loop.pi_decode(5) == (0x1F, 0, 0)
    assert loop.pi_decode(15) == (0x7FFF, 0, 0)
    assert loop.pi_decode(16) == (0xFFFF, 1, 0)
    assert loop.pi_decode(17) == (0x7FFF, 1, 0)
    assert loop.pi_decode(32) == (0, 1, 1)
    assert loop.pi_decode(48) == (0xFFFF, 0, 1)
    assert loop.pi_decode(63) == (0x1, 0, 1)
    assert loop.edge_code(63) == 15


def test_decode_moves_one_unit_per_code():
    for code in range(64):
        therm, si, sq = loop.pi_decode(code)
        next_therm, next_si, next_sq = loop.pi_decode(code + 1)
        assert abs(bin(next_therm).count("1") - bin(therm).count("1")) == 1
        if (si, sq) != (next_si, next_sq):
            # a sign flips only on an axis that carries no units
            units = bin(next_therm).count("1")
            assert units in (0, 16)


def _edge_tables(skew_ps=0.0):
    rising = 700.0 + (np.arange(64) + 16) * loop.STEP_PS
    return {"clk_e": np.mod(rising, 1000.0), "clk_eb": np.mod(rising + 500.0 + skew_ps, 1000.0)}


def test_edge_samplers_share_one_turn():
    rows = loop._edge_sampler_phases(_edge_tables(skew_ps=12.0))
    assert rows[1] - rows[0] == pytest.approx(np.full(64, 12.0))
    rows = loop._edge_sampler_phases({"clk_e": _edge_tables()["clk_e"]})
    assert np.array_equal(rows[0], rows[1])


# Tracking

ONE_RUN = {"seeds": [1], "signs": [1]}


def test_tracking_error_at_six_words():
    found = loop.tracking_error(6, (35, 18))
    assert 0.06 < found["error_ui"] < 0.12
    assert found["seed"] in loop.SEEDS and found["sign"] in (1, -1)


def test_tracking_error_catches_a_factor_of_two_in_gain():
    assert loop.tracking_error(6, (70, 36), **ONE_RUN)["error_ui"] < 0.065
    assert loop.tracking_error(6, (17, 9), **ONE_RUN)["error_ui"] > 0.15


def test_tracking_without_ramp_is_one_step():
    assert loop.tracking_error(6, (35, 18), signs=[0])["error_ui"] == pytest.approx(1 / 32, abs=0.01)


def test_tracking_with_wrong_sign_diverges():
    assert loop.tracking_error(6, (-35, -18), words=512, **ONE_RUN)["error_ui"] > 0.5


def test_tracking_at_eight_words_misses_the_row():
    chosen = loop.register_gains(*loop.gains_from_zeta(1.2, 0.02))
    assert loop.tracking_error(8, chosen, **ONE_RUN)["error_ui"] > 0.15


def test_tracking_is_repeatable_and_seeds_stand_alone():
    alone = loop.tracking_runs(4, [(35, 18)], seeds=[3], signs=[-1], **QUICK)
    together = loop.tracking_runs(4, [(35, 18), (50, 40)], seeds=[1, 3], signs=[1, -1], **QUICK)
    assert together[0, 1, 1] == alone[0, 0, 0]
    assert together.shape == (2, 2, 2)


def test_tracking_grows_with_latency():
    errors = [loop.tracking_error(M, (50, 40), **QUICK)["error_ui"] for M in (1, 4, 8)]
    assert errors == sorted(errors)
    assert errors[2] > errors[0] + 0.02


def test_a_real_latency_sits_between_whole_ones():
    peaks = [loop.tracking_runs(M, [(60, 80)], **QUICK).max() for M in (3, 3.5, 4)]
    assert peaks[0] <= peaks[1] <= peaks[2]
    assert peaks[0] < peaks[2]


def test_edge_spread_raises_the_error():
    spread = np.linspace(-0.05, 0.05, 101)
    plain = loop.tracking_error(4, (35, 18), **QUICK)["error_ui"]
    wide = loop.tracking_error(4, (35, 18), edge_offsets_ui=spread, **QUICK)["error_ui"]
    assert wide > plain + 0.005


def test_a_large_edge_step_raises_the_error():
    coarse = np.mod(700.0 + np.roll(_table_with_one_step(60.0, at=20), -16), 1000.0)
    uniform = _edge_tables()
    plain = loop.tracking_error(4, (35, 18), uniform, **QUICK)["error_ui"]
    assert loop.tracking_error(4, (35, 18), {"clk_e": coarse}, **QUICK)["error_ui"] > plain + 0.01


@pytest.mark.parametrize("peaks, expected", [
    ([[0.10, 0.20], [0.15, 0.05]], (0.20, 1, -1)),
    ([[0.15, 0.05], [0.10, 0.20]], (0.20, 2, -1)),
    ([[0.30, 0.05], [0.10, 0.20]], (0.30, 1, 1)),
])
def test_worst_run_in_either_order(peaks, expected):
    assert loop.worst_run(peaks, seeds=[1, 2], signs=[1, -1]) == expected


def test_worst_run_rejects_a_short_or_broken_set():
    with pytest.raises(ValueError):
        loop.worst_run([[0.1, 0.2]], seeds=[1, 2], signs=[1, -1])
    with pytest.raises(ValueError):
        loop.worst_run([[0.1, math.nan], [0.1, 0.2]], seeds=[1, 2], signs=[1, -1])


# Loop delay

def test_loop_delay_adds_the_pi_delay_in_word_clocks():
    assert loop.loop_delay(3.6, 400.0) == pytest.approx(3.65)
    assert loop.loop_delay(4, 2000.0) == pytest.approx(4.25)


@pytest.mark.parametrize("M, t_pi", [(3.6, 0.0), (3.6, -50.0), (3.6, math.nan), (3.6, 8000.0),
                                     (math.nan, 400.0), (-1.0, 400.0)])
def test_loop_delay_rejects_a_missing_or_garbled_share(M, t_pi):
    with pytest.raises(ValueError):
        loop.loop_delay(M, t_pi)


def test_pi_delay_costs_f_wnT_of_margin_in_both_loops():
    # 2 ns at zeta 1.4 (F = 2.822), wnT 0.04: F wnT / 4 = 0.0282 rad = 1.62 deg less in the
    # formula, and the discrete loop, which sees the same quarter word, loses about as much
    zeta, wnT = 1.4, 0.04
    F = loop.crossover_ratio(zeta)
    cost = math.degrees(F * wnT * 0.25)
    assert cost == pytest.approx(1.617, abs=0.001)
    plain = loop.phase_margin_ct(zeta, wnT, loop.loop_delay(3.6, 1.0))
    slow = loop.phase_margin_ct(zeta, wnT, loop.loop_delay(3.6, 2001.0))
    assert plain - slow == pytest.approx(cost, abs=1e-6)
    Kp, Ki = loop.gains_from_zeta(zeta, wnT)
    dt_plain = loop.phase_margin_dt(Kp, Ki, loop.loop_delay(3.6, 1.0))
    dt_slow = loop.phase_margin_dt(Kp, Ki, loop.loop_delay(3.6, 2001.0))
    assert dt_plain - dt_slow == pytest.approx(cost, abs=0.2)


# Gains for a table

def test_best_gains_uniform():
    chosen, scan = loop.best_gains(4, **QUICK)
    assert chosen["step_ratio"] == 1.0
    assert min(chosen["phase_margin_ct_deg"], chosen["phase_margin_dt_deg"]) >= 50.0
    assert [row["design_zeta"] for row in scan] == list(loop.ZETAS)
    best = min(row["tracking_error_ui"] for row in scan)
    assert chosen["tracking_error_ui"] == best < 0.08
    assert chosen == scan[[row["tracking_error_ui"] for row in scan].index(best)]


def test_best_gains_take_the_edge_mixer_step():
    quiet = np.arange(64) * loop.STEP_PS
    rough = _table_with_one_step(30.0, at=33)
    from_edge, _ = loop.best_gains(4, {"clk_d": quiet, "clk_e": rough}, zetas=(1.4,), **QUICK)
    from_data, _ = loop.best_gains(4, {"clk_d": rough, "clk_e": quiet}, zetas=(1.4,), **QUICK)
    assert from_edge["step_ratio"] == pytest.approx(30.0 / loop.STEP_PS)
    assert from_data["step_ratio"] == pytest.approx(1.0)
    assert from_edge["kp"] < from_data["kp"]
    assert from_edge["phase_margin_dt_deg"] >= 50.0


def test_best_gains_refuse_an_impossible_target():
    with pytest.raises(ValueError):
        loop.best_gains(4, zetas=(0.3,), **QUICK)


# The loop at a corner with fixed gains

def test_loop_figures_with_fixed_gains():
    figures = loop.loop_figures((56, 43), 3.6, 400.0, **QUICK)
    assert (figures["kp"], figures["ki"]) == (56, 43)
    assert figures["delay_word_clocks"] == pytest.approx(3.65)
    assert figures["step_ratio"] == 1.0
    pm_ct, pm_dt = loop.margins(56, 43, 3.65)
    assert figures["phase_margin_ct_deg"] == pytest.approx(pm_ct)
    assert figures["phase_margin_deg"] == pytest.approx(min(pm_ct, pm_dt))
    zeta, wnT = loop.zeta_from_gains(*loop.open_loop_gains(56, 43))
    assert (figures["zeta"], figures["wnT"]) == pytest.approx((zeta, wnT))
    assert figures["tracking_error_ui"] == pytest.approx(
        loop.tracking_error(3.65, (56, 43), **QUICK)["error_ui"])
    assert figures["dither_ui"] == pytest.approx(1 / 32, abs=0.01)


def test_a_steeper_table_raises_the_gain_and_lowers_the_margin():
    # the same registers at a 2x step: zeta rises by sqrt(2), wnT by sqrt(2), and the margin falls
    uniform = loop.loop_figures((56, 43), 3.6, 400.0, **QUICK)
    steep = loop.loop_figures((56, 43), 3.6, 400.0, {"clk_e": _table_with_one_step(31.25)}, **QUICK)
    assert steep["step_ratio"] == pytest.approx(2.0)
    assert steep["zeta"] == pytest.approx(math.sqrt(2) * uniform["zeta"])
    assert steep["wnT"] == pytest.approx(math.sqrt(2) * uniform["wnT"])
    assert steep["phase_margin_deg"] < uniform["phase_margin_deg"] - 5


def test_loop_figures_see_the_pi_delay_in_both_loops():
    fast = loop.loop_figures((56, 43), 3.6, 100.0, **QUICK)
    slow = loop.loop_figures((56, 43), 3.6, 4100.0, **QUICK)
    assert slow["delay_word_clocks"] - fast["delay_word_clocks"] == pytest.approx(0.5)
    assert slow["phase_margin_ct_deg"] < fast["phase_margin_ct_deg"] - 2
    assert slow["phase_margin_dt_deg"] < fast["phase_margin_dt_deg"] - 2
    assert slow["tracking_error_ui"] > fast["tracking_error_ui"]


def test_loop_figures_from_a_corner_use_its_eye():
    corner = make_corner(main=0.5, post=0.1)
    corner.clock_rising_ps = _edge_tables()
    figures = loop.loop_figures((56, 43), 3.6, 400.0, corner, **QUICK)
    plain = loop.loop_figures((56, 43), 3.6, 400.0, corner.clock_rising_ps, **QUICK)
    assert figures["phase_margin_deg"] == plain["phase_margin_deg"]
    assert figures["tracking_error_ui"] != plain["tracking_error_ui"]
    assert figures["latency_word_clocks"] == 3.6


def test_corner_loop_takes_the_corner_latency_and_pi_delay():
    corner = make_corner(main=0.5, post=0.1)
    corner.clock_rising_ps = _edge_tables()
    corner.demux_latency_ps, corner.rtl_latency_ps, corner.t_pi_ps = 3000.0, 25800.0, 400.0
    figures = loop.corner_loop(corner, (56, 43), **QUICK)
    assert figures["latency_word_clocks"] == pytest.approx(3.6)
    assert figures["delay_word_clocks"] == pytest.approx(3.65)
    assert figures["pi_delay_ps"] == 400.0
    corner.t_pi_ps = math.nan
    with pytest.raises(ValueError):
        loop.corner_loop(corner, (56, 43), **QUICK)


@pytest.mark.parametrize("gains", [(0, 43), (56, 1024), (56,), (56.5, 43), "56,43", None])
def test_loop_figures_refuse_garbled_gains(gains):
    with pytest.raises(ValueError):
        loop.loop_figures(gains, 3.6, 400.0, **QUICK)


def test_loop_figures_reject_a_bare_table():
    with pytest.raises(TypeError):
        loop.loop_figures((56, 43), 4, 400.0, list(np.arange(64) * loop.STEP_PS))
