import dataclasses

import numpy as np
import pytest

from benches import logic_on_model, rtl_bench
from model import nominal


def results_file(path, cases):
    """A cocotb results file with the given (name, outcome) cases; outcome pass, failure, error or skipped."""
    body = []
    for name, outcome in cases:
        inner = "" if outcome == "pass" else f"<{outcome} message='x' />"
        body.append(f"<testcase classname='cases' name='{name}' time='1.0'>{inner}</testcase>")
    path.write_text("<?xml version='1.0' encoding='utf-8'?><testsuites name='cocotb tests'>"
                    f"<testsuite name='cases' tests='{len(cases)}'>{''.join(body)}</testsuite></testsuites>")
    return path


# Results of the cocotb run

def test_case_results_in_both_orders(tmp_path):
    first = results_file(tmp_path / "a.xml", [("reset", "pass"), ("ramp", "failure"), ("freeze", "error")])
    expected = {"reset": True, "ramp": False, "freeze": False}
    assert rtl_bench.case_results(first, ["reset", "ramp", "freeze"]) == expected
    second = results_file(tmp_path / "b.xml", [("freeze", "pass"), ("ramp", "pass"), ("reset", "failure")])
    expected = {"reset": False, "ramp": True, "freeze": True}
    assert rtl_bench.case_results(second, ["reset", "ramp", "freeze"]) == expected


@pytest.mark.parametrize("cases", [
    [("reset", "pass")],                                   # a case is missing
    [("reset", "pass"), ("ramp", "skipped")],              # a case did not run
    [("reset", "pass"), ("ramp", "pass"), ("ramp", "pass")],  # a case twice
])
def test_case_results_refuse_an_incomplete_run(tmp_path, cases):
    with pytest.raises(rtl_bench.RunError):
        rtl_bench.case_results(results_file(tmp_path / "r.xml", cases), ["reset", "ramp"])


def test_case_results_refuse_a_garbled_or_missing_file(tmp_path):
    (tmp_path / "bad.xml").write_text("<testsuites><testsuite><testcase name='reset'>")
    with pytest.raises(rtl_bench.RunError):
        rtl_bench.case_results(tmp_path / "bad.xml", ["reset"])
    with pytest.raises(rtl_bench.RunError):
        rtl_bench.case_results(tmp_path / "none.xml", ["reset"])


def test_read_figures(tmp_path):
    path = tmp_path / "figures.jsonl"
    path.write_text('{"case": "training", "train_us": 6.3}\n{"case": "ramp", "peak_error_ui": 0.05}\n')
    assert rtl_bench.read_figures(path) == {"training": {"train_us": 6.3}, "ramp": {"peak_error_ui": 0.05}}


# The bench's figures

def test_main_prints_cases_and_failures(monkeypatch, capsys):
    verdicts = {"reset_test": True, "reset": True, "training": False, "ramp": True}
    monkeypatch.setattr(rtl_bench, "bench", lambda folder: (verdicts, {"training": {"train_us": 11.2}}))
    assert rtl_bench.main(["--folder", "unused"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "cases = 4" in lines and "failures = 1" in lines
    assert [line for line in lines if " = " in line] == ["cases = 4", "failures = 1"]


def test_main_prints_no_figure_when_the_run_cannot_be_made(monkeypatch, capsys):
    def broken(folder):
        raise rtl_bench.RunError("iverilog failed")

    monkeypatch.setattr(rtl_bench, "bench", broken)
    assert rtl_bench.main(["--folder", "unused"]) == 1
    assert " = " not in capsys.readouterr().out


# Training on a corner's model

def test_training_on_the_nominal_corner(tmp_path):
    corner = nominal.nominal_corner()
    result = logic_on_model.train(corner, tmp_path)
    assert result["trained"] and result["train_us"] < 10
    assert result["lock"] == 0xFFFF and not result["cal_fail"]
    assert abs(result["term_dn"] - 32) <= 1 and abs(result["term_up"] - 32) <= 1

    # wire 0 has no skew: its data sampler sits mid-eye, half a UI from the crossing (either
    # clk_d on even bits or on odd ones)
    crossing = nominal.channel_delay_ps(np.array(corner.pulse_victim)) + nominal.EDGE_PS / 2
    centre = crossing + 250 - corner.slicer_instant_ps - corner.clock_rising_ps["clk_d"][0]
    centres = [(centre + k * 500) % 1000 / (1000 / 64) for k in (0, 1)]
    assert min(abs((result["wire0_code"] - c + 32) % 64 - 32) for c in centres) <= 2, (result, centres)
    assert result["wire0_words"] == 64


def test_training_refuses_a_garbled_corner(tmp_path):
    corner = nominal.nominal_corner()
    with pytest.raises(rtl_bench.RunError):
        logic_on_model.train(dataclasses.replace(corner, pulse_victim=[]), tmp_path)
