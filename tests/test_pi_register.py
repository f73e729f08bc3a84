"""The code register's delay: the kit's flip-flop, the code wire and a copy of one PI code pin's load."""

from pathlib import Path

import pytest

from benches import pi_table, term
from benches.pi_table import SimulationError
from tests import standin_pi as standin
from tests.test_pi_next_stage import devices, subcircuits

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pi_register.sp"


def unit_load(text):
    """The devices of pi_unit that the pin t and its inverter's output tb drive."""
    netlist = subcircuits(text)
    ports, defaults, lines = netlist["pi_unit"]
    found = []
    for fields in lines:
        positional = [field for field in fields[1:] if "=" not in field]
        if positional[1] in ("t", "tb"):
            found.append((positional[1], positional[-1],
                          tuple(sorted(pi_table_values(fields[1 + len(positional):]).items()))))
    return sorted(found)


def pi_table_values(fields):
    return {name: round(float(value), 9) for name, value in (field.split("=", 1) for field in fields)}


def copy_load(text):
    netlist = subcircuits(text)
    ports, defaults, lines = netlist["pi_code_pin"]
    found = []
    for fields in lines:
        if not fields[0].startswith("x"):
            continue
        positional = [field for field in fields[1:] if "=" not in field]
        found.append((positional[1], positional[-1],
                      tuple(sorted(pi_table_values(fields[1 + len(positional):]).items()))))
    return sorted(found)


def test_pin_load_is_the_units_t_devices():
    expected = unit_load((ROOT / "blocks" / "pi.sp").read_text())
    assert len(expected) == 10
    assert [gate for gate, *rest in expected].count("t") == 6
    assert copy_load(DECK.read_text()) == expected


def test_a_changed_unit_is_seen():
    text = (ROOT / "blocks" / "pi.sp").read_text()
    changed = text.replace("xs_qp outn t dqp vss sky130_fd_pr__nfet_01v8_lvt w=2.5",
                           "xs_qp outn t dqp vss sky130_fd_pr__nfet_01v8_lvt w=3")
    assert changed != text
    assert unit_load(changed) != copy_load(DECK.read_text())


def test_the_corner_headers_hold_the_kit_register_models():
    cell = pi_table.kit_cell()
    models = pi_table.device_models(cell)
    assert models == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
                      "sky130_fd_pr__special_nfet_01v8"}
    for corner in term.CORNERS:
        header = term.kit_header(corner)
        defined = set()
        for line in header.splitlines():
            if line.startswith(".include"):
                defined |= pi_table.defined_subckts(line.split()[1])
        assert models <= defined, corner


# the register on a stand-in kit

@pytest.fixture
def kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(standin.kit(tmp_path / "kit")))
    monkeypatch.setenv("PDK", "sky130A")
    (tmp_path / "header.sp").write_text(standin.HEADER)
    return tmp_path


def test_register_delay_on_the_stand_in(kit):
    found = pi_table.register_delay(kit / "header.sp", kit / "run")
    assert 20 < found["rise_ps"] < 1000 and 20 < found["fall_ps"] < 1000
    assert found["delay_ps"] == pytest.approx((found["rise_ps"] + found["fall_ps"]) / 2)
    assert (kit / "run" / "sky130_fd_sc_hd__dfxtp_4.spice").is_file()


def test_register_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        pi_table.kit_cell()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(SimulationError, match="cannot read"):
        pi_table.kit_cell()


def test_kit_without_the_cell_fails(tmp_path, monkeypatch):
    register = standin.REGISTER.replace("sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__dfxtp_2")
    monkeypatch.setenv("PDK_ROOT", str(standin.kit(tmp_path / "kit", register)))
    monkeypatch.setenv("PDK", "sky130A")
    (tmp_path / "header.sp").write_text(standin.HEADER)
    with pytest.raises(SimulationError, match="defines sky130_fd_sc_hd__dfxtp_4 0 times"):
        pi_table.register_delay(tmp_path / "header.sp", tmp_path / "run")


def test_header_without_a_model_of_the_cell_fails(kit):
    header = standin.HEADER.replace("sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__other_nfet")
    (kit / "header.sp").write_text(header)
    with pytest.raises(SimulationError, match="do not define sky130_fd_pr__special_nfet_01v8"):
        pi_table.register_delay(kit / "header.sp", kit / "run")


def test_models_in_included_files_count(kit):
    (kit / "models").mkdir()
    (kit / "models" / "fets.sp").write_text(standin.HEADER)
    (kit / "models" / "top.sp").write_text('.include "fets.sp"\n')
    (kit / "header.sp").write_text(f".include {kit / 'models' / 'top.sp'}\n")
    assert "sky130_fd_pr__special_nfet_01v8" in pi_table.defined_subckts(kit / "header.sp")


def test_register_whose_output_never_moves_fails(tmp_path, monkeypatch):
    register = standin.REGISTER.replace("X10 Q s", "X10 Qx s").replace("X11 Q s", "X11 Qx s")
    monkeypatch.setenv("PDK_ROOT", str(standin.kit(tmp_path / "kit", register + "\n")))
    monkeypatch.setenv("PDK", "sky130A")
    (tmp_path / "header.sp").write_text(standin.HEADER)
    with pytest.raises(SimulationError, match="code pin"):
        pi_table.register_delay(tmp_path / "header.sp", tmp_path / "run")
