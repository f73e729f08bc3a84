import math

import numpy as np
import pytest

from model import loop


# First-order loop

@pytest.mark.parametrize("M", [0, 1, 3, 6])
@pytest.mark.parametrize("K", [0.01, 0.05, 0.2, 0.6])
def test_first_order_formula_matches_discrete_time_loop(K, M):
    assert loop.phase_margin_first_order(K, M) == pytest.approx(
        loop.phase_margin_first_order_dt(K, M), abs=1e-6)


def test_first_order_known_value():
    # 90 deg less 2 (M + 0.5) arcsin(K / 2), typed in for K = 0.1 and M = 3
    assert loop.phase_margin_first_order(0.1, 3) == pytest.approx(69.938, abs=0.01)
    assert loop.phase_margin_first_order_dt(0.1, 3) == pytest.approx(69.938, abs=0.01)


# Second-order loop with delay

def test_plan_point_margin():
    assert loop.phase_margin_ct(1.6, 0.026, 6) == pytest.approx(53.3, abs=0.1)
    Kp, Ki = loop.gains_from_zeta(1.6, 0.026)
    assert loop.phase_margin_dt(Kp, Ki, 6) == pytest.approx(53.2, abs=0.1)


def test_margin_falls_with_delay_and_gain():
    assert loop.phase_margin_ct(1.6, 0.026, 8) < loop.phase_margin_ct(1.6, 0.026, 6) - 5
    Kp, Ki = loop.gains_from_zeta(1.6, 0.026)
    assert loop.phase_margin_dt(2 * Kp, 2 * Ki, 6) < loop.phase_margin_dt(Kp, Ki, 6) - 10


def _formula_error(M, zeta, wnT):
    Kp, Ki = loop.gains_from_zeta(zeta, wnT)
    return loop.phase_margin_ct(zeta, wnT, M) - loop.phase_margin_dt(Kp, Ki, M)


@pytest.mark.parametrize("M", [2, 4, 6, 8])
@pytest.mark.parametrize("zeta", [0.5, 0.7, 1.0, 1.6, 2.5])
def test_delay_formula_within_3_deg_below_one_fifth_of_1_over_M(M, zeta):
    for fraction in (0.25, 0.5, 0.75, 0.999):
        assert abs(_formula_error(M, zeta, fraction / (5 * M))) < 3.0


@pytest.mark.parametrize("zeta", [0.5, 0.7, 1.0, 1.6])
def test_delay_formula_within_3_deg_at_one_word_of_delay(zeta):
    for fraction in (0.25, 0.5, 0.75, 0.999):
        assert abs(_formula_error(1, zeta, fraction / 5)) < 3.0


@pytest.mark.xfail(strict=True, reason="at M = 1 and high damping, Kp nears 1 and the "
                   "continuous-time formula is 5.6 deg high at wnT = 1/(5M)")
def test_delay_formula_within_3_deg_at_one_word_and_high_damping():
    assert abs(_formula_error(1, 2.5, 0.999 / 5)) < 3.0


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


def test_choose_gains_at_nominal_step_is_the_plan_point():
    chosen = loop.choose_gains(6, 1.0)
    assert chosen["zeta"] == pytest.approx(1.6)
    assert chosen["wnT"] == pytest.approx(0.02626, abs=0.0001)
    assert (chosen["kp"], chosen["ki"]) == (35, 18)
    pm_ct, pm_dt = loop.margins(chosen["kp"], chosen["ki"], 6)
    assert 52.0 < pm_ct < 54.0
    assert 52.0 < pm_dt < 54.0


def test_choose_gains_holds_margin_at_the_largest_step():
    # The plan's gains with a 30 ps step drop below 30 deg; the chosen ones keep 50
    ratio = 30.0 / loop.STEP_PS
    Kp, Ki = loop.gains_from_zeta(1.6, 0.026)
    zeta, wnT = loop.zeta_from_gains(ratio * Kp, ratio * Ki)
    assert loop.phase_margin_ct(zeta, wnT, 6) < 30.0
    chosen = loop.choose_gains(6, ratio)
    assert (chosen["kp"], chosen["ki"]) == (18, 9)
    pm_ct, pm_dt = loop.margins(chosen["kp"], chosen["ki"], 6, ratio)
    assert pm_ct > 50.0 and pm_dt > 50.0
    assert loop.margins(chosen["kp"], chosen["ki"], 6, 1.0)[0] > pm_ct


def test_choose_gains_refuses_an_impossible_target():
    with pytest.raises(ValueError):
        loop.choose_gains(6, 1.0, pm_target_deg=89.0)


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


@pytest.mark.parametrize("table", [np.arange(63) * 15.625, np.r_[np.arange(63) * 15.625, 980.0][::-1]])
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


# Tracking

def test_tracking_error_at_plan_point():
    error = loop.tracking_error(6, (35, 18), seed=1)
    assert 0.06 < error < 0.12


def test_tracking_error_catches_a_factor_of_two_in_gain():
    assert loop.tracking_error(6, (70, 36), seed=1) < 0.06
    assert loop.tracking_error(6, (17, 9), seed=1) > 0.15


def test_tracking_without_ramp_is_one_step():
    assert loop.tracking_error(6, (35, 18), seed=1, ramp_ppm=0) == pytest.approx(1 / 32, abs=0.01)


def test_tracking_with_wrong_sign_diverges():
    assert loop.tracking_error(6, (-35, -18), seed=1, words=512) > 0.5


def test_tracking_at_eight_words_misses_the_row():
    chosen = loop.register_gains(*loop.gains_from_zeta(1.2, 0.02))
    assert loop.tracking_error(8, chosen, seed=1) > 0.15


def test_tracking_is_repeatable():
    assert loop.tracking_error(6, (35, 18), seed=3) == loop.tracking_error(6, (35, 18), seed=3)


def test_loop_figures_uniform():
    figures = loop.loop_figures(6)
    assert figures["step_ratio"] == 1.0
    assert (figures["kp"], figures["ki"]) == (35, 18)
    assert figures["phase_margin_deg"] == pytest.approx(
        min(figures["phase_margin_ct_deg"], figures["phase_margin_dt_deg"]))
    assert figures["phase_margin_deg"] > 50.0
    assert 0.06 < figures["tracking_error_ui"] < 0.12


def test_loop_figures_take_the_margin_at_the_largest_step():
    figures = loop.loop_figures(6, _table_with_one_step(21.0, at=33))
    assert figures["step_ratio"] == pytest.approx(21.0 / loop.STEP_PS)
    assert figures["phase_margin_deg"] > 50.0
    assert figures["kp"] < 35
