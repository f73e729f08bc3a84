"""The PI bench's pi_load, the load of one wire's PI on the clocks, is the drawn PI's own input stage."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "blocks" / "pi2.sp"
DECK = ROOT / "benches" / "pi2.sp"


def body(text, name):
    match = re.search(rf"^\.subckt {name} (.*?)\n(.*?)^\.ends {name}\b", text, re.S | re.M)
    assert match, f"no subcircuit {name}"
    devices = sorted(line.split() for line in match[2].splitlines() if line.startswith("x"))
    return match[1].split(), devices


def test_pi_load_is_the_input_stage():
    assert body(DECK.read_text(), "pi_load") == body(SCHEMATIC.read_text(), "pi_input")


def test_deck_loads_the_clocks_with_fifteen():
    text = DECK.read_text()
    assert len(re.findall(r"^x\S+ .* pi_load m=15$", text, re.M)) == 1
    assert not re.search(r"^x.* pi_input( m=\d+)?$", text, re.M)


def test_a_changed_input_stage_is_seen():
    text = SCHEMATIC.read_text().replace("w=0.5 l=0.15", "w=0.6 l=0.15", 1)
    assert body(text, "pi_input") != body(DECK.read_text(), "pi_load")
