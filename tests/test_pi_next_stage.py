"""The PI bench loads each output with copies of the clock devices of the slicer, the demux and the divider."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pi.sp"
COPIES = {"pi_next_slicer": "slicer", "pi_next_demux": "demux4", "pi_next_divider": "rxdiv"}
LOADS = {"clk_d": ["pi_next_slicer", "pi_next_demux", "pi_next_divider"],
         "clk_db": ["pi_next_slicer", "pi_next_demux"],
         "clk_e": ["pi_next_slicer", "pi_next_demux"],
         "clk_eb": ["pi_next_slicer", "pi_next_demux"]}


def subcircuits(text):
    """{name: (ports, defaults, lines)} of a netlist, continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s[;$]", line)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        fields = line.split()
        if fields[0].lower() == ".subckt":
            ports = [field for field in fields[2:] if "=" not in field]
            current = (ports, values(fields[2 + len(ports):], {}), [])
            found[fields[1]] = current
        elif fields[0].lower() == ".ends":
            current = None
        elif current is not None:
            current[2].append(fields)
    return found


def values(fields, scope):
    """The name=value fields of a line, each value a number or an expression in braces of scope."""
    result = {}
    for field in fields:
        name, value = field.split("=", 1)
        if value.startswith("{"):
            value = eval(value.strip("{}"), {"__builtins__": {}}, dict(scope))
        result[name] = round(float(value), 9)
    return result


def devices(netlist, name, nets=None, scope=None):
    """Every transistor under subcircuit name as (model, drain, gate, source, bulk, parameters),
    nets named as at the top of name; inner nets are None."""
    ports, defaults, lines = netlist[name]
    nets = nets or {port: port for port in ports}
    scope = {**defaults, **(scope or {})}
    found = []
    for fields in lines:
        if not fields[0].lower().startswith("x"):
            continue
        positional = [field for field in fields[1:] if "=" not in field]
        parameters = values(fields[1 + len(positional):], scope)
        model, connections = positional[-1], [nets.get(net) for net in positional[:-1]]
        if model in netlist:
            inner = dict(zip(netlist[model][0], connections))
            found += devices(netlist, model, inner, parameters)
        else:
            assert model.startswith("sky130_fd_pr__"), f"unknown model {model}"
            found.append((model, *connections, tuple(sorted(parameters.items()))))
    return found


def clock_devices(block, port="clk"):
    """The block's transistors gated by its clock port, drains left out (the copies tie them)."""
    netlist = subcircuits((ROOT / "blocks" / f"{block}.sp").read_text())
    return sorted((model, source, bulk, parameters)
                  for model, drain, gate, source, bulk, parameters in devices(netlist, block)
                  if gate == port)


def copied_devices(text, copy):
    netlist = subcircuits(text)
    found = devices(netlist, copy)
    assert all(gate == "clk" for model, drain, gate, source, bulk, parameters in found)
    return sorted((model, source, bulk, parameters)
                  for model, drain, gate, source, bulk, parameters in found)


@pytest.mark.parametrize("copy, block", COPIES.items())
def test_copy_is_the_blocks_clock_devices(copy, block):
    expected = clock_devices(block)
    assert expected, f"no device of {block} is gated by its clock"
    assert copied_devices(DECK.read_text(), copy) == expected


def test_slicer_copy_has_the_tail_and_every_precharge():
    models = [model for model, *rest in clock_devices("slicer")]
    assert models.count("sky130_fd_pr__nfet_01v8") == 1
    assert models.count("sky130_fd_pr__pfet_01v8") == 4


def test_a_changed_block_is_seen(tmp_path):
    text = (ROOT / "blocks" / "slicer.sp").read_text().replace("w=12 l=0.15 nf=4", "w=10 l=0.15 nf=4")
    netlist = subcircuits(text)
    changed = sorted((model, source, bulk, parameters)
                     for model, drain, gate, source, bulk, parameters in devices(netlist, "slicer")
                     if gate == "clk")
    assert changed != copied_devices(DECK.read_text(), "pi_next_slicer")


def test_a_changed_inverter_size_is_seen():
    text = (ROOT / "blocks" / "demux4.sp").read_text()
    text = text.replace("xckn ckn clk vdd vss demux4_inverter wn=1 wp=2",
                        "xckn ckn clk vdd vss demux4_inverter wn=1 wp=3")
    netlist = subcircuits(text)
    changed = sorted((model, source, bulk, parameters)
                     for model, drain, gate, source, bulk, parameters in devices(netlist, "demux4")
                     if gate == "clk")
    assert changed != copied_devices(DECK.read_text(), "pi_next_demux")


def test_each_output_drives_its_next_stages_and_the_lanes_wire():
    text = DECK.read_text()
    for output, copies in LOADS.items():
        found = sorted(line.split()[-1] for line in text.splitlines()
                       if re.match(rf"x\S+ {output} vdd 0 pi_next_\w+$", line))
        assert found == sorted(copies), output
    lane = (ROOT / "blocks" / "rx_slice.sp").read_text()
    for output in LOADS:
        wire = re.search(rf"^cw_{output} {output} vss (\S+)", lane, re.M)
        assert wire, f"rx_slice.sp has no wire estimate on {output}"
        assert re.search(rf"^cw_{output} {output} 0 {re.escape(wire[1])}$", text, re.M), output


@pytest.mark.parametrize("copy, block", COPIES.items())
def test_copy_keeps_only_the_blocks_own_wire_estimates(copy, block):
    copied = [fields for fields in subcircuits(DECK.read_text())[copy][2] if fields[0].startswith("c")]
    own = subcircuits((ROOT / "blocks" / f"{block}.sp").read_text())[block][2]
    for fields in copied:
        assert fields in own, f"{' '.join(fields)} is not in blocks/{block}.sp"
