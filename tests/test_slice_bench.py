import dataclasses
import re
import threading
import time
from pathlib import Path

import pytest

from benches import pi_table, slice_bench
from model import gains, nominal
from model.corner import Corner


@pytest.fixture(scope="module")
def corner():
    return dataclasses.replace(nominal.nominal_corner(), demux_latency_ps=3000.0,
                               rtl_latency_ps=25800.0, t_pi_ps=400.0)


# Each bench makes its own block simulations

@pytest.mark.parametrize("mode", ["blocks", "lane"])
def test_each_bench_measures_in_its_own_folder(tmp_path, monkeypatch, mode):
    monkeypatch.chdir(tmp_path)
    seen = []

    def measure(header, cells, folder, vdd, name, temp):
        seen.append(Path(folder))
        raise pi_table.SimulationError("stop after the block simulations")

    monkeypatch.setattr(slice_bench, "measure_corner", measure)
    folder = tmp_path / "run" / mode
    with pytest.raises(pi_table.SimulationError):
        slice_bench.MODES[mode](tmp_path / "header", tmp_path / "cells", folder, 1.8, "tt", 25.0)
    assert seen == [folder]
    assert not (tmp_path / "build").exists()


def test_a_failed_block_drops_the_simulations_not_yet_started(tmp_path, monkeypatch):
    started = []

    def broken(*arguments):
        started.append("clock")
        raise pi_table.SimulationError("unknown subckt")

    def later(name):
        def job(*arguments):
            started.append(name)
            return {}
        return job

    monkeypatch.setattr(slice_bench, "WORKERS", 1)
    monkeypatch.setattr(slice_bench.term, "legs_for_corner", lambda *arguments: (8, 50.0))
    monkeypatch.setattr(slice_bench.term, "term_sweep", lambda *arguments: {"up_code": 32, "dn_code": 32})
    monkeypatch.setattr(slice_bench.clock_path, "clock_delays", broken)
    for module, name in ((slice_bench.demux_timing, "demux_timing"),
                         (slice_bench.slicer_timing, "slicer_timing"), (slice_bench.pulse, "pulse_responses"),
                         (slice_bench.replica, "replica_tables"), (slice_bench.latency, "rtl_latency_ps")):
        monkeypatch.setattr(module, name, later(name))
    table = [f"segment_{index}" for index in range(pi_table.SEGMENTS)] + ["register"]
    monkeypatch.setattr(pi_table, "jobs", lambda *arguments: {name: later(name) for name in table})
    with pytest.raises(pi_table.SimulationError, match="unknown subckt"):
        slice_bench.measure_corner(tmp_path / "header", tmp_path / "cells", tmp_path, 1.8, "tt", 25.0)
    assert started == table[:-1] + ["clock"]


def test_the_table_segments_run_side_by_side_first(tmp_path, monkeypatch):
    started, running, most = [], set(), [0]
    lock = threading.Lock()

    def job(name, result=None):
        def run(*arguments):
            with lock:
                started.append(name)
                running.add(name)
                most[0] = max(most[0], len(running))
            time.sleep(0.2)
            with lock:
                running.discard(name)
            if result is None:
                raise pi_table.SimulationError(f"{name} stops the bench")
            return result
        return run

    monkeypatch.setattr(slice_bench.term, "legs_for_corner", lambda *arguments: (8, 50.0))
    monkeypatch.setattr(slice_bench.term, "term_sweep", lambda *arguments: {"up_code": 32, "dn_code": 32})
    monkeypatch.setattr(slice_bench.clock_path, "clock_delays", job("clock"))
    for module, name in ((slice_bench.demux_timing, "demux_timing"),
                         (slice_bench.slicer_timing, "slicer_timing"), (slice_bench.pulse, "pulse_responses"),
                         (slice_bench.replica, "replica_tables"), (slice_bench.latency, "rtl_latency_ps")):
        monkeypatch.setattr(module, name, job(name, {}))
    table = [f"segment_{index}" for index in range(pi_table.SEGMENTS)] + ["register"]
    monkeypatch.setattr(pi_table, "jobs", lambda *arguments: {name: job(name, {}) for name in table})
    with pytest.raises(pi_table.SimulationError, match="clock stops"):
        slice_bench.measure_corner(tmp_path / "header", tmp_path / "cells", tmp_path, 1.8, "tt", 25.0)
    assert sorted(started[:pi_table.SEGMENTS]) == sorted(table[:-1])
    assert most[0] == pi_table.SEGMENTS


SHARING = re.compile(r"\bfcntl\b|\bflock\b|corner_runs|lru_cache|functools\.cache\b"
                     r"|\bshelve\b|\bpickle\b")


def test_no_bench_or_model_keeps_results_across_runs():
    paths = [path for folder in ("benches", "model") for path in Path(folder).rglob("*.py")]
    found = [f"{path}: {line.strip()}" for path in paths for line in path.read_text().splitlines()
             if SHARING.search(line)]
    assert not found


def test_no_bench_writes_gains():
    for path in [*Path("benches").rglob("*.py"), Path("tb/cocotb/on_model.py")]:
        text = path.read_text()
        assert "GAINS" not in text and "MOIRL_GAINS" not in text, path


# The PI's delay from its table run

def test_pi_delay_from_the_table():
    assert slice_bench.pi_delay_ps({"t_pi_ps": 412.5}) == 412.5


@pytest.mark.parametrize("table", [{}, {"t_pi_ps": None}, {"t_pi_ps": "fast"}, {"t_pi_ps": float("nan")},
                                   {"t_pi_ps": 0.0}, {"t_pi_ps": -20.0}, {"t_pi_ps": 9000.0}])
def test_pi_delay_refuses_a_missing_or_garbled_value(table):
    with pytest.raises(pi_table.SimulationError):
        slice_bench.pi_delay_ps(table)


# The loop at the reset gains

def test_model_figures_use_the_reset_gains_and_pi_delay(corner):
    figures = slice_bench.model_figures(corner)
    assert (figures["kp"], figures["ki"]) == gains.reset_gains()
    assert figures["pi_delay_ps"] == 400.0
    assert figures["latency_word_clocks"] == pytest.approx(3.6)
    assert figures["delay_word_clocks"] == pytest.approx(3.65)
    assert figures["phase_margin_deg"] == min(figures["phase_margin_ct_deg"],
                                              figures["phase_margin_dt_deg"])
    assert 0 < figures["tracking_error_ui"] < 0.5


def test_model_figures_fail_without_the_pi_delay(corner):
    with pytest.raises(ValueError):
        slice_bench.model_figures(dataclasses.replace(corner, t_pi_ps=float("nan")))


def test_model_figures_fail_on_garbled_reset_gains(corner, tmp_path, monkeypatch):
    (tmp_path / "rtl").mkdir()
    text = Path(gains.REGS).read_text()
    (tmp_path / gains.REGS).write_text(re.sub(r"(KiReset\s*=\s*)10'd\d+", r"\g<1>10'dx", text))
    monkeypatch.chdir(tmp_path)
    with pytest.raises(gains.GainsError):
        slice_bench.model_figures(corner)


def test_printed_loop_figures(corner, capsys):
    slice_bench.print_model(slice_bench.model_figures(corner))
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    for name in ("phase_margin_deg", "tracking_error_ui", "loop_step_ratio", "loop_zeta", "loop_wnT",
                 "loop_kp", "loop_ki", "loop_delay_word_clocks", "latency_word_clocks"):
        assert names.count(name) == 1, name


def test_the_corner_keeps_its_pi_delay(tmp_path, corner):
    corner.save(tmp_path / "corner.json")
    assert Corner.load(tmp_path / "corner.json").t_pi_ps == 400.0
