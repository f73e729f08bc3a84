"""Tests of the driver, termination and reference measurements."""

import math

import pytest

from benches import term

VDD = 1.8

# Stand-in cells with known answers. The termination halves are conductances
# set by the code pins (ngspice switches lose their state in AC), and the
# driver legs are resistors behind ideal switches. The halves differ on
# purpose (pull-up 100 ohm at code 56, pull-down at code 40, legs of 400 and
# 440 ohm), so swapped halves or a factor of 2 cannot pass.
FAKE_CELLS = """
.model closed_high sw vt=0.9 vh=0 ron=1e-6 roff=1e12
.model closed_low sw vt=-0.9 vh=0 ron=1e-6 roff=1e12

.subckt rx_term pad up0 up1 up2 up3 up4 up5 dn0 dn1 dn2 dn3 dn4 dn5 vdd vss
bup vdd pad i = (v(vdd) - v(pad)) * (1/240 + ({up_code})/(v(vdd)*9600))
bdn pad vss i = (v(pad) - v(vss)) * (1/300 + ({dn_code})/(v(vdd)*6000))
.ends rx_term

.subckt tx_sst in pad en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 vdd vss
{tx_legs}
.ends tx_sst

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


def fake_cells(path):
    up_code = " + ".join(f"{2**bit}*v(up{bit})" for bit in range(6))
    dn_code = " + ".join(f"{2**bit}*v(dn{bit})" for bit in range(6))
    tx_legs = []
    for leg in range(10):
        tx_legs.append(f"sen{leg} pad a{leg} en{leg} vss closed_high")
        tx_legs.append(f"spu{leg} b{leg} vdd in vss closed_high")
        tx_legs.append(f"rpu{leg} a{leg} b{leg} 400")
        tx_legs.append(f"spd{leg} c{leg} vss vss in closed_low")
        tx_legs.append(f"rpd{leg} a{leg} c{leg} 440")
    path.write_text(FAKE_CELLS.format(
        up_code=up_code, dn_code=dn_code, tx_legs="\n".join(tx_legs)))
    return path


@pytest.fixture
def bench(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(f".temp 25\n.param vdd={VDD}\n")
    cells = fake_cells(tmp_path / "cells.sp")
    return header, cells, tmp_path


def test_sweep_known_network(bench):
    header, cells, folder = bench
    sweep = term.term_sweep(header, cells, folder)
    assert sweep["up"][0] == pytest.approx(240, rel=1e-4)
    assert sweep["up"][63] == pytest.approx(9600 / 103, rel=1e-4)
    assert sweep["dn"][0] == pytest.approx(300, rel=1e-4)
    assert sweep["dn"][21] == pytest.approx(6000 / 41, rel=1e-4)
    assert sweep["up_code"] == 56
    assert sweep["dn_code"] == 40


def test_pad_known_network(bench):
    header, cells, folder = bench
    pad = term.term_at(header, cells, folder, up=56, dn=0)
    # 100 ohm up, 300 ohm down
    assert pad["term_ohm"] == pytest.approx(75, rel=1e-3)
    assert pad["pad_v"] == pytest.approx(VDD * 300 / 400, rel=1e-4)
    assert pad["vref_error_mv"] == pytest.approx((VDD * 0.75 - VDD / 2) * 1e3, rel=1e-3)
    # worst at 2 GHz: 75 ohm across 200 fF and four 25 fF slicer inputs
    omega = 2 * math.pi * 2e9
    z = 1 / (1 / 75 + 1j * omega * 300e-15)
    assert pad["return_loss_db"] == pytest.approx(term.return_loss_db(z), abs=0.01)


def test_driver_known_network(bench):
    header, cells, folder = bench
    table = term.driver_table(header, cells, folder, [1, 8])
    assert table[8] == pytest.approx((50, 55), rel=1e-4)
    assert table[1] == pytest.approx((400, 440), rel=1e-4)
    legs, ohm = term.legs_for_corner(header, cells, folder)
    assert legs == 8
    assert ohm == pytest.approx(55, rel=1e-4)
    single = term.driver_impedance(header, cells, folder, 4)
    assert single["up"] == pytest.approx(100, rel=1e-4)
    assert single["down"] == pytest.approx(110, rel=1e-4)


def test_worst_deviation_either_order():
    assert term.worst_deviation((48.0, 53.0), 50) == 53.0
    assert term.worst_deviation((53.0, 48.0), 50) == 53.0
    assert term.worst_deviation((46.0, 52.0), 50) == 46.0
    assert term.worst_deviation((52.0, 46.0), 50) == 46.0


def test_worst_return_loss_either_order():
    good, bad = complex(51, -2), complex(40, -20)
    assert term.return_loss_db(bad) < term.return_loss_db(good)
    assert term.worst_return_loss([good, bad]) == term.return_loss_db(bad)
    assert term.worst_return_loss([bad, good]) == term.return_loss_db(bad)
    # 100 ohm against 50 ohm reflects a third
    assert term.return_loss_db(100) == pytest.approx(20 * math.log10(3))


def test_pick_legs_worse_half():
    # 9 legs has the better pull-up, 8 legs the better worse half
    table = {8: (50.0, 55.0), 9: (44.4, 48.9), 7: (57.1, 62.9)}
    assert term.pick_legs(table) == (8, 55.0)
    swapped = {count: (down, up) for count, (up, down) in table.items()}
    assert term.pick_legs(swapped) == (8, 55.0)


def test_nearest_either_order():
    assert term.nearest([120.0, 103.0, 96.0], 100) == 1
    assert term.nearest([96.0, 103.0, 120.0], 100) == 1
    assert term.nearest([98.0, 102.0], 100) == 0


def test_missing_figure_raises():
    with pytest.raises(term.MeasureError):
        term.parse_figures("up_0 = 100\n", ["up_0", "dn_0"])


@pytest.mark.parametrize("line", ["rdc = abc", "rdc = nan", "rdc = 1.2.3"])
def test_garbled_figure_raises(line):
    with pytest.raises(term.MeasureError):
        term.parse_figures(line + "\n", ["rdc"])


def test_garbled_table_raises(tmp_path):
    table = tmp_path / "zin.txt"
    table.write_text("5e7 50 -1\n1e8 50\n")
    with pytest.raises(term.MeasureError):
        term.read_table(table, 3)
    with pytest.raises(term.MeasureError):
        term.read_table(tmp_path / "absent.txt", 3)


def test_simulator_error_raises(bench):
    # rx_term is present but instantiates an undefined cell, so ngspice itself fails
    header, cells, folder = bench
    cells.write_text(cells.read_text().replace(
        ".ends rx_term", "xbroken pad vss no_such_cell\n.ends rx_term"))
    with pytest.raises(term.MeasureError):
        term.term_sweep(header, cells, folder)


@pytest.mark.parametrize("cell", ["pad_esd", "slicer", "vref_div", "rx_term"])
def test_pad_without_a_block_fails(bench, cell):
    header, cells, folder = bench
    cells.write_text(cells.read_text().replace(f".subckt {cell} ", f".subckt other_{cell} "))
    with pytest.raises(term.MeasureError, match=cell):
        term.term_at(header, cells, folder, up=56, dn=40)


def test_driver_without_tx_sst_fails(bench):
    header, cells, folder = bench
    cells.write_text(cells.read_text().replace(".subckt tx_sst ", ".subckt other_tx_sst "))
    with pytest.raises(term.MeasureError, match="tx_sst"):
        term.legs_for_corner(header, cells, folder)


def test_pad_resistance_is_incremental(bench):
    # A pull-down whose current goes as the square of its voltage has half
    # the incremental resistance of its V/I, so the two readings differ by a
    # factor of 2 at the pull-down and clearly at the pad.
    header, cells, folder = bench
    text = cells.read_text()
    start = text.index(".subckt rx_term ")
    end = text.index(".ends rx_term")
    cells.write_text(text[:start] + """.subckt rx_term pad up0 up1 up2 up3 up4 up5 dn0 dn1 dn2 dn3 dn4 dn5 vdd vss
rup vdd pad 100
bdn pad vss i = 0.01111*v(pad)*v(pad)
""" + text[end:])
    pad = term.term_at(header, cells, folder, up=0, dn=0)
    # operating point: (1.8 - v)/100 = 0.01111 v^2
    k = 0.01111
    v = (-0.01 + math.sqrt(0.01 ** 2 + 4 * k * 0.018)) / (2 * k)
    assert pad["pad_v"] == pytest.approx(v, rel=1e-3)
    assert pad["term_ohm"] == pytest.approx(1 / (0.01 + 2 * k * v), rel=1e-3)


def test_kit_from_environment(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setenv("PDK", "sky130A")
    with pytest.raises(term.MeasureError, match="PDK_ROOT"):
        term.kit_header("tt")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("PDK", raising=False)
    with pytest.raises(term.MeasureError, match="PDK"):
        term.kit_header("tt")
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(term.MeasureError, match="nokit"):
        term.kit_header("tt")
    (tmp_path / "nokit" / "libs.tech" / "combined").mkdir(parents=True)
    header = term.kit_header("ss")
    assert f"{tmp_path}/nokit/libs.tech/combined/corners/ss.spice" in header
    assert ".temp 125" in header


def test_missing_block_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(term, "ROOT", tmp_path)
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "rx_term.sp").write_text("* rx_term\n")
    with pytest.raises(term.MeasureError, match="pad_esd"):
        term.block_cells(tmp_path, ("rx_term", "pad_esd"))


def test_code_out_of_range(bench):
    header, cells, folder = bench
    with pytest.raises(ValueError):
        term.term_at(header, cells, folder, up=64, dn=0)
