"""The PI layout script: its GDS, its ports, and a kit it cannot draw for."""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "pi.py"
CASES = ROOT / "tests" / "cases"

PORTS = ("i ib q qb ibias " + " ".join(f"dt{k}" for k in range(16)) + " dsi dsq "
         + " ".join(f"et{k}" for k in range(16)) + " esi esq clk_d clk_db clk_e clk_eb vdd vss").split()

READ_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cells()
print("top", " ".join(cell.name for cell in top))
for pin_layer in ((68, 16), (69, 16), (70, 16)):
    for shape in top[0].shapes(layout.layer(*pin_layer)).each():
        if shape.is_text():
            print("label", shape.text_string)
"""


def python_exe():
    exe = os.environ.get("PYTHON_EXE")
    assert exe, "PYTHON_EXE must name the Python that has the klayout module"
    return exe


def run_script(args, env=None):
    return subprocess.run([python_exe(), str(SCRIPT), *args], cwd=ROOT, capture_output=True, text=True,
                          env=env, timeout=300)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    target = tmp_path_factory.mktemp("layout") / "pi.gds"
    result = run_script([str(target)])
    assert result.returncode == 0, result.stderr
    assert target.is_file()
    return target


def test_top_cell_and_every_port_labelled(gds):
    result = subprocess.run([python_exe(), "-c", READ_GDS, str(gds)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "top pi"
    labels = [line.split()[1] for line in lines if line.startswith("label ")]
    assert sorted(labels) == sorted(PORTS)


def test_wrong_kit_fails(tmp_path):
    env = dict(os.environ, PDK="nokit")
    target = tmp_path / "pi.gds"
    result = run_script([str(target)], env=env)
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert not target.exists()


def test_missing_kit_root_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_script([str(tmp_path / "pi.gds")], env=env)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr


@pytest.mark.parametrize("netlist, says", [
    ("pi_layout_no_mixer.sp", "pi_mixer is missing"),
    ("pi_layout_unknown_model.sp", "no drawing for sky130_fd_pr__nfet_g5v0d10v5"),
    ("pi_layout_absent.sp", "is missing"),
])
def test_unusable_netlist_fails(tmp_path, netlist, says):
    target = tmp_path / "pi.gds"
    result = run_script([str(target), "--netlist", str(CASES / netlist)])
    assert result.returncode != 0
    assert says in result.stderr
    assert not target.exists()


SLOTS = """
import sys
sys.path.insert(0, "layout")
import pi
print(repr(pi.unit_slots()))
"""


def test_unit_slots_are_common_centroid():
    result = subprocess.run([python_exe(), "-c", SLOTS], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    slots = eval(result.stdout)
    assert sorted(slots) == list(range(16))
    assert len(set(slots.values())) == 16
    assert all(1 <= column <= 8 and row in (0, 1) for row, column in slots.values())

    # each pair of codes point-symmetric about the centre (row 0.5, column 4.5)
    for j in range(8):
        (row_a, column_a), (row_b, column_b) = slots[2 * j], slots[2 * j + 1]
        assert row_a + row_b == 1 and column_a + column_b == 9
    assert slots[0] == (0, 4) and slots[1] == (1, 5) and slots[2] == (1, 4) and slots[3] == (0, 5)
