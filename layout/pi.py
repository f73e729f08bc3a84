"""Layout of the phase interpolator's second version (blocks/pi2.sp), drawn with klayout.db."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import parts  # noqa: E402
from parts import Block, Capacitor, Instance, LayoutError, Resistor, Row, Strip, Tap  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "blocks" / "pi2.sp"
OUTPUT = ROOT / "build" / "layout" / "pi.gds"

PORTS = ("i ib q qb ibias " + " ".join(f"dt{k}" for k in range(16)) + " dsi dsq "
         + " ".join(f"et{k}" for k in range(16)) + " esi esq clk_d clk_db clk_e clk_eb vdd vss").split()

FINGER_MAX = 4.0
ROW_TAP_SPACING = 10.0
RUN_GAP = 1.2
UNITS = 16
STRIP_GATES = 10
UNIT_N_ROWS = 3
CORRIDOR = 10.0
MIXER_GAP = 4.0


# kit

def load_layers():
    root, kit = os.environ.get("PDK_ROOT"), os.environ.get("PDK")
    if not root or not kit:
        raise LayoutError("PDK_ROOT and PDK must name the kit")
    properties = Path(root) / kit / "libs.tech" / "klayout" / "tech" / f"{kit}.lyp"
    if not kit.startswith("sky130") or not properties.is_file():
        raise LayoutError(f"no SKY130 layer properties for kit {kit} under {root}")
    numbers = dict(re.findall(r"<name>(\S+) - (\d+/\d+)</name>", properties.read_text()))
    names = {
        "nwell": "nwell.drawing", "diff": "diff.drawing", "tap": "tap.drawing", "poly": "poly.drawing",
        "polyres": "poly.res", "licon": "licon1.drawing", "li": "li1.drawing", "mcon": "mcon.drawing",
        "met1": "met1.drawing", "via1": "via.drawing", "met2": "met2.drawing", "via2": "via2.drawing",
        "met3": "met3.drawing", "via3": "via3.drawing", "met4": "met4.drawing", "capm": "capm.drawing",
        "rpm": "rpm.drawing", "nsdm": "nsdm.drawing", "psdm": "psdm.drawing", "npc": "npc.drawing",
        "lvtn": "lvtn.drawing", "met1pin": "met1.pin", "met2pin": "met2.pin", "met3pin": "met3.pin",
    }
    layers = {}
    for key, name in names.items():
        if name not in numbers:
            raise LayoutError(f"layer {name} is not in {properties}")
        layer, datatype = numbers[name].split("/")
        layers[key] = (int(layer), int(datatype))
    parts.LAYERS.update(layers)


# netlist

class Device:
    def __init__(self, name, model, nets, params, scope=None):
        self.name = name
        self.model = model
        self.nets = nets
        self.params = params
        self.scope = scope or {}

    def value(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise LayoutError(f"{self.name}: no {key}")
            return default
        return evaluate(self.params[key], self.scope, self.name)


def evaluate(text, scope, where):
    """A number, or a brace expression of the subcircuit's parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    if not re.fullmatch(r"[\w.+\-*/() ]+", text):
        raise LayoutError(f"{where}: cannot read the value {text}")
    try:
        return float(eval(text, {"__builtins__": {}}, dict(scope)))
    except (NameError, SyntaxError, TypeError, ZeroDivisionError) as error:
        raise LayoutError(f"{where}: cannot read the value {text} ({error})") from None


def read_netlist(path):
    if not path.is_file():
        raise LayoutError(f"netlist {path} is missing")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
            current = {"ports": [w for w in words[2:] if "=" not in w], "items": [], "defaults": defaults}
            subckts[words[1]] = current
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            nets = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            current["items"].append((words[0], nets[-1], nets[:-1], params))
        elif current is not None and head.startswith("c"):
            continue
        elif current is not None:
            raise LayoutError(f"unread line in {path.name}: {line}")
    return subckts


def flatten(subckts, name, prefix="", nets=None, scope=None):
    """Every kit device below subcircuit name, with its nets renamed to this level."""
    definition = subckts[name]
    mapping = dict(nets or {})
    for port in definition["ports"]:
        mapping.setdefault(port, port)
    scope = dict(scope or {})
    for key, text in definition.get("defaults", {}).items():
        scope.setdefault(key, evaluate(text, {}, name))
    devices = []
    for instance, model, pins, params in definition["items"]:
        local = [mapping.get(net, f"{prefix}{net}") for net in pins]
        if model.startswith("sky130_fd_pr__"):
            devices.append(Device(prefix + instance, model, local, params, scope))
        elif model in subckts:
            inner = dict(zip(subckts[model]["ports"], local))
            if evaluate(params.get("m", "1"), scope, prefix + instance) != 1:
                raise LayoutError(f"{prefix}{instance}: m on a subcircuit is not drawn")
            values = {key: evaluate(text, scope, prefix + instance) for key, text in params.items() if key != "m"}
            devices += flatten(subckts, model, f"{prefix}{instance}.", inner, values)
        else:
            raise LayoutError(f"{prefix}{instance}: unknown model {model}")
    return devices


# devices to parts

def mos_kind(model):
    kinds = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__nfet_01v8_lvt": "nlvt", "sky130_fd_pr__pfet_01v8": "p"}
    if model not in kinds:
        raise LayoutError(f"no drawing for {model}")
    return kinds[model]


def strip_items(device, flip=False):
    drain, gate, source, bulk = device.nets
    w, l = device.value("w"), device.value("l")
    fingers = math.ceil(w / FINGER_MAX - 1e-9) * round(device.value("m", 1))
    finger_w = parts.snap(w / math.ceil(w / FINGER_MAX - 1e-9))
    ends = (drain, source) if flip else (source, drain)
    items = [ends[0]]
    for k in range(fingers):
        items += [(gate, l), ends[(k + 1) % 2]]
    return finger_w, items


def row_parts(devices, kind, dummy=False):
    """Parts for the devices given: MOS of one kind and finger width are chained on shared diffusions."""
    elements, groups = [], {}
    for device in devices:
        model = device.model
        if "res_high_po" in model:
            elements.append(Resistor(device.value("w"), device.value("l"), device.nets[0], device.nets[1]))
        elif "cap_mim" in model:
            elements.append(Capacitor(device.value("w"), device.value("l"), device.nets[0], device.nets[1]))
        else:
            w = strip_items(device)[0]
            groups.setdefault((mos_kind(model), w), []).append(device)
    for (device_kind, w), group in groups.items():
        for items in split_chains(chain_devices(group)):
            if dummy:
                rail = "vdd" if device_kind == "p" else "vss"
                items = [(rail, item[1]) if isinstance(item, tuple) else rail for item in items]
            elements.append(Strip(device_kind, w, items))
    return elements


def chain_devices(devices):
    """Diffusion chains, each device joined where its end net meets a chain's end."""
    unused = list(devices)
    chains = []
    while unused:
        degree = {}
        for device in unused:
            items = strip_items(device)[1]
            for net in (items[0], items[-1]):
                degree[net] = degree.get(net, 0) + 1
        start, flip = unused[0], False
        for device in unused:
            items = strip_items(device)[1]
            if degree[items[0]] % 2:
                start, flip = device, False
                break
            if degree[items[-1]] % 2:
                start, flip = device, True
                break
        unused.remove(start)
        chain = list(strip_items(start, flip)[1])
        while True:
            for device in unused:
                straight, flipped = strip_items(device)[1], strip_items(device, True)[1]
                if straight[0] == chain[-1]:
                    chain += straight[1:]
                elif flipped[0] == chain[-1]:
                    chain += flipped[1:]
                else:
                    continue
                unused.remove(device)
                break
            else:
                break
        chains.append(chain)
    return chains


def split_chains(chains):
    """Chains cut into strips of at most STRIP_GATES gates, each cut at a source or drain."""
    strips = []
    for chain in chains:
        while len(chain) > 2 * STRIP_GATES + 1:
            strips.append(chain[:2 * STRIP_GATES + 1])
            chain = chain[2 * STRIP_GATES:]
        strips.append(chain)
    return strips


class Spacer(parts.Element):
    kind = "gap"

    def __init__(self, width):
        self.width = parts.snap(width)
        self.height = 0.0

    def draw(self, canvas, x0, y0):
        pass


def device_kind(device):
    if "res_high_po" in device.model:
        return "r"
    if "cap_mim" in device.model:
        return "c"
    return "p" if mos_kind(device.model) == "p" else "n"


def pack_rows(devices, width):
    """Parts packed into rows no wider than width, tallest first; each row holds runs of one kind each."""
    groups = {}
    for device in devices:
        groups.setdefault(device.name.rsplit(".", 1)[0] if "." in device.name else "", []).append(device)
    elements = []
    for order, group in enumerate(groups.values()):
        for kind in ("c", "r", "n", "p"):
            for element in row_parts([d for d in group if device_kind(d) == kind], kind):
                element.group = order
                elements.append(element)
    elements.sort(key=lambda e: (-height_class(e.height), e.group))
    shelves = []
    for element in elements:
        for shelf in shelves:
            if row_width(shelf + [element]) <= width:
                shelf.append(element)
                break
        else:
            shelves.append([element])
    return [Row(row_elements(shelf)) for shelf in shelves]


def height_class(height):
    return 3 if height > 6 else 2 if height > 3.5 else 1


RUN_ORDER = {"c": 0, "r": 1, "n": 2, "nlvt": 2, "p": 3}


def row_elements(shelf):
    """A shelf's parts group by group, in runs of one kind with taps in the MOS runs and a gap between runs."""
    placed, runs = [], []
    for element in sorted(shelf, key=lambda e: (e.group, RUN_ORDER[e.kind])):
        if runs and RUN_ORDER[runs[-1][-1].kind] == RUN_ORDER[element.kind]:
            runs[-1].append(element)
        else:
            runs.append([element])
    for run in runs:
        if placed:
            placed.append(Spacer(RUN_GAP))
        order = RUN_ORDER[run[0].kind]
        placed += with_taps(run, "p" if order == 3 else "n") if order >= 2 else run
    return placed


def row_width(shelf):
    return sum(e.width for e in row_elements(shelf))


def with_taps(elements, kind):
    tapped, since = [Tap(kind, "vdd" if kind == "p" else "vss")], 0.0
    for element in elements:
        if since > ROW_TAP_SPACING:
            tapped.append(Tap(kind, "vdd" if kind == "p" else "vss"))
            since = 0.0
        tapped.append(element)
        since += element.width
    return tapped


# floorplan

def unit_slots():
    """Array row and column of each thermometer unit, columns 1 to 8 between the dummies.

    Units 2j and 2j + 1 sit point-symmetric about the array's centre, so every group of four
    codes from the first has its centroid there.
    """
    slots = {}
    for j in range(UNITS // 2):
        left, right = 4 - j // 2, 5 + j // 2
        first, second = ((0, left), (1, right)) if j % 2 == 0 else ((1, left), (0, right))
        slots[2 * j], slots[2 * j + 1] = first, second
    return slots


def unit_rows(devices):
    """The mixer's units in a common-centroid array of two rows, a dummy unit at each end of each row."""
    units = {}
    for device in devices:
        match = re.match(r"xu(\d+)\.(.*)", device.name)
        units.setdefault(int(match.group(1)), []).append(device)
    if sorted(units) != list(range(UNITS)):
        raise LayoutError(f"expected units xu0 to xu{UNITS - 1}, found {sorted(units)}")

    # every unit drawn alike: its n parts shared between two rows of about equal width, its p parts in one
    slots = unit_slots()
    columns = UNITS // 2 + 2
    grid = [[None] * columns for _ in range(2)]
    for k, (row, column) in slots.items():
        grid[row][column] = k
    segments = {}
    for array_row, order in enumerate(grid):
        for position, k in enumerate(order):
            source = units[0 if k is None else k]
            if any(device_kind(d) not in "np" for d in source):
                raise LayoutError("a unit holds a passive device, which the unit array does not place")
            n_parts = row_parts([d for d in source if device_kind(d) == "n"], "n", dummy=k is None)
            p_parts = row_parts([d for d in source if device_kind(d) == "p"], "p", dummy=k is None)
            halves = [[] for _ in range(UNIT_N_ROWS)]
            for element in sorted(n_parts, key=lambda e: -e.width):
                min(halves, key=lambda half: sum(e.width for e in half)).append(element)
            left = position < columns / 2
            for index, (elements, kind) in enumerate([(half, "n") for half in halves] + [(p_parts, "p")]):
                segment = with_taps(elements, kind)
                segments.setdefault((array_row, index), (kind, []))[1].append(
                    (mirror_segment(segment) if left else segment, left))
    pitch = max(sum(e.width for e in segment) for _, row in segments.values() for segment, _ in row)
    rows = []
    for key in sorted(segments):
        kind, row_segments = segments[key]
        elements = []
        for segment, left in row_segments:
            spacer = Spacer(pitch - sum(e.width for e in segment))
            elements += [spacer] + segment if left else segment + [spacer]
        rows.append(Row(elements, kind))
    return rows, pitch * columns


def mirror_segment(elements):
    """The same parts drawn right to left, for the units left of the array's centre."""
    mirrored = []
    for element in reversed(elements):
        if isinstance(element, Strip):
            sd = element.sd[::-1]
            gates = element.gates[::-1]
            items = [sd[0]]
            for gate, net in zip(gates, sd[1:]):
                items += [gate, net]
            element = Strip(element.kind, element.w, items)
        mirrored.append(element)
    return mirrored


def mixer_block(layout, subckts):
    devices = flatten(subckts, "pi_mixer")
    units = [d for d in devices if re.match(r"xu\d+\.", d.name)]
    others = [d for d in devices if d not in units]
    unit_array, width = unit_rows(units)

    # The shapers take the last rows, at the top edge where the clocks come in, so that the
    # clock inputs and the shaped clocks stay short and alike.
    front = [d for d in others if d.name.startswith("xshape")]
    rest = [d for d in others if d not in front]
    rows = pack_rows(rest, width) + unit_array + pack_rows(front, width)

    # The four clock inputs, shared with the other mixer, leave next to the inner edge.
    exports = subckts["pi_mixer"]["ports"]
    return Block(layout, "pi_mixer", rows, exports, hints={net: 1.0 for net in exports[:4]})


def pi_block(layout, subckts):
    mixer = mixer_block(layout, subckts)
    ports = subckts["pi"]["ports"]
    if ports != PORTS:
        raise LayoutError(f"pi ports differ from the layout's: {ports}")
    items = {instance: (model, pins) for instance, model, pins, _ in subckts["pi"]["items"]}
    for instance in ("xdata", "xedge"):
        if items.get(instance, ("",))[0] != "pi_mixer":
            raise LayoutError(f"{instance} is not a pi_mixer")
    data = Instance(mixer, dict(zip(subckts["pi_mixer"]["ports"], items["xdata"][1])), mirror=True)
    edge = Instance(mixer, dict(zip(subckts["pi_mixer"]["ports"], items["xedge"][1])))
    rows = [Row([data, Spacer(MIXER_GAP), edge], "b")]

    # Rows above the mixers, each centred on the line between them, the shapers' parts in the
    # middle so that their outputs, shared by both mixers, stay short and alike.
    rest = [d for d in flatten(subckts, "pi") if not d.name.startswith(("xdata.", "xedge."))]
    width = 2 * mixer.width + MIXER_GAP
    shapers = [d for d in rest if d.name.startswith("xshape")]
    others = [d for d in rest if d not in shapers]
    caps = [d for d in others if device_kind(d) == "c"]
    shaper_caps = [d for d in shapers if device_kind(d) == "c"]
    half, split = len(caps) // 2, len(shaper_caps) // 2
    rows += centred_row(caps[:half] + shaper_caps[:split], width, shaper_caps[split:] + caps[half:])
    rows += centred_row([d for d in shapers if device_kind(d) == "r"], width)
    rows += centred_row([d for d in others if device_kind(d) != "c"], width)
    clocks = items["xdata"][1][:4]
    top = Block(layout, "pi", rows, PORTS, top=True, hints={net: width / 2 for net in clocks})
    top.label_ports()
    return top


def centred_row(devices, width, right=()):
    """One row of parts about the centre line, in the order given and in runs of one kind each.

    Parts in right go to the right of a corridor on the centre line, which keeps the shared
    nets' spines free to drop between the mixers.
    """
    halves = []
    for group in (devices, right):
        elements = []
        for order, device in enumerate(group):
            for element in row_parts([device], device_kind(device)):
                element.group = order
                elements.append(element)
        halves.append(row_elements(elements) if elements else [])
    if not any(halves):
        return []
    left_width = sum(e.width for e in halves[0])
    if not right:
        return [Row([Spacer((width - left_width) / 2)] + halves[0])]
    return [Row([Spacer(width / 2 - CORRIDOR / 2 - left_width)] + halves[0] + [Spacer(CORRIDOR)] + halves[1])]


def build(output, netlist=NETLIST):
    load_layers()
    subckts = read_netlist(netlist)
    for name in ("pi", "pi_mixer"):
        if name not in subckts:
            raise LayoutError(f"subcircuit {name} is missing from {netlist}")
    for device in flatten(subckts, "pi"):
        device_kind(device)
    layout = db.Layout()
    layout.dbu = 0.001
    top = pi_block(layout, subckts)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    return top


def plot(gds, target):
    """A PNG of the layout, drawn by KLayout's own viewer."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds))
    view.max_hier()
    colours = (("nwell", 0xc8e6c9), ("diff", 0x43a047), ("tap", 0x2e7d32), ("poly", 0xe53935), ("li", 0x8e24aa),
               ("met1", 0x1e88e5), ("met2", 0xfb8c00), ("met3", 0x00acc1), ("capm", 0x6d4c41))
    view.clear_layers()
    for key, colour in colours:
        node = lay.LayerPropertiesNode()
        node.source = "%d/%d@1" % parts.LAYERS[key]
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0 if key in ("nwell", "capm") else 2
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    width = 1000
    view.save_image(str(target), width, max(200, round(width * box.height() / box.width())))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default=str(OUTPUT))
    parser.add_argument("--plot", help="write a picture of the layout to this PNG")
    parser.add_argument("--netlist", default=str(NETLIST), help="the PI's schematic")
    args = parser.parse_args()
    try:
        top = build(Path(args.output), Path(args.netlist))
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    print(f"pi: {top.width:.2f} x {top.height:.2f} um, {top.width * top.height:.0f} um2")
    if args.plot:
        plot(Path(args.output), args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
