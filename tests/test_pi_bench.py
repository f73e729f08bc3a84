"""The PI bench's segments measure a stand-in PI whose phases, duties, delay and power are known."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from benches import pi_bench, pi_table
from benches.pi_table import OUTPUTS, SimulationError
from tests import standin_pi as standin

ROOT = Path(__file__).resolve().parent.parent


def measure(folder, delay, tau, start=0):
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK_ROOT", str(standin.kit(folder / "kit")))
        patch.setenv("PDK", "sky130A")
        header, cells = standin.files(folder, delay, tau, start)
        return pi_table.measure(header, cells, folder / "run", settle=True)


@pytest.fixture(scope="module")
def quick(tmp_path_factory):
    return measure(tmp_path_factory.mktemp("quick"), "300p", "1p")


@pytest.fixture(scope="module")
def late(tmp_path_factory):
    return measure(tmp_path_factory.mktemp("late"), "1.17n", "1p")


@pytest.fixture(scope="module")
def slow(tmp_path_factory):
    return measure(tmp_path_factory.mktemp("slow"), "100p", "0.8n")


def test_table_follows_the_mixer(quick):
    for name in OUTPUTS:
        start = standin.expected(0)[0][name]
        for code in range(64):
            want = standin.expected(code)[0][name] - start
            got = quick["phase_ps"][name][code] - quick["phase_ps"][name][0]
            assert abs(standin.folded(got - want)) < 0.1, (name, code)
    assert quick["monotonic"]
    steps = [standin.folded(standin.expected(code + 1)[0]["clk_d"] - standin.expected(code)[0]["clk_d"])
             for code in range(64)]
    assert quick["step_max_ps"]["clk_d"] == pytest.approx(max(steps), abs=0.05)
    assert quick["step_min_ps"]["clk_d"] == pytest.approx(min(steps), abs=0.05)


def test_duty_at_every_code_and_over_ten_cycles(quick):
    for name in OUTPUTS:
        want = [standin.expected(code)[1][name] for code in range(64)]
        assert quick["duty_code_pct"][name] == pytest.approx(want, abs=0.01), name
        assert quick["duty_ten_pct"][name] == pytest.approx(standin.expected(0)[1][name], abs=0.01), name
    assert quick["duty_ten_pct"]["clk_d"] == pytest.approx(48.408, abs=0.01)
    assert quick["duty_pct"]["clk_d"] == pytest.approx(47.747, abs=0.01)


def test_power_is_the_pi_supply_alone(quick):
    assert quick["power_mw"] == pytest.approx(standin.LOAD_MW + standin.BIAS_MW, rel=1e-3)


def test_quick_mixer_is_settled_from_rest_and_after_every_change(quick):
    # within the solver's own scatter of a few hundredths of a picosecond
    assert quick["overlap_ps"] < 0.1
    assert quick["settle_ps"] < 0.1
    assert quick["hold_drift_ps"] < 0.1
    assert quick["unsettled_holds"] == 0
    assert quick["withheld"] == []


@pytest.mark.parametrize("run, delay", [("quick", 300.0), ("late", 1170.0)])
def test_own_delay_is_the_transport_delay(run, delay, request):
    # The stand-in's phase jumps at the pins' midpoint plus its transport delay, so the PI's own
    # delay is that delay whatever the wait for the next output edge; an edge spacing of about
    # 250 ps means that half or twice the gap between edges would be far off.
    result = request.getfixturevalue(run)
    assert result["pi_delay_ps"] == pytest.approx(delay, abs=10)
    assert 0 < result["register_delay_ps"] < 1000
    assert result["t_pi_ps"] == pytest.approx(result["pi_delay_ps"] + result["register_delay_ps"])


def test_late_mixer_reads_the_old_phase_a_nanosecond_on(late):
    # 1.17 ns after a change the outputs still show the old code, one step away
    assert late["settle_up_ps"] == pytest.approx(late["worst_step_max_ps"], abs=0.1)
    assert 9 < late["settle_down_ps"] < 21
    assert late["settle_ps"] == max(late["settle_up_ps"], late["settle_down_ps"])
    assert late["withheld"] == []


def test_slowly_moving_mixer_is_read_settled_at_five_ns(slow):
    # an RC of 0.8 ns leaves a third of a step 1 ns after a change and under 1 % of it at 5 ns
    for name in OUTPUTS:
        start = standin.expected(0)[0][name]
        for code in range(64):
            want = standin.expected(code)[0][name] - start
            got = slow["phase_ps"][name][code] - slow["phase_ps"][name][0]
            assert abs(standin.folded(got - want)) < 0.25, (name, code)
    assert 3 < slow["settle_up_ps"] < 8
    assert slow["hold_drift_ps"] < 0.25
    assert slow["overlap_ps"] < 0.25
    assert slow["withheld"] == []


def test_start_that_has_not_settled_withholds_the_table(tmp_path):
    result = measure(tmp_path, "300p", "1p", start=0.3)
    assert result["overlap_ps"] > 5
    assert len(result["withheld"]) == 1 and "after rest" in result["withheld"][0]
    with pytest.raises(SimulationError, match="after rest"):
        pi_table.checked(result)


def test_long_holds_that_still_move_withhold_the_table(tmp_path):
    result = measure(tmp_path, "100p", "2n")
    # every long hold after a single step; the holds after the jumps between passes are not judged
    assert result["unsettled_holds"] == 12 - (len(pi_table.BOUNDARIES) - pi_table.SEGMENTS)
    assert 0.5 < result["hold_drift_ps"] < 2
    assert any("long holds" in reason for reason in result["withheld"])
    assert result["settle_ps"] > 5


# The segments

def test_segments_make_every_step_up_once_and_read_each_boundary_twice():
    for settle in (False, True):
        segments = pi_table.plan(settle)
        assert len(segments) == pi_table.SEGMENTS
        walked = [(segment.first + n) % 64 for segment in segments for n in range(1, segment.steps + 1)]
        assert sorted(walked) == list(range(64))
        assert [segment.first for segment in segments] == \
            [segments[index - 1].last for index in range(len(segments))]
        lengths = {round(segment.stop_ns - segment.start_ns, 9) for segment in segments}
        assert len(lengths) == 1
    assert sorted(code for segment in pi_table.plan(True) for code in segment.passes) == [0, 16, 32, 48]
    for segment in pi_table.plan(True):
        assert segment.passes[0] == segment.last
    assert [segment.passes for segment in pi_table.plan(True, count=4)] == [(16,), (32,), (48,), (0,)]


def test_settling_pass_holds_above_at_and_below_each_sign_flip_code():
    for segment in pi_table.plan(True):
        changes = segment.changes()
        tail = changes[segment.steps:]
        assert [code for _, code in tail] == [(code + offset) % 64 for code in segment.passes
                                              for offset in (1, 0, -1)]
        assert all(later - earlier >= 12 for (earlier, _), (later, _) in zip(tail, tail[1:]))
        assert segment.stop_ns - tail[-1][0] >= 12
        walk = changes[:segment.steps]
        assert all(later - earlier >= 6 for (earlier, _), (later, _) in zip(walk, walk[1:]))


def test_changes_fall_at_every_offset_against_the_output_edges():
    # the outputs rise 250 ps apart and move 15.625 ps a code, so a change to code c meets the
    # edges of code c - 1 at (time - 15.625 (c - 1)) modulo 250 ps
    offsets = sorted(round(((time * 1000 - 15.625 * (code - 1)) % 250) / 3.90625, 6)
                     for segment in pi_table.plan() for time, code in segment.changes())
    assert offsets == list(range(64))


def test_segments_share_one_netlist():
    decks = [pi_table.segment_deck("header.spice", "cells.spice", segment)
             for segment in pi_table.plan(True)]
    circuits = {text[:text.index(".control")] for text in decks}
    assert len(circuits) == 1
    assert all("alter vdt0 pwl" in text for text in decks)


def test_segments_draw_the_same_mismatch_sample(tmp_path):
    (tmp_path / "header.sp").write_text(standin.HEADER + ".option seed=5\n")
    (tmp_path / "cells.sp").write_text(standin.cells("300p", "1p").replace(
        "rload vdd vss 1k", "rload vdd vss {1k*(1 + 0.2*agauss(0, 1, 1))}"))
    found = set()
    for segment in pi_table.plan(True)[:2]:
        text = pi_table.segment_deck(tmp_path / "header.sp", tmp_path / "cells.sp", segment)
        text = text[:text.index(".control")] + ".control\nop\nprint @r.xpi.rload[resistance]\n.endc\n.end\n"
        log = pi_table.run_ngspice(text, tmp_path / segment.name, "draw")
        found.add(float(re.search(r"^@r\.xpi\.rload\[resistance\] = (\S+)", log, re.M)[1]))
    assert len(found) == 1
    assert found != {1000.0}


# The command

def environment(folder, cells="cells.sp"):
    return {"SIGNOFF_HEADER": str(folder / "header.sp"), "SIGNOFF_NETLIST": str(folder / cells),
            "SIGNOFF_DIR": str(folder / "run")}


def test_command_prints_every_figure_that_rows_read(tmp_path, monkeypatch, capsys):
    standin.files(tmp_path, "300p", "1p")
    monkeypatch.setenv("PDK_ROOT", str(standin.kit(tmp_path / "kit")))
    monkeypatch.setenv("PDK", "sky130A")
    for name, value in environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    assert pi_bench.main() == 0
    printed = pi_table.figures(capsys.readouterr().out, [
        "monotonic", "step_min_ps", "step_max_ps", "duty_pct", "settle_ps", "duty_ten_pct", "t_pi_ps",
        "pi_delay_ps", "register_delay_ps", "power_mw", "overlap_ps", "unsettled_holds",
        *(f"{figure}_{name}" for figure in ("step_min_ps", "step_max_ps", "duty_pct", "duty_ten_pct")
          for name in OUTPUTS)])
    assert printed["duty_pct"] == pytest.approx(47.747, abs=0.01)
    # clk_d and clk_db lie equally far from 50 % over ten cycles, so either may be printed
    assert abs(printed["duty_ten_pct"] - 50) == pytest.approx(50 - 48.408, abs=0.01)
    assert printed["t_pi_ps"] == pytest.approx(printed["pi_delay_ps"] + printed["register_delay_ps"],
                                               abs=1e-3)
    assert printed["monotonic"] == 1


def test_command_withholds_the_table_and_fails(tmp_path, monkeypatch, capsys):
    standin.files(tmp_path, "300p", "1p", start=0.3)
    monkeypatch.setenv("PDK_ROOT", str(standin.kit(tmp_path / "kit")))
    monkeypatch.setenv("PDK", "sky130A")
    for name, value in environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    assert pi_bench.main() == 1
    out = capsys.readouterr().out
    assert "prints no table figure" in out
    pi_table.figures(out, ["settle_ps", "t_pi_ps", "overlap_ps"])
    for name in ("monotonic", "step_min_ps", "step_max_ps", "duty_pct"):
        with pytest.raises(SimulationError, match="missing"):
            pi_table.figures(out, [name])


def test_command_fails_on_a_failed_segment(tmp_path, monkeypatch, capsys):
    header, cells = standin.files(tmp_path, "300p", "1p")
    for name, value in environment(tmp_path).items():
        monkeypatch.setenv(name, value)

    def run_segment(header, cells, folder, segment):
        if segment.index == 1:
            raise SimulationError("ngspice exited with 1")
        return {}

    monkeypatch.setattr(pi_table, "run_segment", run_segment)
    monkeypatch.setattr(pi_table, "register_delay", lambda header, folder: {})
    assert pi_bench.main() == 1
    out = capsys.readouterr().out
    assert "ngspice exited with 1" in out
    assert " = " not in out


def test_command_exits_non_zero_when_ngspice_fails(tmp_path):
    standin.files(tmp_path, "300p", "1p")
    text = (tmp_path / "cells.sp").read_text()
    (tmp_path / "broken.sp").write_text(text[:text.index(".subckt pi ")])
    env = dict(os.environ, **environment(tmp_path, "broken.sp"), PDK_ROOT=str(standin.kit(tmp_path / "kit")),
               PDK="sky130A")
    done = subprocess.run([sys.executable, "-m", "benches.pi_bench"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "pi_bench:" in done.stdout
    assert not re.search(r"^\w+ = ", done.stdout, re.M)


def test_command_without_signoff_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "benches.pi_bench"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr


def test_printed_figures_are_the_tables(quick, capsys):
    pi_bench.report(quick)
    out = capsys.readouterr().out
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert len(names) == len(set(names))
    printed = pi_table.figures(out, names)
    for name in ("settle_ps", "overlap_ps", "t_pi_ps", "pi_delay_ps", "register_delay_ps", "power_mw"):
        assert printed[name] == pytest.approx(quick[name], rel=1e-5), name
    assert printed["step_min_ps"] == pytest.approx(quick["worst_step_min_ps"], rel=1e-5)
    assert printed["step_max_ps"] == pytest.approx(quick["worst_step_max_ps"], rel=1e-5)
    for name in OUTPUTS:
        assert printed[f"duty_pct_{name}"] == pytest.approx(quick["duty_pct"][name], rel=1e-5)
        assert printed[f"step_max_ps_{name}"] == pytest.approx(quick["step_max_ps"][name], rel=1e-5)
    assert abs(printed["duty_pct"] - 50) == pytest.approx(
        max(abs(duty - 50) for duty in quick["duty_pct"].values()), abs=1e-4)
