import json

import numpy as np
import pytest

from model import budget
from model.corner import Corner, CornerError
from model.eye import EyeError
from test_eye import LOW, make_corner

CODES = np.arange(64)
STEP = 1000.0 / 64


def with_clocks(corner, edge_shift=0.0, db_shift=0.0, duty=None):
    start = 700.0
    corner.clock_rising_ps = {
        "clk_d": list(start + CODES * STEP),
        "clk_db": list(start + 500 + db_shift + CODES * STEP),
        "clk_e": list(start + 250 + edge_shift + CODES * STEP),
        "clk_eb": list(start + 750 + edge_shift + db_shift + CODES * STEP),
    }
    corner.clock_duty_pct = {name: 50.0 for name in corner.clock_rising_ps}
    corner.clock_duty_pct.update(duty or {})
    corner.slicer_offset_3sigma_mv = 24.0
    return corner


def test_error_rate_factor():
    assert budget.Q == pytest.approx(7.034, abs=0.001)


def test_margins_of_a_clean_eye():
    corner = with_clocks(make_corner(main=0.5, post=0.0, vref=LOW + 0.25))
    found = budget.margins(corner)
    assert found["eye_threshold_mv"] == pytest.approx(500.0, abs=0.01)
    assert found["budget_noise_mv"] == pytest.approx(35.17, abs=0.01)
    expected = 500 - 2 * (20 + 24 + 20 + 35.17)
    assert found["voltage_budget_margin_mv"] == pytest.approx(expected, abs=0.02)
    assert found["budget_random_jitter_ui"] == pytest.approx(0.1407, abs=0.0001)
    assert found["budget_pi_inl_ui"] == pytest.approx(0.0, abs=1e-9)
    assert found["budget_duty_skew_ui"] == pytest.approx(0.0, abs=1e-9)
    assert found["eye_width_ui"] == pytest.approx(1.0, abs=0.002)
    assert found["timing_budget_margin_ui"] == pytest.approx(
        1.0 - 2 * (0.1407 + 0.01 + 0.03 + 0.02), abs=0.003)


def test_vref_off_centre_costs_twice_its_offset():
    centred = budget.margins(with_clocks(make_corner(main=0.5, post=0.0, vref=LOW + 0.25)))
    low = budget.margins(with_clocks(make_corner(main=0.5, post=0.0, vref=LOW + 0.2)))
    lost = centred["voltage_budget_margin_mv"] - low["voltage_budget_margin_mv"]
    assert lost == pytest.approx(100.0, abs=0.01)
    assert low["eye_height_mv"] == pytest.approx(500.0, abs=0.01)


def test_dither_from_the_loop_model():
    corner = with_clocks(make_corner(main=0.5, post=0.0, vref=LOW + 0.25))
    assert (budget.margins(corner, dither_ui=0.05)["timing_budget_margin_ui"]
            == pytest.approx(budget.margins(corner)["timing_budget_margin_ui"] - 0.04, abs=1e-9))


def test_pi_spacing_counts_the_edge_offset_and_a_swap():
    corner = with_clocks(make_corner(), edge_shift=8.0)
    assert budget.pi_spacing_ui(corner) == pytest.approx(8.0 / 500, abs=1e-9)
    corner.clock_rising_ps["clk_e"] = corner.clock_rising_ps["clk_d"]
    assert budget.pi_spacing_ui(corner) == pytest.approx(0.5, abs=1e-9)


def test_pi_spacing_of_folded_tables():
    corner = with_clocks(make_corner(), edge_shift=-6.0)
    folded = {name: list(np.mod(table, 1000.0)) for name, table in corner.clock_rising_ps.items()}
    corner.clock_rising_ps = folded
    assert budget.pi_spacing_ui(corner) == pytest.approx(6.0 / 500, abs=1e-9)
    assert budget.clock_skew_ui(corner) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("db_shift, duty, expected_ps", [
    (15.0, {"clk_e": 49.0}, 15.0),
    (-5.0, {"clk_eb": 52.0}, 20.0),
])
def test_skew_and_duty_take_the_larger(db_shift, duty, expected_ps):
    corner = with_clocks(make_corner(), db_shift=db_shift, duty=duty)
    assert budget.clock_skew_ui(corner) == pytest.approx(expected_ps / 500, abs=1e-9)


def test_missing_tables_fail():
    corner = with_clocks(make_corner())
    del corner.clock_rising_ps["clk_eb"]
    with pytest.raises(budget.BudgetError):
        budget.margins(corner)
    corner = with_clocks(make_corner())
    corner.clock_rising_ps["clk_d"] = corner.clock_rising_ps["clk_d"][:40]
    with pytest.raises(budget.BudgetError):
        budget.pi_spacing_ui(corner)
    corner = with_clocks(make_corner())
    del corner.clock_duty_pct["clk_db"]
    with pytest.raises(budget.BudgetError):
        budget.clock_skew_ui(corner)


def test_main_prints_margins(tmp_path, capsys):
    path = tmp_path / "corner.json"
    with_clocks(make_corner(main=0.5, post=0.0, vref=LOW + 0.25)).save(path)
    assert budget.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["voltage_budget_margin_mv"]) == pytest.approx(301.66, abs=0.02)
    assert "timing_margin_ui" not in printed


def test_main_fails_on_a_garbled_or_missing_corner(tmp_path):
    path = tmp_path / "corner.json"
    path.write_text(json.dumps({"name": "x", "vdd": 1.8}))
    with pytest.raises(CornerError):
        budget.main([str(path)])
    with pytest.raises(CornerError):
        budget.main([str(tmp_path / "missing.json")])
    Corner(name="empty", vdd=1.8, temp=25.0).save(path)
    with pytest.raises(EyeError):
        budget.main([str(path)])
