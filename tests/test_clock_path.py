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


def run(duty=None, delay_ps=1300.0, drift_ps=0.0, drop=None):
    """Waves of a clock path with known stage delays; duty maps an output to its duty per cycle."""
    time = np.arange(0.0, STOP, 2 * PS)
    source = sources()
    cycles = np.arange(source.size)
    duty = duty or {}
    waves = {
        "v(irx)": wave(time, source + 300 * PS, [50.0] * source.size, low=0.5, high=1.1),
        "v(xrx.ck_i)": wave(time, source + 650 * PS, [50.0] * source.size),
    }
    for name in OUTPUTS:
        rises = source + (delay_ps + OFFSETS_PS[name] + drift_ps * cycles) * PS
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
