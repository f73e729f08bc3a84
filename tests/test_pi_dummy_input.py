"""The other wires' PI input stages on the shared clock are copies of the PI's own input stage."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "blocks" / "pi.sp"
COPIES = [ROOT / "blocks" / "rx_slice.sp", ROOT / "benches" / "clkpath.sp", ROOT / "benches" / "pi.sp"]
GATES = {"cg_ia", "cg_iab", "cg_qa", "cg_qab"}


def elements(text, name):
    """Ports and sorted element lines of a subcircuit, comments dropped."""
    match = re.search(rf"^\.subckt {name} (.*?)\n(.*?)^\.ends {name}\b", text, re.S | re.M)
    assert match, f"no subcircuit {name}"
    lines = [re.split(r"\s[;$]", line)[0].split() for line in match[2].splitlines()]
    return match[1].split(), sorted(fields for fields in lines if fields and fields[0][0] in "xcr")


def test_every_copy_is_the_input_stage_with_the_mixers_gates():
    _, stage = elements(SCHEMATIC.read_text(), "pi_front")
    for path in COPIES:
        ports, lines = elements(path.read_text(), "pi_dummy_input")
        assert ports == ["i", "ib", "q", "qb", "vdd", "vss"], path
        assert [line for line in lines if line[0] not in GATES] == stage, path
        gates = [line for line in lines if line[0] in GATES]
        assert len(gates) == 4 and all(line[2] == "vss" for line in gates), path


def test_each_deck_loads_the_clocks_with_fifteen():
    for path in COPIES:
        found = re.findall(r"^x\S+ (\S+ \S+ \S+ \S+) \S+ \S+ pi_dummy_input m=15$", path.read_text(),
                           re.M)
        assert len(found) == 1, path


def test_a_changed_input_stage_is_seen():
    text = SCHEMATIC.read_text()
    start = text.index(".subckt pi_front ")
    changed = text[:start] + text[start:].replace("w=0.5 l=0.15", "w=0.6 l=0.15", 1)
    _, stage = elements(changed, "pi_front")
    _, lines = elements(COPIES[0].read_text(), "pi_dummy_input")
    assert [line for line in lines if line[0] not in GATES] != stage
