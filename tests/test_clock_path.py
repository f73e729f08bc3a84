import re

import numpy as np
import pytest

from benches import clock_path
from benches.clock_path import NotSettled
from benches.pi_table import OUTPUTS, SimulationError

VDD = 1.8
NS = 1e-9
PS = 1e-12
STOP = 46 * NS
OFFSETS_PS = {"clk_d": 0.0, "clk_e": 260.0, "clk_db": 495.0, "clk_eb": 760.0}
RECEIVER_PS = {"ck_i": 650.0, "ck_ib": 1153.0, "ck_q": 900.0, "ck_qb": 1400.0}


def wave(time, rises, duty, low=0.0, high=VDD, edge=20 * PS):
    """A clock whose cycle k rises at rises[k] and stays high duty[k] % of a period."""
    points_t, points_v = [0.0], [low]
    for rise, high_pct in zip(rises, duty):
        fall = rise + high_pct / 100 * NS
        points_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        points_v += [low, high, high, low]
    return np.interp(time, points_t, points_v)


def sources():
    return clock_path.FIRST_EDGE_NS * NS + NS * np.arange(50)


def run(duty=None, delay_ps=1300.0, drift_ps=0.0, drop=None, offsets=None):
    """Waves of a clock path with known stage delays; duty maps an output to its duty per cycle."""
    time = np.arange(0.0, STOP, 2 * PS)
    source = sources()
    cycles = np.arange(source.size)
    duty = duty or {}
    offsets = {**OFFSETS_PS, **(offsets or {})}
    waves = {"v(irx)": wave(time, source + 300 * PS, [50.0] * source.size, low=0.5, high=1.1)}
    for name, delay in RECEIVER_PS.items():
        waves[f"v(xrx.{name})"] = wave(time, source + delay * PS, [50.0] * source.size)
    for name in OUTPUTS:
        rises = source + (delay_ps + offsets[name] + drift_ps * cycles) * PS
        if drop is not None and name == "clk_d":
            rises = rises[np.abs(rises - drop) > 0.5 * NS]
        waves[f"v({name})"] = wave(time, rises, duty.get(name, [50.2] * source.size))
    return time, waves


def start_up(bad_until, bad=53.0, good=49.6):
    """Duty per cycle: bad for the cycles that rise before bad_until, good after."""
    rises = sources() + 1300 * PS
    return [bad if rise < bad_until else good for rise in rises]


def test_known_path():
    result = clock_path.analyse(*run(), VDD)
    for name in OUTPUTS:
        assert result["rising_ps"][name] == pytest.approx(1300 + OFFSETS_PS[name], abs=0.5)
        assert result["duty_pct"][name] == pytest.approx(50.2, abs=0.05)
    assert result["channel_ps"] == pytest.approx(300, abs=0.5)
    assert result["receiver_ps"] == pytest.approx(350, abs=0.5)
    assert result["pi_ps"] == pytest.approx(650, abs=0.5)


@pytest.mark.parametrize("order", [(20.3, 12.3), (12.3, 20.3)])
def test_settle_is_the_later_of_clk_d_and_clk_db(order):
    late_d, late_db = order
    duty = {"clk_d": start_up(late_d * NS), "clk_db": start_up(late_db * NS, bad=47.0)}
    result = clock_path.analyse(*run(duty), VDD)
    # cycle k of every output counts from clk_d's rising edge k
    first_good = lambda after: min(r for r in sources() + 1300 * PS if r >= after * NS)
    settle_d = first_good(late_d) / NS
    settle_db = (first_good(late_db) + OFFSETS_PS["clk_db"] * PS) / NS
    assert result["settle_clk_d_ns"] == pytest.approx(settle_d, abs=1e-3)
    assert result["settle_clk_db_ns"] == pytest.approx(settle_db, abs=1e-3)
    assert result["settle_ns"] == pytest.approx(max(settle_d, settle_db), abs=1e-3)
    assert result["duty_pct"]["clk_d"] == pytest.approx(49.6, abs=0.05)


def test_duty_outside_the_window_keeps_the_figures():
    with pytest.raises(NotSettled) as caught:
        clock_path.analyse(*run({"clk_db": [51.5] * 50}), VDD)
    figures = caught.value.figures
    assert figures["duty_pct"]["clk_db"] == pytest.approx(51.5, abs=0.05)
    assert figures["rising_ps"]["clk_d"] == pytest.approx(1300, abs=0.5)
    assert "settle_ns" not in figures


def test_stage_longer_than_a_period_reads_a_period_short():
    # each stage is taken to pass its edge on within a period
    result = clock_path.analyse(*run(delay_ps=2150.0), VDD)
    assert result["pi_ps"] == pytest.approx(500, abs=0.5)
    assert result["rising_ps"]["clk_d"] == pytest.approx(1150, abs=0.5)


def test_missing_edge_in_the_last_cycles_fails():
    with pytest.raises(SimulationError):
        clock_path.analyse(*run(drop=41.3 * NS), VDD)


def test_drift_at_the_end_fails():
    with pytest.raises(SimulationError):
        clock_path.analyse(*run(drift_ps=0.5), VDD)


def test_deck_holds_the_lane_slice_at_code_zero():
    text = clock_path.build_deck("header.spice", "cells.spice", 1.8, 8, 33, 32)
    assert re.search(r"^\+ vref clk_d clk_db clk_e clk_eb vrx vpi vck 0 rx_slice$", text, re.M)
    assert re.search(r"^vdt0 dt0 0 0$", text, re.M)
    assert re.search(r"^vet0 et0 0 1.8$", text, re.M) and re.search(r"^vet15 et15 0 1.8$", text,
                                                                      re.M)
    assert re.search(r"^vesi esi 0 1.8$", text, re.M) and re.search(r"^vesq esq 0 0$", text, re.M)
    assert len(re.findall(r"^ven\d en\d 0 pwl", text, re.M)) == 8
    assert re.search(r"^xchi itx irx channel1$", text, re.M)
    first = re.search(r"^vsick sick 0 pwl\(0\.000000e\+00 0 (\S+) 0", text, re.M)
    assert float(first[1]) == pytest.approx(clock_path.FIRST_EDGE_NS * NS)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(SimulationError):
        clock_path.clock_delays(tmp_path / "nokit.spice", tmp_path / "none.spice",
                                tmp_path / "run", 1.8, 8, 32, 32)


def test_tables_start_at_the_path_delay():
    delays = {name: 1300.0 + OFFSETS_PS[name] for name in OUTPUTS}
    tables = {name: [700.0 + 15.0 * code + (name == "clk_e") * 2.0 * code for code in range(64)]
              for name in OUTPUTS}
    rising = clock_path.rising_tables(delays, tables)
    assert rising["clk_d"][0] == pytest.approx(1300.0)
    assert rising["clk_d"][10] == pytest.approx(1450.0)
    assert rising["clk_e"][10] == pytest.approx(1560.0 + 170.0)
    assert rising["clk_eb"][63] == pytest.approx(2060.0 + 945.0)


def test_short_table_fails():
    delays = {name: 1300.0 for name in OUTPUTS}
    tables = {name: [15.0 * code for code in range(64)] for name in OUTPUTS}
    tables["clk_db"] = tables["clk_db"][:63]
    with pytest.raises(SimulationError):
        clock_path.rising_tables(delays, tables)


# The clock path's own slice: every clock load of the lane, the demuxes cut to their clock buffer

ROOT = clock_path.ROOT


def slice_texts():
    return (ROOT / "blocks" / "rx_slice.sp").read_text(), (ROOT / "blocks" / "demux4.sp").read_text()


def test_clock_slice_keeps_each_demux_clock_buffer():
    text = clock_path.clock_slice(*slice_texts())
    assert re.search(r"^\.subckt rx_slice_clock dpad ipad qpad ibias", text, re.M)
    assert not re.search(r"\sdemux4\s*$", text, re.M)
    for name, clock in (("xmd0", "clk_d"), ("xme1", "clk_eb"), ("xmd1", "clk_db"), ("xme0", "clk_e")):
        assert re.search(rf"^{name}_xckn {name}_ckn {clock} vrx vss demux4_inverter wn=1 wp=2$",
                         text, re.M)
        assert re.search(rf"^{name}_xckp {name}_ckp {name}_ckn vrx vss demux4_inverter wn=2 wp=4$",
                         text, re.M)
    # the rest of the slice is the lane's own, line for line
    for keep in ("xsd0 dpad vref clk_d  d0 d0b vrx vss slicer", "xdiv clk_d rstb frame clk250 vrx vss rxdiv",
                 "xirx ipad ck_i ck_ib vck vss clk_rx", "xpidummy ck_i ck_ib ck_q ck_qb"):
        assert keep in text
    # every net that a demux drove is held
    for net in ("d0q0", "e1q3", "fen1", "fen4"):
        assert re.search(rf"^r\S+ {net} vss 1e6$", text, re.M)


def test_clock_slice_follows_the_demux_buffer_sizes():
    slice_text, demux_text = slice_texts()
    resized = demux_text.replace("xckn ckn clk vdd vss demux4_inverter wn=1 wp=2",
                                 "xckn ckn clk vdd vss demux4_inverter wn=3 wp=6")
    text = clock_path.clock_slice(slice_text, resized)
    assert "xmd0_xckn xmd0_ckn clk_d vrx vss demux4_inverter wn=3 wp=6" in text


def test_clock_slice_refuses_a_missing_or_changed_demux():
    slice_text, demux_text = slice_texts()
    with pytest.raises(SimulationError, match="demux4's subcircuit"):
        clock_path.clock_slice(slice_text, "* no demux here\n")
    with pytest.raises(SimulationError, match="clock buffer"):
        clock_path.clock_slice(slice_text, demux_text.replace("xckn ckn clk", "xckn ckn fin"))
    fewer = "\n".join(line for line in slice_text.splitlines() if not line.startswith("xme0"))
    with pytest.raises(SimulationError, match="3 demux4 instances"):
        clock_path.clock_slice(fewer, demux_text)


# The receiver's budget at the PI's outputs: worse duty, worse skew, start-up of all four

@pytest.mark.parametrize("order", [(51.3, 48.4), (48.4, 51.3)])
def test_duty_is_the_output_farthest_from_half(order):
    duty_e, duty_eb = order
    result = clock_path.analyse(*run({"clk_e": [duty_e] * 50, "clk_eb": [duty_eb] * 50}), VDD)
    assert result["duty_worst_pct"] == pytest.approx(48.4, abs=0.05)


@pytest.mark.parametrize("late_eb, worst", [(764.0, 4.0), (752.0, 8.0)])
def test_skew_is_the_worse_pair_against_half_a_period(late_eb, worst):
    # clk_db trails clk_d by 495 ps (-5 ps); clk_eb trails clk_e by late_eb - 260 ps
    result = clock_path.analyse(*run(offsets={"clk_eb": late_eb}), VDD)
    assert result["skew_pair_ps"]["clk_db"] == pytest.approx(-5.0, abs=0.05)
    assert result["skew_pair_ps"]["clk_eb"] == pytest.approx(late_eb - 760.0, abs=0.05)
    assert result["skew_ps"] == pytest.approx(max(5.0, worst), abs=0.05)


def test_skew_sign_follows_the_late_output():
    # clk_db late by 7 ps against clk_d reads +7, never -7
    result = clock_path.analyse(*run(offsets={"clk_db": 507.0}), VDD)
    assert result["skew_pair_ps"]["clk_db"] == pytest.approx(7.0, abs=0.05)


@pytest.mark.parametrize("late_e, late_db", [(25.3, 12.3), (12.3, 25.3)])
def test_start_up_is_the_latest_of_all_four(late_e, late_db):
    duty = {"clk_e": start_up(late_e * NS, bad=52.0), "clk_db": start_up(late_db * NS, bad=47.0)}
    result = clock_path.analyse(*run(duty), VDD)
    first_good = lambda after: min(r for r in sources() + 1300 * PS if r >= after * NS)
    settle_e = (first_good(late_e) + OFFSETS_PS["clk_e"] * PS) / NS
    settle_db = (first_good(late_db) + OFFSETS_PS["clk_db"] * PS) / NS
    assert result["settle_clk_e_ns"] == pytest.approx(settle_e, abs=1e-3)
    assert result["startup_ns"] == pytest.approx(max(settle_e, settle_db), abs=1e-3)
    # the lane's settle rule still looks at clk_d and clk_db only
    assert result["settle_ns"] == pytest.approx(settle_db, abs=1e-3)


def test_edge_output_outside_the_window_leaves_no_start_up():
    result = clock_path.analyse(*run({"clk_eb": [51.5] * 50}), VDD)
    assert "startup_ns" not in result
    assert "clk_eb" in result["startup_reason"]
    assert "settle_ns" in result


def test_receiver_outputs_are_read_apart():
    result = clock_path.analyse(*run(), VDD)["receiver"]
    assert result["ck_ib_skew_ps"] == pytest.approx(3.0, abs=0.05)
    assert result["ck_qb_skew_ps"] == pytest.approx(0.0, abs=0.05)
    assert result["ck_i_duty_pct"] == pytest.approx(50.0, abs=0.05)
    assert result["ck_q_startup_ns"] < 4


def test_stopped_receiver_output_reads_none():
    time, waves = run()
    waves["v(xrx.ck_qb)"] = np.full(time.size, VDD)
    result = clock_path.analyse(time, waves, VDD)["receiver"]
    assert result["ck_qb_duty_pct"] is None and result["ck_qb_startup_ns"] is None
    assert result["ck_qb_skew_ps"] is None
    assert result["ck_ib_skew_ps"] == pytest.approx(3.0, abs=0.05)


# Operating points and the crossing table

def test_crossing_headers_take_the_kit_from_the_environment(monkeypatch, tmp_path):
    kit = tmp_path / "kit" / "nokit" / "libs.tech" / "combined"
    kit.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setenv("PDK", "nokit")
    cold = clock_path.point_header("ss_n40C_1v71")
    assert f".include {kit}/corners/ss.spice" in cold
    assert f".include {kit}/continuous/parameters_res_high.spice" in cold
    assert f".include {kit}/rescap/res_high__cap_high.spice" in cold
    assert re.search(r"^\.temp -40$", cold, re.M) and re.search(r"^\.param vdd=1\.71$", cold, re.M)
    hot = clock_path.point_header("ff_125C_1v71")
    assert f".include {kit}/corners/ff.spice" in hot
    assert f".include {kit}/continuous/parameters_cap_low.spice" in hot
    assert re.search(r"^\.temp 125$", hot, re.M) and re.search(r"^\.param vdd=1\.71$", hot, re.M)
    typical = clock_path.point_header("tt_025C_1v80")
    assert f".include {kit}/continuous/parameters_res_nom.spice" in typical
    assert f".include {kit}/rescap/res_typical__cap_typical.spice" in typical


def test_missing_kit_is_a_failed_row(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    cells, _ = clock_path.gather_cells(tmp_path)
    row = clock_path.run_point("ss_n40C_1v71", tmp_path, cells)
    assert "figures" not in row and "nokit" in row["failure"]
    assert clock_path.judge(row) == "no figures"
    assert "ss_n40C_1v71: " in clock_path.table([row])


def figures_row(duty=50.4, skew=3.0, startup=14.0):
    figures = {"duty_pct": dict.fromkeys(OUTPUTS, duty), "duty_worst_pct": duty,
               "skew_pair_ps": {"clk_db": skew, "clk_eb": -1.0}, "skew_ps": abs(skew),
               "receiver": {}, "settle_ns": 12.0}
    if startup is not None:
        figures["startup_ns"] = startup
    return {"name": "tt_025C_1v80", "figures": figures, "cpu_s": 150.0}


@pytest.mark.parametrize("changes, verdict", [
    ({}, "met"),
    ({"duty": 48.9}, "duty missed"),
    ({"duty": 51.1}, "duty missed"),
    ({"skew": -5.2}, "skew missed"),
    ({"startup": 20.4}, "start-up missed"),
    ({"startup": None}, "start-up missed"),
    ({"duty": 51.2, "skew": 6.0}, "duty, skew missed"),
])
def test_budget_judged_on_each_figure(changes, verdict):
    assert clock_path.judge(figures_row(**changes)) == verdict


def test_table_prints_every_point():
    rows = [figures_row(), dict(figures_row(startup=None), name="ss_n40C_1v71")]
    text = clock_path.table(rows).splitlines()
    assert text[2].split()[:3] == ["tt_025C_1v80", "12.0", "14.0"]
    assert text[3].split()[:3] == ["ss_n40C_1v71", "12.0", "-"]
    assert text[2].endswith("met") and text[3].endswith("start-up missed")
    assert "2.5" in text[2].split()


def test_stopped_pi_output_keeps_the_receiver_figures():
    time, waves = run()
    waves["v(clk_e)"] = np.zeros(time.size)
    with pytest.raises(clock_path.PathFailure) as caught:
        clock_path.analyse(time, waves, VDD)
    figures = caught.value.figures
    assert figures["receiver"]["ck_ib_skew_ps"] == pytest.approx(3.0, abs=0.05)
    row = {"name": "ss_n40C_1v71", "figures": figures, "cpu_s": 60.0, "failure": "stopped"}
    assert clock_path.judge(row) == "no figures"
    # the latest receiver output to start is ck_qb, whose first cycle begins at 3.4 ns
    line = clock_path.table([row]).splitlines()[2].split()
    assert line[1:9] == ["-"] * 8 and line[9:12] == ["50.00", "3.00", "3.4"]


def test_crossing_target_needs_its_points():
    with pytest.raises(SystemExit):
        clock_path.main([])
    with pytest.raises(SystemExit):
        clock_path.main(["--point", "nokit_n40C_1v71"])


def test_cells_are_read_once_with_their_digests(tmp_path):
    cells, digests = clock_path.gather_cells(tmp_path)
    text = cells.read_text()
    for cell in clock_path.LANE_CELLS:
        assert re.search(rf"^\.subckt {cell}\s", text, re.M | re.I)
    assert set(digests) == {"clk_rx", "pi"} and all(len(value) == 12 for value in digests.values())


def test_missing_block_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(clock_path, "LANE_CELLS", clock_path.LANE_CELLS + ("nokit_cell",))
    with pytest.raises(SimulationError, match="nokit_cell"):
        clock_path.gather_cells(tmp_path)
