"""Tests of the termination replica tables and the comparator check."""

import dataclasses
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import replica
from benches.term import MeasureError
from model.corner import Corner

VDD = 1.8
ROOT = Path(__file__).resolve().parent.parent

# Stand-ins with known answers. Each replica half is a conductance set by its
# code pins, the comparator is a smooth step on its input difference, and the
# kit's transistors (the bench's load on out) are small capacitors. The pin's
# half reaches 100 ohm between codes 40 and 41 and the pull-up half meets the
# second pull-down at code 41 between codes 60 and 61, so step one trips at
# 41 and step two at 61.
HEADER = f"""
.temp 25
.param vdd={VDD}
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
cg g s 1f
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
cg g s 1f
.ends
"""

CELLS = """
.subckt pad_esd pad vdd vss
cpad pad vss 200f
.ends pad_esd

.subckt vref_div vref vdd vss
rtop vdd vref 10k
rbottom vref vss 10k
.ends vref_div

.subckt slicer inp inn clk out outb vdd vss
cin inp vss 25f
.ends slicer
"""

REPLICA = """
.subckt term_replica pin dn0 dn1 dn2 dn3 dn4 dn5 dn_en
+ up0 up1 up2 up3 up4 up5 up_en dntwo0 dntwo1 dntwo2 dntwo3 dntwo4 dntwo5 dntwo_en
+ sel swap clk out vdd vss
bdown pin vss i = v(pin)*v(dn_en)/v(vdd)*(1/150 + ({dn})/v(vdd)/12100)
bup vdd node i = (v(vdd) - v(node))*v(up_en)/v(vdd)*(1/200 + ({up})/v(vdd)/12000)
bdowntwo node vss i = v(node)*v(dntwo_en)/v(vdd)*(1/150 + ({dntwo})/v(vdd)/12100)
rleak node vss 1e9
xvref vref vdd vss vref_div
bpick pick 0 v = v(sel) > v(vdd)/2 ? v(node) : v(pin)
binp inp 0 v = v(swap) > v(vdd)/2 ? v(vref) : v(pick)
binn inn 0 v = v(swap) > v(vdd)/2 ? v(pick) : v(vref)
bout out 0 v = v(vdd)*(0.5 + 0.5*tanh({sign}*(v(inp) - v(inn) - {offset})/1e-4))
cclk clk vss 10f
.ends term_replica
"""


def code_sum(prefix):
    return " + ".join(f"{2 ** bit}*v({prefix}{bit})" for bit in range(6))


def down_ohm(code):
    return 1 / (1 / 150 + code / 12100)


def up_ohm(code):
    return 1 / (1 / 200 + code / 12000)


@pytest.fixture
def bench(tmp_path):
    def make(offset=0.0, sign=1, cells=CELLS, always_on=False):
        header = tmp_path / "header.sp"
        header.write_text(HEADER)
        text = REPLICA.format(dn=code_sum("dn"), up=code_sum("up"), dntwo=code_sum("dntwo"),
                              offset=offset, sign=sign)
        if always_on:
            text = text.replace("v(pin)*v(dn_en)/v(vdd)", "v(pin)")
        cell_file = tmp_path / "cells.sp"
        cell_file.write_text(cells + text)
        return header, cell_file, tmp_path / "run"
    return make


def test_tables_known_network(bench):
    # The DC sweep stops within ngspice's reltol of 1e-3, so 1 mV is allowed.
    header, cells, folder = bench()
    tables = replica.replica_tables(header, cells, folder)
    pin = [VDD * down_ohm(code) / (down_ohm(code) + 100) for code in range(64)]
    assert tables["replica_pin_v"] == pytest.approx(pin, abs=1e-3)
    for second in (0, 41, 63):
        node = [VDD * down_ohm(second) / (down_ohm(second) + up_ohm(code)) for code in range(64)]
        assert tables["replica_node_v"][second] == pytest.approx(node, abs=1e-3)
    assert tables["replica_vref_v"] == pytest.approx(VDD / 2, abs=1e-5)
    assert tables["reference_ohm"] == 100
    assert tables["pin_off_ua"] == pytest.approx(0, abs=0.01)

    first, second = tables["figures"]["step_one"], tables["figures"]["step_two"]
    assert first["trip_code"] == 41
    assert first["flip_codes"] == (41, 41)
    assert first["range_ohm"] == pytest.approx((down_ohm(63), 150), rel=1e-3)
    assert first["monotonic"]
    assert second["second_code"] == 41
    assert second["trip_code"] == 61
    assert second["flip_codes"] == (61, 61)
    # 100 ohm against 100 ohm on 1.8 V moves 4.5 mV/ohm
    assert first["slope_mv_per_ohm"] == pytest.approx(4.5, rel=0.02)
    assert second["slope_mv_per_ohm"] == pytest.approx(4.5, rel=0.02)

    flat = replica.summary(tables)
    assert flat["replica_dn_trip_code"] == 41
    assert flat["replica_up_trip_code"] == 61
    assert flat["replica_up_flip_code_swapped"] == 61
    assert flat["replica_dn_offset_inside"] == 1


@pytest.mark.parametrize("offset, flips", [(7e-3, (39, 43)), (-7e-3, (43, 39))])
def test_offset_moves_each_orientation_its_own_way(bench, offset, flips):
    header, cells, folder = bench(offset=offset)
    figures = replica.replica_tables(header, cells, folder)["figures"]
    assert figures["step_one"]["flip_codes"] == flips
    assert figures["step_one"]["trip_code"] == 41


def test_half_left_on_shows(bench):
    # the pin's half at code 0 is 150 ohm, against 100 ohm from vdd
    header, cells, folder = bench(always_on=True)
    tables = replica.dc_tables(header, cells, folder)
    assert tables["pin_off_ua"] == pytest.approx(1e6 * VDD * 0.4 / 100, rel=1e-3)


def test_comparator_far_off_the_table_fails(bench):
    header, cells, folder = bench(offset=30e-3)
    with pytest.raises(MeasureError, match="decision"):
        replica.replica_tables(header, cells, folder)


def test_inverted_comparator_fails(bench):
    header, cells, folder = bench(sign=-1)
    with pytest.raises(MeasureError, match="decision"):
        replica.replica_tables(header, cells, folder)


@pytest.mark.parametrize("cell", ["slicer", "vref_div", "pad_esd"])
def test_missing_cell_fails(bench, cell):
    text = CELLS.replace(f".subckt {cell} ", f".subckt other_{cell} ")
    header, cells, folder = bench(cells=text)
    with pytest.raises(MeasureError, match=cell):
        replica.replica_tables(header, cells, folder)


def test_missing_replica_fails(bench):
    header, cells, folder = bench()
    cells.write_text(cells.read_text().replace(".subckt term_replica ", ".subckt other_replica "))
    with pytest.raises(MeasureError, match="term_replica"):
        replica.replica_tables(header, cells, folder)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "pin.txt"
    path.write_text("0 1.1\n1 1.0\n2 abc\n")
    with pytest.raises(MeasureError):
        replica.read_sweep(path, 3)
    path.write_text("0 1.1\n2 1.0\n1 0.9\n")
    with pytest.raises(MeasureError):
        replica.read_sweep(path, 3)
    path.write_text("0 1.1\n1 1.0\n")
    with pytest.raises(MeasureError):
        replica.read_sweep(path, 3)
    with pytest.raises(MeasureError):
        replica.read_sweep(tmp_path / "absent.txt", 3)


def test_half_decision_fails(tmp_path):
    cycles = [replica.Cycle(1, 0, 10)]
    path = tmp_path / "decisions.txt"
    rows = [(t, 0.9, VDD if 4e-9 < t < 8e-9 else 0, 0.9, 0.9) for t in np.linspace(0, 8e-9, 81)]
    path.write_text("\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows))
    with pytest.raises(MeasureError, match="decision"):
        replica.read_decisions(path, cycles, VDD)
    rows = [(t, VDD, 0.0, 0.9, 0.9) for t in np.linspace(0, 8e-9, 81)]
    path.write_text("\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows))
    with pytest.raises(MeasureError, match="clock"):
        replica.read_decisions(path, cycles, VDD)


def test_crossing_both_directions():
    falling = [1.0, 0.95, 0.91, 0.89, 0.85]
    assert replica.crossing(falling, 0.9, rising=False) == 3
    assert replica.crossing(falling[::-1], 0.9, rising=True) == 2
    assert replica.crossing(falling, 0.9, rising=True) is None
    assert replica.crossing(falling, 0.8, rising=False) is None


def test_step_figures_known_line():
    # 5 mV a code down from 1.0 V, 1 ohm a code
    values = [1.0 - 0.005 * code for code in range(64)]
    ohms = [130.0 - code for code in range(64)]
    figures = replica.step_figures(values, ohms, 0.8975, rising=False)
    assert figures["trip_code"] == 21
    assert figures["slope_mv_per_code"] == pytest.approx(5.0)
    assert figures["slope_mv_per_ohm"] == pytest.approx(5.0)
    assert figures["range_ohm"] == (67.0, 130.0)
    assert figures["spread_pct"] == pytest.approx((100 * (100 / 130 - 1), 100 * (100 / 67 - 1)))
    assert figures["step_max_pct"] == pytest.approx(100 / 67)
    # 24 mV is 4.8 codes either side
    assert figures["offset_codes"] == (26, 16)
    assert figures["offset_inside"]
    short = replica.step_figures(values[:22], ohms[:22], 0.8975, rising=False)
    assert short["offset_codes"] == (None, 16)
    assert not short["offset_inside"]


def test_gray_order_visits_every_code():
    assert sorted(replica.gray(step) for step in range(64)) == list(range(64))
    assert all(bin(replica.gray(step) ^ replica.gray(step + 1)).count("1") == 1 for step in range(63))


def test_tables_fit_the_corner():
    names = {field.name for field in dataclasses.fields(Corner)}
    assert {"replica_pin_v", "replica_node_v", "replica_vref_v", "reference_ohm"} <= names


def test_fault_patch_applies_to_both_cells(tmp_path):
    patch = ROOT / "tests" / "faults" / "term_bit5_two_units.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    (tmp_path / "blocks").mkdir()
    for name in ("rx_term.sp", "term_replica.sp"):
        shutil.copy(ROOT / "blocks" / name, tmp_path / "blocks" / name)
    result = subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    replica_text = (tmp_path / "blocks" / "term_replica.sp").read_text()
    start = replica_text.index(".subckt term_replica_down")
    down = replica_text[start:replica_text.index(".ends term_replica_down")]
    assert sum(line.startswith("xr5_") for line in down.splitlines()) == 2
    term_text = (tmp_path / "blocks" / "rx_term.sp").read_text()
    assert sum(line.startswith("xrd5_") for line in term_text.splitlines()) == 2
    assert sum(line.startswith("xru5_") for line in term_text.splitlines()) == 8
