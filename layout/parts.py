"""SKY130 device cells and the row, channel and spine wiring of the PI layout."""

import klayout.db as db

# Layer numbers, filled from the kit's layer properties by the drawing script
LAYERS = {}

GRID = 0.005


class LayoutError(Exception):
    pass


# wiring pitches
TRACK_PITCH = 0.48
TRACK_WIDTH = 0.14
SPINE_PITCH = 0.7
SPINE_WIDTH = 0.34
RISER_WIDTH = 0.17
M3_RISER_WIDTH = 0.34


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    """Shapes of one cell, in um, drawn on named layers."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layer_index = {key: layout.layer(*number) for key, number in LAYERS.items()}
        self.flip = None

    def box(self, layer, x1, y1, x2, y2):
        if self.flip is not None:
            y1, y2 = 2 * self.flip - y1, 2 * self.flip - y2
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        dbu = self.layout.dbu
        self.cell.shapes(self.layer_index[layer]).insert(
            db.Box(round(snap(x1) / dbu), round(snap(y1) / dbu), round(snap(x2) / dbu), round(snap(y2) / dbu)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, x, y, text):
        dbu = self.layout.dbu
        self.centred(layer, x, y, 0.1, 0.1)
        self.cell.shapes(self.layer_index[layer]).insert(
            db.Text(text, db.Trans(round(snap(x) / dbu), round(snap(y) / dbu))))


def cut_row(length, size, space, enclosure):
    """Centres of as many cuts as fit in a span of the given length."""
    count = max(1, int((length - 2 * enclosure + space) // (size + space)))
    used = count * size + (count - 1) * space
    first = (length - used) / 2 + size / 2
    return [snap(first + i * (size + space)) for i in range(count)]


class Pin:
    def __init__(self, x, y, net, layer="met1", inner=None, clearance=0.7):
        self.x, self.y, self.net, self.layer, self.inner = x, y, net, layer, inner
        self.clearance = clearance


class Element:
    """A placed part of a row: its box starts at x = 0, y = 0 and its pins leave through the top."""

    kind = "n"
    width = 0.0
    height = 0.0
    met3 = False

    def pins(self):
        return []

    def draw(self, canvas, x0, y0):
        raise NotImplementedError


# MOS strip

class Strip(Element):
    """Diffusion strip with its gates: items = [sd, (gate, l), sd, (gate, l), sd, ...]."""

    def __init__(self, kind, w, items):
        self.kind = kind
        self.w = w
        self.items = items
        self.sd = items[0::2]
        self.gates = items[1::2]
        self.columns = [0.345]
        for net, length in self.gates:
            pitch = snap(max(0.8, length + 0.36))
            self.columns.append(snap(self.columns[-1] + pitch))
        self.gate_x = [snap((a + b) / 2) for a, b in zip(self.columns, self.columns[1:])]
        self.diff_left = self.columns[0] - 0.145
        self.diff_right = self.columns[-1] + 0.145
        self.width = snap(self.diff_right + 0.2)
        self.pad_y = snap(w + 0.385)
        self.height = snap(self.pad_y + 0.3)

    def pins(self):
        mcons = self.mcon_y()
        pins = [Pin(x, self.height, net, inner=(mcons[0], mcons[-1])) for x, net in zip(self.columns, self.sd)]
        pins += [Pin(x, self.height, net) for x, (net, _) in zip(self.gate_x, self.gates)]
        return pins

    def mcon_y(self):
        licons = cut_row(self.w, 0.17, 0.17, 0.04)
        li_low, li_high = licons[0] - 0.165, licons[-1] + 0.165
        return [snap(li_low + y) for y in cut_row(li_high - li_low, 0.17, 0.19, 0.0)]

    def draw(self, canvas, x0, y0):
        w = self.w
        canvas.box("diff", x0 + self.diff_left, y0, x0 + self.diff_right, y0 + w)
        implant = "psdm" if self.kind == "p" else "nsdm"
        canvas.box(implant, x0, y0 - 0.125, x0 + self.width, y0 + w + 0.125)
        if self.kind == "nlvt":
            canvas.box("lvtn", x0, y0 - 0.18, x0 + self.width, y0 + w + 0.18)

        # source and drain columns
        licons = cut_row(w, 0.17, 0.17, 0.04)
        li_low, li_high = licons[0] - 0.165, licons[-1] + 0.165
        mcons = self.mcon_y()
        for x in self.columns:
            for y in licons:
                canvas.centred("licon", x0 + x, y0 + y, 0.17, 0.17)
            canvas.box("li", x0 + x - 0.085, y0 + li_low, x0 + x + 0.085, y0 + li_high)
            for y in mcons:
                canvas.centred("mcon", x0 + x, y0 + y, 0.17, 0.17)
            canvas.box("met1", x0 + x - 0.115, y0 + mcons[0] - 0.145, x0 + x + 0.115, y0 + mcons[-1] + 0.145)
            canvas.box("met1", x0 + x - RISER_WIDTH / 2, y0 + mcons[0], x0 + x + RISER_WIDTH / 2, y0 + self.height)

        # gates and their contacts above the diffusion
        for x, (net, length) in zip(self.gate_x, self.gates):
            canvas.box("poly", x0 + x - length / 2, y0 - 0.13, x0 + x + length / 2, y0 + self.pad_y)
            canvas.centred("poly", x0 + x, y0 + self.pad_y, max(0.33, length), 0.33)
            canvas.centred("licon", x0 + x, y0 + self.pad_y, 0.17, 0.17)
            canvas.centred("li", x0 + x, y0 + self.pad_y, 0.17, 0.33)
            canvas.centred("mcon", x0 + x, y0 + self.pad_y, 0.17, 0.17)
            canvas.centred("met1", x0 + x, y0 + self.pad_y, 0.23, 0.29)
            canvas.box("met1", x0 + x - RISER_WIDTH / 2, y0 + self.pad_y, x0 + x + RISER_WIDTH / 2, y0 + self.height)
        if self.gates:
            first = self.gate_x[0] - max(0.33, self.gates[0][1]) / 2
            last = self.gate_x[-1] + max(0.33, self.gates[-1][1]) / 2
            canvas.box("npc", x0 + first - 0.1, y0 + self.pad_y - 0.185, x0 + last + 0.1, y0 + self.pad_y + 0.185)


class Tap(Element):
    """Substrate tap (vss, among n parts) or well tap (vdd, among p parts)."""

    def __init__(self, kind, net, height=0.6):
        self.kind = kind
        self.net = net
        self.tap_height = height
        self.width = 0.81
        self.height = snap(height + 0.3)

    def pins(self):
        return [Pin(0.405, self.height, self.net)]

    def draw(self, canvas, x0, y0):
        x = x0 + 0.405
        canvas.box("tap", x - 0.205, y0, x + 0.205, y0 + self.tap_height)
        implant = "nsdm" if self.kind == "p" else "psdm"
        canvas.box(implant, x0, y0 - 0.125, x0 + self.width, y0 + self.tap_height + 0.125)
        licons = cut_row(self.tap_height, 0.17, 0.17, 0.12)
        for y in licons:
            canvas.centred("licon", x, y0 + y, 0.17, 0.17)
        canvas.box("li", x - 0.085, y0 + licons[0] - 0.165, x + 0.085, y0 + licons[-1] + 0.165)
        canvas.centred("mcon", x, y0 + licons[0], 0.17, 0.17)
        canvas.centred("met1", x, y0 + licons[0], 0.23, 0.29)
        canvas.box("met1", x - RISER_WIDTH / 2, y0 + licons[0], x + RISER_WIDTH / 2, y0 + self.height)


# high-resistance poly bar

class Resistor(Element):
    """A straight res_high_po bar, heads at both ends; nets = (left head, right head)."""

    kind = "r"
    HEAD = 2.08

    def __init__(self, w, l, left, right):
        self.w = w
        self.l = l
        self.nets = (left, right)
        self.rpm_height = max(1.27, w + 0.4)
        self.bar_y = snap((self.rpm_height - w) / 2)
        self.left_head = 0.2
        self.width = snap(self.left_head + 2 * self.HEAD + l + 0.2)
        self.height = snap(self.rpm_height + 0.2)

    def head_centres(self):
        return (snap(self.left_head + 1.08), snap(self.left_head + self.HEAD + self.l + 1.0))

    def pins(self):
        left, right = self.head_centres()
        return [Pin(left, self.height, self.nets[0]), Pin(right, self.height, self.nets[1])]

    def draw(self, canvas, x0, y0):
        w, l = self.w, self.l
        bar_left = x0 + self.left_head
        bar_right = bar_left + 2 * self.HEAD + l
        y1, y2 = y0 + self.bar_y, y0 + self.bar_y + w
        canvas.box("poly", bar_left, y1, bar_right, y2)
        canvas.box("polyres", bar_left + self.HEAD, y1, bar_left + self.HEAD + l, y2)
        canvas.box("rpm", bar_left - 0.2, y0, bar_right + 0.2, y0 + self.rpm_height)
        canvas.box("psdm", bar_left - 0.2, y0, bar_right + 0.2, y0 + self.rpm_height)
        canvas.box("npc", bar_left - 0.095, y1 - 0.095, bar_right + 0.095, y2 + 0.095)
        slots = cut_row(w, 0.19, 0.17, 0.08)
        for left in (bar_left + 0.08, bar_left + self.HEAD + l):
            for y in slots:
                canvas.box("licon", left, y1 + y - 0.095, left + 2.0, y1 + y + 0.095)
            canvas.box("li", left - 0.08, y1, left + 2.08, y2)
            mcons = [left + x for x in cut_row(2.0, 0.17, 0.19, 0.0)]
            for x in mcons:
                canvas.centred("mcon", x, y1 + w / 2, 0.17, 0.17)
            canvas.box("met1", mcons[0] - 0.145, y1 + w / 2 - 0.145, mcons[-1] + 0.145, y1 + w / 2 + 0.145)
            centre = left + 1.0
            canvas.box("met1", centre - RISER_WIDTH / 2, y1 + w / 2, centre + RISER_WIDTH / 2, y0 + self.height)


# MIM capacitor

class Capacitor(Element):
    """cap_mim_m3_1, top plate (capm, met4) first; both plates leave on met3."""

    kind = "c"
    met3 = True
    MARGIN = 0.9
    BELOW = 1.0

    def __init__(self, w, l, top, bottom):
        self.w = w
        self.l = l
        self.nets = (top, bottom)
        self.width = snap(w + 1.2 + 2 * self.MARGIN)
        self.plate_top = snap(l + 0.4)
        self.pad_y = snap(l + 1.765)
        self.height = snap(self.pad_y + 0.4 + self.BELOW)

    def pins(self):
        m = self.MARGIN
        return [Pin(m + 0.6, self.height, self.nets[0], "met3", clearance=1.4),
                Pin(snap(m + self.w + 0.9), self.height, self.nets[1], "met3", clearance=1.4)]

    def draw(self, canvas, x0, y0):
        w, l = self.w, self.l
        x0 += self.MARGIN
        y0 += self.BELOW
        canvas.box("met3", x0, y0, x0 + w + 1.2, y0 + self.plate_top)
        canvas.box("capm", x0 + 0.2, y0 + 0.2, x0 + 0.2 + w, y0 + 0.2 + l)
        canvas.box("met4", x0 + 0.395, y0 + 0.395, x0 + w + 0.005, y0 + l + 0.005)
        for x in cut_row(w - 0.39, 0.2, 0.2, 0.1):
            for y in cut_row(l - 0.39, 0.2, 0.2, 0.1):
                canvas.centred("via3", x0 + 0.395 + x, y0 + 0.395 + y, 0.2, 0.2)

        # The top plate leaves on met4 and drops to met3 only 1.34 um clear of the capm, the
        # spacing that the deck asks of unrelated met3.
        tab_x = x0 + 0.6
        canvas.box("met4", tab_x - 0.2, y0 + l, tab_x + 0.2, y0 + self.pad_y + 0.165)
        canvas.centred("via3", tab_x, y0 + self.pad_y, 0.2, 0.2)
        canvas.box("met3", tab_x - M3_RISER_WIDTH / 2, y0 + self.pad_y - 0.19, tab_x + M3_RISER_WIDTH / 2, y0 + self.height)

        # bottom plate
        x = x0 + w + 0.9
        canvas.box("met3", x - M3_RISER_WIDTH / 2, y0 + self.plate_top - 0.1, x + M3_RISER_WIDTH / 2, y0 + self.height)


# rows, channels and spines

class Row:
    """Parts side by side, bottoms aligned; runs of p parts share one n-well."""

    def __init__(self, elements, kind="n"):
        self.elements = elements
        self.kind = kind
        self.x = []
        cursor = 0.0
        for element in elements:
            self.x.append(snap(cursor))
            cursor += element.width
        self.width = snap(cursor)
        self.height = max(element.height for element in elements)

    def met3_spans(self):
        return [(x, x + element.width) for x, element in zip(self.x, self.elements) if element.met3]

    def runs(self, kinds):
        """Spans of neighbouring parts whose kind is in kinds."""
        spans, current = [], None
        for x, element in zip(self.x, self.elements):
            if element.kind in kinds:
                if current and abs(current[1] - x) < 1e-6:
                    current[1] = x + element.width
                    current[2].append(element)
                else:
                    current = [x, x + element.width, [element]]
                    spans.append(current)
            elif element.width > 0:
                current = None
        return spans

    def margin(self):
        return max(BOTTOM_MARGIN.get(element.kind, 0.0) for element in self.elements)


BOTTOM_MARGIN = {"n": 0.45, "nlvt": 0.45, "p": 0.55, "r": 0.45, "c": 0.3, "b": 0.45}


class ChannelCycle(Exception):
    pass


class Block(Element):
    """Rows of parts and channels of met2 tracks between them; met3 spines join a net's tracks.

    Two rows of parts can share one channel, the upper row drawn upside down with its pins
    facing down. Where a pin from below and a pin from above stand in the same column, the
    lower pin's net takes the lower track, and if that cannot hold, the two rows get a
    channel each.
    """

    met3 = True

    def __init__(self, layout, name, rows, exports=(), top=False, hints=None):
        self.layout = layout
        self.name = name
        self.rows = rows
        self.exports = list(exports)
        self.top = top
        self.hints = hints or {}
        single = set()
        while True:
            try:
                self.plan(single)
                break
            except ChannelCycle as cycle:
                single.add(cycle.args[0])
        self.canvas = Canvas(layout, name)
        self.draw_cell()

    # plan

    @staticmethod
    def flippable(row):
        return not row.met3_spans()

    def plan(self, single):
        rows = self.rows
        self.row_pins = []
        for row in rows:
            pins = []
            for x, element in zip(row.x, row.elements):
                for pin in element.pins():
                    pins.append(Pin(snap(x + pin.x), pin.y, pin.net, pin.layer, pin.inner, pin.clearance))
            self.row_pins.append(pins)

        # rows to channels
        self.channel_rows = []
        self.row_channel = []
        self.flipped = []
        index = 0
        while index < len(rows):
            pair = (index + 1 < len(rows) and index not in single and self.flippable(rows[index + 1]))
            self.channel_rows.append((index, index + 1) if pair else (index, None))
            self.row_channel += [len(self.channel_rows) - 1] * (2 if pair else 1)
            self.flipped += [False, True] if pair else [False]
            index += 2 if pair else 1

        channels_of = {}
        for index, pins in enumerate(self.row_pins):
            for pin in pins:
                channels_of.setdefault(pin.net, set()).add(self.row_channel[index])
        missing = [net for net in self.exports if net not in channels_of]
        if missing:
            raise LayoutError(f"{self.name}: exported nets with no pin: {missing}")
        self.width = max(row.width for row in rows)
        top = len(self.channel_rows)
        spines = {}
        for net, channels in channels_of.items():
            if len(channels) > 1 or (net in self.exports and not self.top):
                spines[net] = (min(channels), top if net in self.exports and not self.top else max(channels))

        # In the top cell a port that is one sub-block pin and nothing else is labelled on that pin.
        original = self.row_pins
        pins_of = {}
        for pins in self.row_pins:
            for pin in pins:
                pins_of.setdefault(pin.net, []).append(pin)
        self.bare = {net for net in self.exports if self.top and len(pins_of[net]) == 1
                     and pins_of[net][0].layer == "met3"}
        self.row_pins = [[pin for pin in pins if pin.net not in self.bare] for pins in self.row_pins]
        self.bare_pins = [(index, pin) for index, pins in enumerate(original) for pin in pins if pin.net in self.bare]
        self.spine_x = self.place_spines(spines)
        self.spine_span = spines
        self.width = max([self.width] + [x + 0.5 for x in self.spine_x.values()])

        # tracks over the diffusion, where every pin of a net in the row is a source or drain column
        # A net that meets the partner row and has no spine stays in the channel, where both rows reach it.
        self.inner = []
        for index, pins in enumerate(self.row_pins):
            spans = self.spans(pins, self.row_channel[index])
            intervals = sorted((min(xs) - 0.25, max(xs) + 0.25, net) for net, xs in spans.items())
            partner = [row for row in self.channel_rows[self.row_channel[index]] if row not in (None, index)]
            shared = {pin.net for row in partner for pin in self.row_pins[row]}
            inner, level_end = {}, {}
            for left, right, net in intervals:
                mine = [pin for pin in pins if pin.net == net]
                if self.rows[index].met3_spans() or not all(pin.inner for pin in mine):
                    continue
                if net in shared and net not in spines:
                    continue
                low_y = max(pin.inner[0] for pin in mine)
                high_y = min(pin.inner[1] for pin in mine)
                level = 0.25
                while level <= high_y + 1e-9:
                    if level >= low_y - 1e-9 and level_end.get(level, -1e9) + 0.3 <= left:
                        level_end[level] = right
                        inner[net] = (snap(level), left, right)
                        break
                    level += TRACK_PITCH
            self.inner.append(inner)

        # channel tracks, the lower pin's net below where pins from both sides share a column
        self.tracks = []
        for channel, (below, above) in enumerate(self.channel_rows):
            low_pins = [pin for pin in self.row_pins[below] if pin.net not in self.inner[below]]
            high_pins = [] if above is None else [pin for pin in self.row_pins[above] if pin.net not in self.inner[above]]
            spans = self.spans(low_pins + high_pins, channel)
            before = {net: set() for net in spans}
            for low in low_pins:
                for high in high_pins:
                    if low.net != high.net and abs(low.x - high.x) < 0.45:
                        before[high.net].add(low.net)
            remaining = sorted((min(xs) - 0.25, max(xs) + 0.25, net) for net, xs in spans.items())
            assignment, lane = {}, 0
            while remaining:
                end = -1e9
                for left, right, net in remaining:
                    if left >= end + 0.3 and all(assignment.get(other, (lane,))[0] < lane for other in before[net]):
                        assignment[net] = (lane, left, right)
                        end = right
                if not any(net in assignment for _, _, net in remaining):
                    raise ChannelCycle(below)
                remaining = [item for item in remaining if item[2] not in assignment]
                lane += 1
            self.tracks.append((lane, assignment))

        # vertical positions
        self.row_y = [0.0] * len(rows)
        self.channel_y = []
        y = 0.0
        for channel, (below, above) in enumerate(self.channel_rows):
            if channel:
                y += rows[below].margin()
            self.row_y[below] = snap(y)
            y += rows[below].height + 0.25
            self.channel_y.append(snap(y + TRACK_PITCH / 2))
            y += self.tracks[channel][0] * TRACK_PITCH
            if above is not None:
                y += 0.25
                self.row_y[above] = snap(y)
                y += rows[above].height + rows[above].margin()
                wells = [row.runs(("p",)) for row in (rows[above], rows[below + 2] if below + 2 < len(rows) else None) if row]
                if len(wells) == 2 and all(wells):
                    y += 1.0
        self.height = snap(y + 0.3)

    def spans(self, pins, channel):
        spans = {}
        for pin in pins:
            spans.setdefault(pin.net, []).append(pin.x)
        for net, (low, high) in self.spine_span.items() if hasattr(self, "spine_span") else ():
            if low <= channel <= high and net in spans:
                spans[net].append(self.spine_x[net])
        return spans

    def place_spines(self, spines):
        obstacles = []
        for index, row in enumerate(self.rows):
            channel = self.row_channel[index]
            for left, right in row.met3_spans():
                obstacles.append((channel, channel - 1, left - 0.3, right + 0.3))
            for pin in self.row_pins[index] + [pin for row, pin in self.bare_pins if row == index]:
                if pin.layer == "met3":
                    obstacles.append((channel, channel, pin.x - pin.clearance, pin.x + pin.clearance, pin.net))
        placed = {}
        order = sorted(spines, key=lambda net: -(spines[net][1] - spines[net][0]))
        for net in order:
            low, high = spines[net]
            xs = [pin.x for index, pins in enumerate(self.row_pins) if low <= self.row_channel[index] <= high
                  for pin in pins if pin.net == net]
            preferred = self.hints.get(net, sum(xs) / len(xs))
            step = 0
            while True:
                for x in (preferred + step * 0.05, preferred - step * 0.05):
                    x = snap(x)
                    if x < 0.5 or self.clash(x, low, high, net, obstacles, placed, spines):
                        continue
                    placed[net] = x
                    break
                else:
                    step += 1
                    continue
                break
        return placed

    @staticmethod
    def clash(x, low, high, net, obstacles, placed, spines):
        for obstacle in obstacles:
            if len(obstacle) == 5:
                channel, _, left, right, owner = obstacle
                if owner == net and abs(x - (left + right) / 2) < 0.01:
                    continue
                if low <= channel <= high and left < x < right:
                    return True
            else:
                channel, _, left, right = obstacle
                if low < channel <= high and left - 0.17 < x < right + 0.17:
                    return True
        for other, other_x in placed.items():
            other_low, other_high = spines[other]
            if other_low <= high and low <= other_high and abs(other_x - x) < SPINE_PITCH:
                return True
        return False

    # drawing

    def row_level(self, index, level):
        """Height in the block of a level given from the bottom of the row's parts."""
        if self.flipped[index]:
            return snap(self.row_y[index] + self.rows[index].height - level)
        return snap(self.row_y[index] + level)

    def channel_track(self, channel, net):
        lane = self.tracks[channel][1][net][0]
        return snap(self.channel_y[channel] + lane * TRACK_PITCH)

    def pin_track(self, index, net):
        if net in self.inner[index]:
            return self.row_level(index, self.inner[index][net][0])
        return self.channel_track(self.row_channel[index], net)

    def draw_cell(self):
        canvas = self.canvas
        pads, cuts, landings = {}, {}, {}
        for index, row in enumerate(self.rows):
            y0 = self.row_y[index]
            canvas.flip = y0 + row.height / 2 if self.flipped[index] else None
            for x, element in zip(row.x, row.elements):
                element.draw(canvas, x, y0)
            for left, right, elements in row.runs(("r",)):
                canvas.box("npc", left, y0 + 0.1, right, y0 + max(e.rpm_height for e in elements) - 0.1)
            for left, right, elements in row.runs(("p",)):
                diff_top = max(getattr(element, "w", 0.6) for element in elements)
                canvas.box("nwell", left - 0.3, y0 - 0.3, right + 0.3, y0 + max(diff_top, 0.6) + 0.3)
            canvas.flip = None

            # inner tracks
            for net, (_, left, right) in self.inner[index].items():
                y = self.pin_track(index, net)
                canvas.box("met2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)

            # pins to their tracks
            for pin in self.row_pins[index]:
                y = self.pin_track(index, pin.net)
                end = self.row_level(index, pin.y)
                if pin.net in self.inner[index] or pin.layer == "met1":
                    if pin.net not in self.inner[index]:
                        canvas.box("met1", pin.x - RISER_WIDTH / 2, end, pin.x + RISER_WIDTH / 2, y)
                    pads.setdefault(y, []).append(pin.x)
                else:
                    canvas.box("met3", pin.x - M3_RISER_WIDTH / 2, end, pin.x + M3_RISER_WIDTH / 2, y + 0.17)
                    cuts.setdefault(y, []).append(pin.x)

        # Pins from above and below can land on one track a fraction of a pitch apart: one via serves both.
        for y, xs in pads.items():
            xs = sorted(set(xs))
            kept = []
            for x in xs:
                canvas.centred("met1", x, y, 0.26, 0.32)
                if kept and x - kept[-1] < 0.55:
                    canvas.box("met1", kept[-1], y - 0.16, x, y + 0.16)
                    if x - kept[-1] < 0.33:
                        continue
                kept.append(x)
                canvas.centred("via1", x, y, 0.15, 0.15)
                landings.setdefault(y, []).append((x, 0.32))

        # channel tracks
        for channel, (count, assignment) in enumerate(self.tracks):
            for net, (_, left, right) in assignment.items():
                y = self.channel_track(channel, net)
                canvas.box("met2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)

        # spines
        self.pins_out = []
        for net, (low, high) in self.spine_span.items():
            x = self.spine_x[net]
            ys = [self.channel_track(channel, net) for channel in range(low, min(high, len(self.tracks) - 1) + 1)
                  if net in self.tracks[channel][1]]
            ys += [self.pin_track(index, net) for index in range(len(self.rows))
                   if low <= self.row_channel[index] <= high and net in self.inner[index]]
            top = self.height if high == len(self.tracks) else max(ys) + 0.2
            canvas.box("met3", x - SPINE_WIDTH / 2, min(ys) - 0.2, x + SPINE_WIDTH / 2, top)
            for y in ys:
                cuts.setdefault(y, []).append(x)
            if net in self.exports:
                self.pins_out.append(Pin(x, self.height, net, "met3"))
        for y, xs in cuts.items():
            kept = []
            for x in sorted(set(xs)):
                if kept and x - kept[-1] < 0.45:
                    canvas.box("met3", kept[-1], y - 0.17, x, y + 0.17)
                    continue
                kept.append(x)
                canvas.centred("via2", x, y, 0.2, 0.2)
                landings.setdefault(y, []).append((x, 0.37))

        # The tracks are narrow to keep their coupling down; each via lands on a pad, and pads
        # closer than a pad width apart on one track are joined to leave no notch.
        for y, marks in landings.items():
            marks.sort()
            for (x, size), (next_x, next_size) in zip(marks, marks[1:] + [(None, None)]):
                canvas.centred("met2", x, y, size, 0.28)
                if next_x is not None and next_x - x - (size + next_size) / 2 < 0.3:
                    canvas.box("met2", x, y - 0.14, next_x, y + 0.14)

    def label_ports(self):
        """Port labels in this cell: on the spine where a net has one, else on its track or its bare pin."""
        for net in self.exports:
            if net in self.spine_x:
                x = self.spine_x[net]
                channel = self.spine_span[net][0]
                if net in self.tracks[channel][1]:
                    self.canvas.label("met3pin", x, self.channel_track(channel, net), net)
                else:
                    index = next(i for i in range(len(self.rows)) if net in self.inner[i])
                    self.canvas.label("met3pin", x, self.pin_track(index, net), net)
            elif net in self.bare:
                index, pin = next((i, p) for i, p in self.bare_pins if p.net == net)
                self.canvas.label("met3pin", pin.x, self.row_level(index, pin.y) - 0.2, net)
            else:
                channel = next(c for c in range(len(self.tracks)) if net in self.tracks[c][1])
                _, left, right = self.tracks[channel][1][net]
                self.canvas.label("met2pin", (left + right) / 2, self.channel_track(channel, net), net)


class Instance(Element):
    """A block placed in a row, mirrored left to right if asked, with its nets renamed."""

    kind = "b"
    met3 = True

    def __init__(self, block, nets=None, mirror=False):
        self.block = block
        self.nets = nets or {}
        self.mirror = mirror
        self.width = block.width
        self.height = block.height

    def pins(self):
        return [Pin(self.width - pin.x if self.mirror else pin.x, pin.y, self.nets.get(pin.net, pin.net), pin.layer)
                for pin in self.block.pins_out]

    def draw(self, canvas, x0, y0):
        dbu = canvas.layout.dbu
        if self.mirror:
            trans = db.Trans(db.Trans.M90, round(snap(x0 + self.width) / dbu), round(snap(y0) / dbu))
        else:
            trans = db.Trans(round(snap(x0) / dbu), round(snap(y0) / dbu))
        canvas.cell.insert(db.CellInstArray(self.block.canvas.cell.cell_index(), trans))
