"""benches/crossings.toml: the blocks' benches at the crossings of the specification's ranges,
held to the same rows as the sign-off, outside CI."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = tomllib.loads((ROOT / "benches" / "crossings.toml").read_text())
LIMITS = tomllib.loads((ROOT / "signoff" / "moirl.limits.toml").read_text())
SIGNOFF = tomllib.loads((ROOT / "signoff" / "moirl.toml").read_text())

# the specification's ranges: 1.8 V +-5 %, -40 to 125 C
VDD = (1.71, 1.89)
TEMP = (-40, 125)


def corners(config):
    return {corner["name"]: corner for corner in config["corner"]}


def rows(config):
    return {row["name"]: row for row in config.get("spec", [])}


def test_the_crossings_and_the_passives_against_the_transistors():
    found = {name: (c["process"], c["temp"], c["vdd"], c["res"], c["cap"])
             for name, c in corners(CROSSINGS).items()}
    assert found == {
        "ss_n40C_1v71": ("ss", -40, 1.71, "high", "high"),
        "ff_125C_1v71": ("ff", 125, 1.71, "low", "low"),
        "ss_125C_1v71_rc_low": ("ss", 125, 1.71, "low", "low"),
        "ff_n40C_1v89_rc_high": ("ff", -40, 1.89, "high", "high"),
    }


def test_every_point_lies_in_the_ranges_and_none_is_a_signoff_corner():
    signoff = {(c["process"], c["temp"], c["vdd"], c.get("res"), c.get("cap"))
               for c in LIMITS["corner"]}
    for corner in CROSSINGS["corner"]:
        assert VDD[0] <= corner["vdd"] <= VDD[1]
        assert TEMP[0] <= corner["temp"] <= TEMP[1]
        point = (corner["process"], corner["temp"], corner["vdd"], corner["res"], corner["cap"])
        assert point not in signoff


def test_rows_keep_the_signoff_figure_and_bounds():
    signoff = {**rows(LIMITS), **rows(SIGNOFF)}
    crossing = rows(CROSSINGS)
    assert crossing
    for name, row in crossing.items():
        assert name in signoff, name
        for key in ("figure", "min", "max"):
            assert row.get(key) == signoff[name].get(key), (name, key)


def test_every_bench_of_a_row_runs_and_the_cells_are_the_lanes():
    benches = {bench["name"] for bench in CROSSINGS["bench"]}
    for row in CROSSINGS["spec"]:
        assert row["figure"].split(".")[0] in benches, row["name"]
    assert CROSSINGS["library"]["cells"] == SIGNOFF["library"]["cells"]
