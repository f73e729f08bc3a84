"""The extracted PI's make target reads the bench's static duty once, and refuses a log without it."""

import pytest

from benches import pi_extracted
from benches.pi_table import SimulationError


def test_static_duty_is_read(tmp_path):
    (tmp_path / "pi.log").write_text("duty_static_pct_clk_d = 50.1\nduty_worst_pct = 50.4022\n")
    assert pi_extracted.static_duty(tmp_path) == pytest.approx(50.4022)


@pytest.mark.parametrize("text", ["measures_failed = 0\n", "duty_worst_pct = 50\nduty_worst_pct = 51\n"])
def test_missing_or_repeated_duty_fails(tmp_path, text):
    (tmp_path / "pi.log").write_text(text)
    with pytest.raises(SimulationError):
        pi_extracted.static_duty(tmp_path)


def test_missing_netlist_fails(tmp_path, capsys):
    assert pi_extracted.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
    assert "signoff extract" in capsys.readouterr().err


def test_transient_is_the_largest_wrapped_distance(tmp_path):
    settled = {output: [10.0] * 64 for output in ("clk_d", "clk_db", "clk_e", "clk_eb")}
    settled["clk_e"][5] = 995.0
    rows = [f"pi_early {code} 10 10 {3.0 if code == 5 else 10} 10" for code in range(64)]
    (tmp_path / "pi.log").write_text("\n".join(rows) + "\n")
    assert pi_extracted.transient(tmp_path, {"phase_ps": settled}) == pytest.approx(8.0)


def test_transient_needs_every_code(tmp_path):
    (tmp_path / "pi.log").write_text("pi_early 0 1 2 3 4\n")
    with pytest.raises(SimulationError):
        pi_extracted.transient(tmp_path, {"phase_ps": {}})
