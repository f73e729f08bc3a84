import re

import pytest

from model import icarus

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
