import json
import math
import shutil

import numpy as np
import pytest

from model import gains, loop
from model.corner import Corner

CORNERS = ("tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89")
QUICK = {"words": 2048}


def edge_table(largest_ps, at=20):
    steps = np.full(64, (1000.0 - largest_ps) / 63)
    steps[at] = largest_ps
    return list(np.mod(700.0 + np.concatenate(([0.0], np.cumsum(steps)[:-1])), 1000.0))


def save_run(folder, name, largest_ps=20.0, rtl_ps=25800.0, t_pi_ps=400.0):
    folder.mkdir(parents=True)
    table = edge_table(largest_ps)
    Corner(name=name, vdd=1.8, temp=25.0, clock_rising_ps={"clk_e": table, "clk_d": table},
           demux_latency_ps=3000.0, rtl_latency_ps=rtl_ps, t_pi_ps=t_pi_ps).save(folder / "corner.json")
    return folder


def runs(root, settings):
    return [save_run(root / name, name, **settings.get(name, {})) for name in CORNERS]


# Reset gains in regs

REGS_TEXT = """module regs;
    // Reset values. The time-outs keep training within its 7 us budget.
    localparam logic  [9:0] KpReset          = 10'd56;
    localparam logic  [9:0] KiReset          = 10'd43;
    localparam logic [15:0] CalTimeoutReset  = 16'd240;
    always_ff @(posedge clk) kp <= KpReset;
endmodule
"""


def test_reset_gains_of_the_project():
    kp, ki = gains.reset_gains()
    assert 0 < kp < 1024 and 0 < ki < 1024


def test_reset_gains_read_both_lines(tmp_path):
    path = tmp_path / "regs.sv"
    path.write_text(REGS_TEXT.replace("10'd56", "10'd61").replace("10'd43", "10'd38"))
    assert gains.reset_gains(path) == (61, 38)


@pytest.mark.parametrize("edit", [
    ("    localparam logic  [9:0] KpReset          = 10'd56;\n", ""),
    ("10'd43", "10'h2B"),
    ("10'd43", "10'd"),
    ("10'd43", "10'd0"),
    ("10'd56", "10'd1024"),
    ("[9:0] KiReset", "[8:0] KiReset"),
    ("    localparam logic [15:0] CalTimeoutReset", "    localparam logic  [9:0] KiReset = 10'd40;\n"
                                                  "    localparam logic [15:0] CalTimeoutReset"),
])
def test_reset_gains_refuse_a_missing_or_garbled_line(tmp_path, edit):
    path = tmp_path / "regs.sv"
    path.write_text(REGS_TEXT.replace(*edit))
    with pytest.raises(gains.GainsError):
        gains.reset_gains(path)


def test_reset_gains_refuse_a_missing_file(tmp_path):
    with pytest.raises(gains.GainsError):
        gains.reset_gains(tmp_path / "regs.sv")


# Design inputs from the blocks bench's runs

def test_inputs_from_three_runs(tmp_path):
    folders = runs(tmp_path, {"ss_125C_1v71": {"largest_ps": 24.0, "t_pi_ps": 500.0}})
    inputs = gains.inputs_from_runs(folders[::-1], CORNERS)
    assert [entry["name"] for entry in inputs["corners"]] == list(CORNERS)
    ss = inputs["corners"][1]
    assert ss["latency_word_clocks"] == pytest.approx(3.6)
    assert ss["t_pi_ps"] == 500.0
    assert loop.step_ratio_of(ss["clk_e_ps"]) == pytest.approx(24.0 / loop.STEP_PS)
    assert ss["corner_sha256"] == gains.digest(folders[1] / "corner.json")
    assert gains.check_inputs(json.loads(json.dumps(inputs)), CORNERS) == inputs


def test_inputs_name_the_run_from_its_build_folder(tmp_path):
    folder = tmp_path / "checkout" / "build" / "signoff" / "blocks" / "tt_025C_1v80"
    save_run(folder, "tt_025C_1v80")
    assert gains.corner_inputs(folder)["run"] == "build/signoff/blocks/tt_025C_1v80"
    assert gains.run_name(tmp_path / "elsewhere") == "elsewhere"


def test_inputs_name_every_corner_once(tmp_path):
    folders = runs(tmp_path, {})
    with pytest.raises(gains.GainsError):
        gains.inputs_from_runs(folders[:2], CORNERS)
    with pytest.raises(gains.GainsError):
        gains.inputs_from_runs(folders + [folders[0]], CORNERS)


@pytest.mark.parametrize("settings", [{"t_pi_ps": math.nan}, {"t_pi_ps": 0.0}, {"rtl_ps": math.nan},
                                      {"largest_ps": 1200.0}])
def test_inputs_refuse_a_garbled_run(tmp_path, settings):
    folders = runs(tmp_path, {"ff_n40C_1v89": settings})
    with pytest.raises(gains.GainsError):
        gains.inputs_from_runs(folders, CORNERS)


def test_inputs_refuse_a_folder_without_corner_data(tmp_path):
    folders = runs(tmp_path, {})
    (folders[2] / "corner.json").rename(folders[2] / "elsewhere.json")
    with pytest.raises(gains.GainsError):
        gains.inputs_from_runs(folders, CORNERS)


def test_load_inputs_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(gains.GainsError):
        gains.load_inputs(tmp_path / "none.json", CORNERS)
    inputs = gains.inputs_from_runs(runs(tmp_path, {}), CORNERS)
    del inputs["corners"][0]["t_pi_ps"]
    (tmp_path / "inputs.json").write_text(json.dumps(inputs))
    with pytest.raises(gains.GainsError):
        gains.load_inputs(tmp_path / "inputs.json", CORNERS)


def test_spec_corners_are_the_three_corners():
    assert gains.spec_corners() == list(CORNERS)


def test_design_points_are_the_corners_and_the_settled_crossings():
    crossings = gains.spec_corners(gains.CROSSINGS)
    assert set(gains.UNSETTLED) <= set(crossings)
    assert gains.design_points() == list(CORNERS) + [name for name in crossings
                                                     if name not in gains.UNSETTLED]


def test_every_point_left_out_stands_in_pending():
    keys = {line.split()[0] for line in gains.PENDING.read_text().splitlines() if line.strip()}
    for row in gains.UNSETTLED.values():
        assert row in keys


# The gain set

@pytest.mark.parametrize("steep, slow", [("ss_125C_1v71", "ff_n40C_1v89"),
                                         ("ff_n40C_1v89", "tt_025C_1v80"),
                                         ("tt_025C_1v80", "ss_125C_1v71")])
def test_design_holds_the_margin_at_the_steepest_step_and_longest_delay(tmp_path, steep, slow):
    settings = {steep: {"largest_ps": 26.0}, slow: {"t_pi_ps": 1600.0}}
    inputs = gains.inputs_from_runs(runs(tmp_path, settings), CORNERS)
    chosen = gains.design(inputs, **QUICK)
    assert chosen["steepest"] == steep and chosen["slowest"] == slow
    assert chosen["step_ratio"] == pytest.approx(26.0 / loop.STEP_PS)
    assert chosen["delay_word_clocks"] == pytest.approx(3.6 + 0.2)
    table = next(entry["clk_e_ps"] for entry in inputs["corners"] if entry["name"] == steep)
    held = loop.PM_MIN_DEG + gains.DESIGN_MARGIN_DEG
    expected, _ = loop.best_gains(3.8, {"clk_e": table}, pm_min_deg=held, **QUICK)
    assert (chosen["kp"], chosen["ki"]) == (expected["kp"], expected["ki"])
    for figures in chosen["corners"].values():
        assert min(figures["phase_margin_ct_deg"], figures["phase_margin_dt_deg"]) >= held


def test_design_follows_the_step_not_the_corner_name(tmp_path):
    gentle = gains.inputs_from_runs(runs(tmp_path / "a", {}), CORNERS)
    rough = {"tt_025C_1v80": {"largest_ps": 31.25}}
    steep = gains.inputs_from_runs(runs(tmp_path / "b", rough), CORNERS)
    low, high = gains.design(gentle, **QUICK), gains.design(steep, **QUICK)
    assert high["steepest"] == "tt_025C_1v80"
    at_tt = high["corners"]["tt_025C_1v80"]
    assert min(at_tt["phase_margin_ct_deg"], at_tt["phase_margin_dt_deg"]) >= 50.0
    assert min(loop.margins(low["kp"], low["ki"], 3.65, 2.0)) < 45.0


# regs.sv, written and read back

def test_write_regs_replaces_its_own_block_only(tmp_path):
    path = tmp_path / "regs.sv"
    path.write_text(REGS_TEXT)
    inputs = gains.inputs_from_runs(runs(tmp_path, {"ss_125C_1v71": {"largest_ps": 24.0}}), CORNERS)
    chosen = gains.design(inputs, **QUICK)
    block = gains.regs_lines(inputs, chosen)
    gains.write_regs(block, path)
    assert gains.reset_gains(path) == (chosen["kp"], chosen["ki"])
    assert gains.regs_block(path) == block
    text = path.read_text()
    assert "ss_125C_1v71 (corner.json" in text and "model/gains.py" in text
    assert all(len(line) <= 100 for line in text.splitlines())

    # a second write with other gains leaves one block and every other line as it was
    other = [line.replace(f"10'd{chosen['kp']};", "10'd7;") for line in block]
    gains.write_regs(other, path)
    assert gains.reset_gains(path)[0] == 7
    assert path.read_text().count(gains.COMMENT_START) == 1
    kept = [line for line in path.read_text().splitlines() if line not in other]
    assert kept == [line for line in REGS_TEXT.splitlines() if not gains.RESET_LINE.match(line)]


def test_write_regs_refuses_split_reset_lines(tmp_path):
    path = tmp_path / "regs.sv"
    kp_line = "    localparam logic  [9:0] KpReset          = 10'd56;\n"
    path.write_text(REGS_TEXT.replace(kp_line, "").replace("endmodule", kp_line + "endmodule"))
    with pytest.raises(gains.GainsError):
        gains.write_regs(["    localparam logic  [9:0] KpReset          = 10'd5;"], path)


# The committed gains

COMMITTED = gains.INPUTS.is_file()


@pytest.mark.xfail(not COMMITTED, strict=True,
                   reason="the gain inputs are committed once the third PI's blocks runs exist")
def test_regs_hold_the_gains_of_the_committed_inputs():
    inputs = gains.load_inputs()
    chosen = gains.design(inputs)
    assert gains.reset_gains() == (chosen["kp"], chosen["ki"])
    assert gains.regs_block() == gains.regs_lines(inputs, chosen)


def test_check_command_on_a_copy(tmp_path, monkeypatch):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "model").mkdir()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "benches").mkdir()
    shutil.copy(gains.LIMITS, tmp_path / gains.LIMITS)
    shutil.copy(gains.CROSSINGS, tmp_path / gains.CROSSINGS)
    (tmp_path / gains.REGS).write_text(REGS_TEXT)
    folders = [save_run(tmp_path / "runs" / name, name) for name in gains.design_points()]
    monkeypatch.chdir(tmp_path)
    assert gains.main(["check"]) == 1
    assert gains.main(["inputs", *map(str, folders)]) == 0
    assert gains.main(["check"]) == 1
    assert gains.main(["write"]) == 0
    assert gains.main(["check"]) == 0
