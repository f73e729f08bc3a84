import dataclasses
import re

import numpy as np
import pytest

from model import icarus
from model.nominal import half_ohm, nominal_corner
from model.plant import calibrate, reference_corner

SOURCES = ["rtl/term_cal.sv", "tb/tb_term_cal.sv"]
CASE = re.compile(r"^case (\d+) done (\d) words (\d+) term_dn (\d+) term_up (\d+) "
                  r"trips (\d+) (\d+) (\d+) (\d+) busy (\d)$", re.MULTILINE)

# Decisions of a calibration in range: two steps, two searches each, 6 approximations and 2 checks
DECISIONS = 2 * 2 * (6 + 2)


def dn_ohm(code):
    return 7400.0 / (42.0 + code)


def crossing_dn(reference_ohm):
    """Real code at which the bench's pull-down replica equals the reference."""
    return 7400.0 / reference_ohm - 42.0


def crossing_up(term_dn):
    """Real code at which the bench's pull-up replica (base 40) equals the pull-down at term_dn."""
    return 7400.0 / dn_ohm(term_dn) - 40.0


def run_cases(build_dir, cases, sources=SOURCES):
    build_dir.mkdir(parents=True, exist_ok=True)
    path = build_dir / "cases.txt"
    path.write_text("".join(f"{ohm} {mv} {settle}\n" for ohm, mv, settle in cases))
    output = icarus.run(build_dir, sources, [f"+cases={path}"])
    rows = [tuple(int(x) for x in row[1:]) for row in CASE.findall(output)]
    assert len(rows) == len(cases) and f"cases = {len(cases)}" in output
    return [dict(zip(("done", "words", "term_dn", "term_up", "dn", "dn_swapped", "up", "up_swapped", "busy"), row))
            for row in rows]


IN_RANGE = [(ohm, mv, 2) for ohm in (80.0, 92.0, 100.0, 113.0, 130.0, 150.0) for mv in (-24.0, -7.0, 0.0, 24.0)]


def test_codes_in_range_within_one_code(tmp_path):
    results = run_cases(tmp_path, IN_RANGE)
    for (ohm, mv, _), result in zip(IN_RANGE, results):
        assert result["done"] == 1 and result["busy"] == 0
        assert result["words"] == DECISIONS * 5 + 1
        assert abs(result["term_dn"] - crossing_dn(ohm)) <= 1.0, (ohm, mv, result)
        assert abs(result["term_up"] - crossing_up(result["term_dn"])) <= 1.0, (ohm, mv, result)
        # the offset pulls the two trips apart, straight above swapped for a positive offset on
        # the falling pin and below it on the rising node
        if mv > 0:
            assert result["dn"] > result["dn_swapped"] and result["up"] < result["up_swapped"]
        if mv < 0:
            assert result["dn"] < result["dn_swapped"] and result["up"] > result["up_swapped"]


def test_offset_cancels(tmp_path):
    # the same reference with opposite offsets gives the same codes
    cases = [(105.0, 24.0, 2), (105.0, -24.0, 2), (105.0, 0.0, 2)]
    results = run_cases(tmp_path, cases)
    assert len({(r["term_dn"], r["term_up"]) for r in results}) == 1


def test_settle_time_sets_the_decision_rate(tmp_path):
    results = run_cases(tmp_path, [(100.0, 0.0, 2), (100.0, 0.0, 6), (100.0, 0.0, 1)])
    assert [r["words"] for r in results] == [DECISIONS * 5 + 1, DECISIONS * 9 + 1, DECISIONS * 4 + 1]
    assert len({(r["term_dn"], r["term_up"]) for r in results}) == 1


@pytest.mark.parametrize("ohm, end_code", [(60.0, 63), (68.0, 63), (200.0, 0), (185.0, 0)])
def test_out_of_range_stays_at_the_end_code(tmp_path, ohm, end_code):
    result, = run_cases(tmp_path, [(ohm, 0.0, 2)])
    assert result["done"] == 0 and result["busy"] == 0
    assert result["term_dn"] == end_code
    assert result["term_up"] == 32


def test_unaveraged_copy_misses_with_an_offset(tmp_path):
    # Deliberate test bug: a copy of term_cal that keeps the swapped trip and drops the straight
    # one. The bench's codes must then miss by more than one code at 24 mV.
    text = (icarus.ROOT / "rtl/term_cal.sv").read_text()
    line = "    assign trip_sum = 7'(first_trip) + 7'(trip) - 7'd1;"
    assert text.count(line) == 1
    text = text.replace(line, "    assign trip_sum = 7'(trip) + 7'(trip);")
    copy = tmp_path / "term_cal_unaveraged.sv"
    copy.write_text(text)
    results = run_cases(tmp_path / "build", [(100.0, 24.0, 2), (100.0, -24.0, 2)],
                        [str(copy), "tb/tb_term_cal.sv"])
    assert all(abs(r["term_dn"] - crossing_dn(100.0)) > 1.0 for r in results)


# term_cal against the model's search, on the plant's replica tables

TABLES_BENCH = ["rtl/term_cal.sv", "tb/tb_term_cal_tables.sv"]
DECISION = re.compile(r"^case (\d+) decision (\d) (\d) (\d+) (\d)$", re.MULTILINE)
RESULT = re.compile(r"^case (\d+) result done (\d) term_dn (\d+) term_up (\d+) trips (\d+) (\d+) (\d+) (\d+)$",
                    re.MULTILINE)


def weak_pull_up_corner():
    """The nominal corner with a pull-up half of base 40 against the pull-down's 42, so step two differs."""
    corner = nominal_corner()
    down = half_ohm(np.arange(64))
    up = 7400.0 / (40.0 + np.arange(64))
    node = 1.8 * down[:, None] / (up[None, :] + down[:, None])
    return dataclasses.replace(corner, name="weak pull-up", replica_node_v=node.tolist())


def run_tables(build_dir, corner, cases, sources=TABLES_BENCH):
    """term_cal on the corner's replica: cases of (reference in ohm, offset in mV, settle)."""
    lines = [f"{float(corner.vdd)!r} {float(corner.replica_vref_v)!r}"]
    lines += [" ".join(repr(float(value)) for value in row) for row in corner.replica_node_v]
    for reference, offset, settle in cases:
        pin = reference_corner(corner, reference).replica_pin_v
        lines += [f"{float(offset)!r} {settle}", " ".join(repr(float(value)) for value in pin)]
    build_dir.mkdir(parents=True, exist_ok=True)
    path = build_dir / "tables.txt"
    path.write_text("\n".join(lines) + "\n")
    output = icarus.run(build_dir, sources, [f"+tables={path}"])
    results = RESULT.findall(output)
    assert [int(row[0]) for row in results] == list(range(len(cases))) and f"cases = {len(cases)}" in output
    runs = []
    for number, done, term_dn, term_up, *trips in results:
        decisions = [tuple(int(x) for x in row[1:]) for row in DECISION.findall(output) if row[0] == number]
        runs.append({"decisions": decisions, "done": bool(int(done)), "term_dn": int(term_dn),
                     "term_up": int(term_up), "trips": tuple(int(trip) for trip in trips)})
    return runs


def same_search(model, logic):
    """The logic took the model's decisions in order, then repeated the last while it could not end."""
    count = len(model.decisions)
    extra = logic["decisions"][count:]
    return (logic["decisions"][:count] == model.decisions
            and (not extra if model.done else len(extra) > 0 and set(extra) == {model.decisions[-1]})
            and logic["done"] == model.done
            and (logic["term_dn"], logic["term_up"]) == (model.term_dn, model.term_up)
            and logic["trips"] == tuple(trip or 0 for trip in model.trips))


REFERENCES = (70.0, 74.8, 88.0, 100.0, 121.0, 150.0, 165.0, 168.0, 190.0)


@pytest.mark.parametrize("corner", [nominal_corner(), weak_pull_up_corner()], ids=["nominal", "weak_pull_up"])
def test_model_search_follows_term_cal(tmp_path, corner):
    cases = [(reference, offset, 2) for reference in REFERENCES for offset in (24.0, -24.0)]
    cases += [(100.0, 11.0, 0), (121.0, -5.0, 5)]
    runs = run_tables(tmp_path, corner, cases)
    outcomes = set()
    for (reference, offset, _), logic in zip(cases, runs):
        model = calibrate(reference_corner(corner, reference), offset)
        assert same_search(model, logic), (reference, offset, model, logic)
        outcomes.add(model.done)
    assert outcomes == {True, False}


def test_search_that_rounds_up_does_not_match(tmp_path):
    # Deliberate test bug: term_cal rounding its average up, as the model's search once did. The
    # second step then runs one code higher and the comparison must see it.
    text = (icarus.ROOT / "rtl/term_cal.sv").read_text()
    line = "    assign trip_sum = 7'(first_trip) + 7'(trip) - 7'd1;"
    assert text.count(line) == 1
    copy = tmp_path / "term_cal_rounded_up.sv"
    copy.write_text(text.replace(line, "    assign trip_sum = 7'(first_trip) + 7'(trip) + 7'd1;"))
    corner = nominal_corner()
    cases = [(100.0, 24.0, 2), (88.0, -24.0, 2)]
    runs = run_tables(tmp_path / "build", corner, cases, [str(copy), "tb/tb_term_cal_tables.sv"])
    for (reference, offset, _), logic in zip(cases, runs):
        assert not same_search(calibrate(reference_corner(corner, reference), offset), logic)


def test_garbled_tables_fail(tmp_path):
    (tmp_path / "tables.txt").write_text("1.8 0.9\n0.5 0.5\n")
    with pytest.raises(icarus.BenchError):
        icarus.run(tmp_path, TABLES_BENCH, [f"+tables={tmp_path / 'tables.txt'}"])
