"""The logic's plant: the termination replica and its comparator, and 16 wires sampled on the model's eye."""

import math
from dataclasses import dataclass, replace

import numpy as np

from model import eye
from model.corner import CODES, OUTPUTS, CornerError

WIRES = 16
UI_PS = 500.0
CLOCK_PERIOD_PS = 1000.0
WORD_PS = 8000.0

JITTER_UI = 0.02
NOISE_MV = 5.0

PRBS_PERIOD = 127
PRBS_REFERENCE_SEED = 0x7F
TABLE_STEP_PS = 1.0

# Stream kinds
PRBS = 0
INVERTED = 1
STUCK_0 = 2
STUCK_1 = 3
KINDS = 4

# Slots of a wire's pad voltage, and the stream that wire w sees in each (wire w's own is w + 1)
VICTIM, LEFT, RIGHT = 0, 1, 2
SLOT_STREAMS = np.array([1, 0, 2])

# Demux player events
RISE = 1
FALL = 2
WORDS = 3

# The demux words of a capture are put on the bus this long after the clk_d edge before it, when
# the newest edge sample (clk_e, 1.75 ns before the capture) has been taken.
WORDS_AFTER_EDGE_PS = 300.0
HISTORY = 16
MOST_EDGES = 10


class PlantError(RuntimeError):
    pass


@dataclass
class Events:
    """Player events of one word clock, in wire order and then in time."""
    wire: np.ndarray
    time_ps: np.ndarray
    event: np.ndarray
    words: np.ndarray


# Far transmitters

def prbs7(count, seed):
    """x^7 + x^6 + 1 from a non-zero 7-bit state, one bit a shift."""
    state = seed & 0x7F
    if state == 0:
        raise PlantError("PRBS7 seed must be non-zero")
    bits = np.empty(count, dtype=np.int8)
    for n in range(count):
        bits[n] = state >> 6 & 1
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    return bits


def prbs7_offset(seed):
    """Place of a seed's sequence in the reference sequence: bits(seed)[n] = reference[n + offset]."""
    state = PRBS_REFERENCE_SEED
    for offset in range(PRBS_PERIOD):
        if state == seed & 0x7F:
            return offset
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    raise PlantError(f"PRBS7 seed {seed:#x} is not on the sequence")


def pattern(kind):
    """One period of a stream kind."""
    reference = prbs7(PRBS_PERIOD, PRBS_REFERENCE_SEED)
    return {PRBS: reference, INVERTED: 1 - reference,
            STUCK_0: np.zeros(PRBS_PERIOD, dtype=np.int8),
            STUCK_1: np.ones(PRBS_PERIOD, dtype=np.int8)}[kind]


# Termination replica and comparator

@dataclass
class Replica:
    """The calibration outputs of the logic, as they reach the replica and the comparator."""
    node: int = 0
    swap: int = 0
    dn_code: int = 0
    up_code: int = 0
    dn2_code: int = 0
    dn_enable: int = 0
    up_enable: int = 0
    dn2_enable: int = 0


def replica_voltage(corner, replica):
    """Voltage on the comparator's selected input.

    The pin carries the reference resistor to VDD and the pull-down replica half. The internal node
    carries the pull-up half and the second pull-down half; with only one of them on it sits at that
    half's rail, and with neither it is left floating and leaks to VSS.
    """
    for name in ("dn_code", "up_code", "dn2_code"):
        if not 0 <= getattr(replica, name) < CODES:
            raise PlantError(f"replica {name} {getattr(replica, name)} outside 0..63")
    if not replica.node:
        return corner.replica_pin_v[replica.dn_code] if replica.dn_enable else corner.vdd
    if replica.up_enable and replica.dn2_enable:
        return corner.replica_node_v[replica.dn2_code][replica.up_code]
    return corner.vdd if replica.up_enable else 0.0


def comparator(corner, replica, offset_mv):
    """The comparator's decision: straight, 1 above vref + offset; swapped, 1 below vref - offset."""
    node = replica_voltage(corner, replica)
    offset = offset_mv * 1e-3
    if replica.swap:
        return int(node < corner.replica_vref_v - offset)
    return int(node > corner.replica_vref_v + offset)


# Calibration search, decision for decision as rtl/term_cal.sv

MID_CODE = 32
MOST_DECISIONS = 400


@dataclass
class Calibration:
    """One run of term_cal against a replica.

    decisions holds (step, swap, code, decision) in the order term_cal takes them, step 0 on the
    pin and step 1 on the node. trips are step one's straight and swapped trip codes and then step
    two's, None where the search found none. The run starts from reset. A search that cannot find
    its trip sits on an end code, and term_cal keeps that code when the time-out aborts it.
    """
    decisions: list
    trips: tuple
    term_dn: int
    term_up: int
    done: bool


def _search(corner, offset_mv, step, swap, second, decisions):
    """One search of term_cal: the trip code, or None, and the code it ends on.

    A 6-bit successive approximation tries result + 2^bit - 1 and keeps the bit where that code
    has not crossed, then the check walks until two adjacent codes straddle the threshold.
    """
    tracking = False
    code = MID_CODE - 1
    result = 0
    bit = 5
    below_clear = above_crossed = False
    while len(decisions) < MOST_DECISIONS:
        if step == 0:
            replica = Replica(node=0, swap=swap, dn_code=code, dn_enable=1)
        else:
            replica = Replica(node=1, swap=swap, up_code=code, dn2_code=second, up_enable=1, dn2_enable=1)
        decision = comparator(corner, replica, offset_mv)
        decisions.append((step, swap, code, decision))

        # the pin falls as the pull-down code rises, the node rises with the pull-up code
        crossed = bool(decision ^ swap ^ (step == 0))
        if not tracking:
            if not crossed:
                result |= 1 << bit
            if bit == 0:
                code = result
                tracking = True
            else:
                bit -= 1
                code = result + (1 << bit) - 1
            continue

        if crossed:
            if below_clear:
                return code, code
            next_code = max(code - 1, 0)
        else:
            if above_crossed:
                return code + 1, code
            next_code = min(code + 1, CODES - 1)
        if next_code == code:
            return None, code
        below_clear, above_crossed = not crossed, crossed
        code = next_code
    raise PlantError("the calibration search does not end")


def calibrate(corner, offset_mv):
    """term_cal against the corner's replica with a comparator offset.

    Each step averages its two trips as term_cal does, (straight + swapped - 1) // 2, and step two
    runs with the second pull-down at step one's result.
    """
    decisions = []
    trips = [None] * 4
    codes = [MID_CODE, MID_CODE]
    for step in (0, 1):
        for swap in (0, 1):
            trip, code = _search(corner, offset_mv, step, swap, codes[0], decisions)
            if trip is None:
                codes[step] = code
                return Calibration(decisions, tuple(trips), codes[0], codes[1], False)
            trips[2 * step + swap] = trip
        codes[step] = (trips[2 * step] + trips[2 * step + 1] - 1) // 2
    return Calibration(decisions, tuple(trips), codes[0], codes[1], True)


def replica_down_ohm(corner):
    """The replica's pull-down half at every code, from its pin against the corner's reference."""
    pin = np.asarray(corner.replica_pin_v, dtype=float)
    if pin.shape != (CODES,) or not np.all((pin > 0) & (pin < corner.vdd)):
        raise PlantError(f"corner {corner.name}: replica pin table is not {CODES} voltages inside the supply")
    if not corner.reference_ohm > 0:
        raise PlantError(f"corner {corner.name}: reference of {corner.reference_ohm} ohm")
    return corner.reference_ohm * pin / (corner.vdd - pin)


def reference_corner(corner, reference_ohm):
    """The corner with another reference resistor on the replica's pin."""
    if not reference_ohm > 0:
        raise PlantError(f"reference of {reference_ohm} ohm")
    down = replica_down_ohm(corner)
    pin = corner.vdd * down / (down + reference_ohm)
    return replace(corner, reference_ohm=float(reference_ohm), replica_pin_v=pin.tolist())


@dataclass
class CalibrationRange:
    """References (ohm) that calibrate at either sign of the comparator offset (mV)."""
    low_ohm: float
    high_ohm: float
    offset_mv: float


def calibration_range(corner, offset_mv=None):
    """Lowest and highest reference that calibrates with the comparator offset at +offset and -offset.

    The offset defaults to the corner's 3 sigma slicer offset. A decision on the pin changes only
    where the pin at some code meets vref +- offset, so those references cut the axis into
    stretches that each calibrate or not as a whole. We try one reference inside each stretch and
    return the ends of the run of good stretches around the corner's own reference.
    """
    offset = abs(corner.slicer_offset_3sigma_mv if offset_mv is None else offset_mv)
    if not np.isfinite(offset):
        raise PlantError(f"comparator offset of {offset} mV")
    down = replica_down_ohm(corner)
    thresholds = corner.replica_vref_v + np.array([offset, -offset]) * 1e-3
    if not np.all((thresholds > 0) & (thresholds < corner.vdd)):
        raise PlantError(f"corner {corner.name}: vref +- {offset} mV leaves the supply")

    ends = np.unique((down[:, None] * (corner.vdd - thresholds) / thresholds).ravel())
    probes = np.concatenate([[0.5 * ends[0]], np.sqrt(ends[:-1] * ends[1:]), [2 * ends[-1]]])
    good = [all(calibrate(reference_corner(corner, reference), sign * offset).done for sign in (1, -1))
            for reference in probes]

    home = int(np.searchsorted(ends, corner.reference_ohm))
    if not good[home]:
        raise PlantError(f"corner {corner.name}: its own {corner.reference_ohm:g} ohm reference does not "
                         f"calibrate at +-{offset:g} mV")
    low = home
    while good[low - 1]:
        low -= 1
    high = home
    while good[high + 1]:
        high += 1
    if low == 0 or high == len(probes) - 1:
        raise PlantError(f"corner {corner.name}: references beyond the replica's reach calibrate")
    return CalibrationRange(float(ends[low - 1]), float(ends[high]), float(offset))


# PI code

def _code_table():
    """Code of every 16-bit thermometer word and pair of signs, -1 where they form none."""
    table = np.full(1 << 18, -1, dtype=np.int64)
    for code in range(CODES):
        quadrant, fine = divmod(code, 16)
        units = fine if quadrant % 2 == 0 else 16 - fine
        sign_i, sign_q = int(quadrant in (1, 2)), int(quadrant in (2, 3))
        table[((1 << units) - 1) | sign_i << 16 | sign_q << 17] = code
    return table


CODE_OF = _code_table()


def pi_code(therm, sign_i, sign_q):
    """The 6-bit code of each mixer from its thermometer word and axis signs (model.loop.pi_decode)."""
    therm = np.asarray(therm, dtype=np.int64)
    if np.any((therm < 0) | (therm >= 1 << 16)):
        raise PlantError("PI thermometer word is wider than 16 bits")
    code = CODE_OF[therm | np.asarray(sign_i, dtype=np.int64) << 16 | np.asarray(sign_q, dtype=np.int64) << 17]
    if np.any(code < 0):
        raise PlantError(f"PI thermometer and signs form no code: {np.asarray(therm)[code < 0].tolist()}")
    return code


# Clock path

class ClockPath:
    """Rising edges of the four PI outputs against the unwrapped code of their mixer.

    An unwrapped code counts whole turns of the PI, so its phase runs on past one clock period and
    the edges stay one per source period while the code turns.
    """

    def __init__(self, corner):
        tables = {name: np.asarray(corner.clock_rising_ps[name], dtype=float) for name in OUTPUTS}
        for name, table in tables.items():
            if table.shape != (CODES,) or not np.all(np.isfinite(table)):
                raise PlantError(f"clock table {name} is not {CODES} finite phases")
        turn = 2 * np.pi / CLOCK_PERIOD_PS
        self.data = np.unwrap(tables["clk_d"] * turn) / turn
        if not 0 < self.data[-1] - self.data[0] < CLOCK_PERIOD_PS:
            raise PlantError("clk_d table does not make one turn over the 64 codes")
        self.after_data = {name: np.mod(tables[name] - tables["clk_d"], CLOCK_PERIOD_PS)
                           for name in OUTPUTS}

    def data_phase(self, code):
        code = np.asarray(code)
        return self.data[code % CODES] + CLOCK_PERIOD_PS * (code // CODES)

    def phase(self, name, code):
        """Phase (ps) of an output; clk_e and clk_eb take the edge mixer's code, 16 ahead."""
        index = np.asarray(code) - (16 if name in ("clk_e", "clk_eb") else 0)
        return self.data_phase(index) + self.after_data[name][index % CODES]


# Pad waveform

class PadWaveform:
    """Pad voltage of every wire, victim and both neighbours, from tables one pattern period long.

    Every stream repeats after 127 UI, so each kind of stream is superposed once for each slot
    (victim, left neighbour, right neighbour) with model.eye.pad_voltage, and a stream that starts
    elsewhere in the sequence reads the same table further on.
    """

    def __init__(self, corner):
        self.corner = corner
        self.period_ps = PRBS_PERIOD * UI_PS
        self.size = int(round(self.period_ps / TABLE_STEP_PS))
        records = [corner.pulse_victim, corner.pulse_pair_overlap, *corner.pulse_neighbours]
        pulse_ps = max(map(len, records)) * corner.pulse_step_ps
        self.lead = int(math.ceil(pulse_ps / self.period_ps))

        # one extra sample a table, so that interpolation never wraps
        self.stride = self.size + 1
        self.flat = np.zeros(KINDS * 3 * self.stride)
        self.built = set()
        self.build(PRBS)

    def build(self, kind):
        """Superpose one kind of stream in each slot, once."""
        if kind in self.built:
            return
        corner = self.corner
        times = self.lead * self.period_ps + np.arange(self.size) * TABLE_STEP_PS
        quiet = np.zeros(PRBS_PERIOD * (self.lead + 1), dtype=np.int8)
        bits = np.tile(pattern(kind), self.lead + 1)
        tables = [self._superpose(corner, bits, [quiet, quiet], times),
                  self._superpose(corner, quiet, [bits, quiet], times) - corner.low_v,
                  self._superpose(corner, quiet, [quiet, bits], times) - corner.low_v]
        for slot, table in zip((VICTIM, LEFT, RIGHT), tables):
            start = (kind * 3 + slot) * self.stride
            self.flat[start:start + self.size] = table
            self.flat[start + self.size] = table[0]
        self.built.add(kind)

    @staticmethod
    def _superpose(corner, bits, neighbour_bits, times):
        try:
            volts = np.concatenate([eye.pad_voltage(corner, bits, neighbour_bits, part)
                                    for part in np.array_split(times, max(1, len(times) // 4096))])
        except eye.EyeError as error:
            raise PlantError(f"corner {corner.name}: {error}") from error
        if volts.shape != times.shape or not np.all(np.isfinite(volts)):
            raise PlantError(f"corner {corner.name}: the pad voltage is not finite")
        return volts

    def voltage(self, kinds, starts_ps, times_ps):
        """Pad voltage at times_ps (wires x samples x 3 slots, already less each stream's delay).

        kinds and starts_ps (wires x 3) give each slot's stream kind and its place in the sequence.
        """
        for kind in set(np.unique(kinds).tolist()) - self.built:
            self.build(kind)
        place = np.mod(times_ps + starts_ps[:, None, :], self.period_ps) * (1 / TABLE_STEP_PS)
        index = place.astype(np.int64)
        weight = place - index
        index += ((kinds * 3 + np.arange(3)) * self.stride)[:, None, :]
        below = self.flat[index]
        above = self.flat[index + 1]
        return (below + weight * (above - below)).sum(axis=-1)


# The plant

class Plant:
    """Sixteen wires and the termination replica of one corner, stepped one word clock at a time.

    Wire w sees streams w (left neighbour), w + 1 (itself) and w + 2 (right neighbour) of WIRES + 2,
    each from its far transmitter's seed, delayed by its static skew, a phase step and a ramp. The
    wire's PI places its clk_d edges at n * 1000 ps plus the phase of the code that the logic
    drives; each demux word holds the slicer decisions that tb/demux_map.svh and blocks/demux4.sp
    give, and rxclk_250 rises on every fourth clk_d edge.
    """

    def __init__(self, corner, skews_ps, seed=1, jitter_ui=JITTER_UI, noise_mv=NOISE_MV):
        try:
            corner.check()
        except CornerError as error:
            raise PlantError(str(error)) from error
        skews = np.asarray(skews_ps, dtype=float)
        if skews.ndim != 1 or len(skews) < 1 or not np.all(np.isfinite(skews)):
            raise PlantError("skews must be one finite value a wire")
        self.corner = corner
        self.base_corner = corner
        self.wires = len(skews)
        self.clock = ClockPath(corner)
        self.waveform = PadWaveform(corner)
        self.random = np.random.default_rng(seed)
        self.jitter_ps = jitter_ui * UI_PS
        self.noise_v = noise_mv * 1e-3
        self.offset_mv = 0.0

        streams = self.wires + 2
        self.seeds = self.random.choice(np.arange(1, 128), size=streams, replace=False)
        self.starts_ps = np.array([prbs7_offset(seed) * UI_PS for seed in self.seeds])
        self.kinds = np.full(streams, PRBS)
        self.skews_ps = np.concatenate([[0.0], skews, [0.0]])
        self.steps_ps = np.zeros(streams)
        self.ramp_ppm = np.zeros(streams)
        self.ramp_from_ps = np.zeros(streams)

        self.data_code = None
        self.edge_code = None
        self.next_edge = None
        self.last_edge_ps = np.full(self.wires, -np.inf)
        self.history = np.zeros((self.wires, HISTORY), dtype=np.int64)

    # Case settings

    def clear_case(self):
        """Back to every stream PRBS7 with no steps, ramps or comparator offset, and the corner's replica."""
        self.kinds[:] = PRBS
        self.steps_ps[:] = 0.0
        self.ramp_ppm[:] = 0.0
        self.offset_mv = 0.0
        self.corner = self.base_corner

    def set_kind(self, kind, wires=None):
        """Stream kind of the given wires (all streams, outer neighbours too, when None)."""
        if wires is None:
            self.kinds[:] = kind
        else:
            self.kinds[np.asarray(wires) + 1] = kind

    def step(self, wires, step_ps):
        self.steps_ps[np.asarray(wires) + 1] += step_ps

    def ramp(self, ppm, from_ps):
        """Phase ramp of each wire (ppm a wire, or one for all) from from_ps on.

        The phase that an earlier ramp has built up by from_ps is kept as a step.
        """
        streams = np.arange(1, self.wires + 1)
        self.steps_ps[streams] = self.delay_ps(from_ps, streams) - self.skews_ps[streams]
        self.ramp_ppm[streams] = ppm
        self.ramp_from_ps[streams] = from_ps

    def delay_ps(self, times_ps, streams):
        """Delay of the given streams' data at times_ps: skew, steps and ramp."""
        ramp = self.ramp_ppm[streams] * 1e-6 * np.maximum(times_ps - self.ramp_from_ps[streams], 0.0)
        return self.skews_ps[streams] + self.steps_ps[streams] + ramp

    def use_replica(self, corner):
        """Take another corner's replica tables, for another reference resistor."""
        self.corner = replace(self.corner, reference_ohm=corner.reference_ohm,
                              replica_pin_v=corner.replica_pin_v, replica_node_v=corner.replica_node_v,
                              replica_vref_v=corner.replica_vref_v)

    # Calibration

    def comparator(self, replica):
        return comparator(self.corner, replica, self.offset_mv)

    # CDR

    def pad_volts(self, wire_index, instants_ps):
        """Pad voltage of wires (wire_index) at instants_ps (wires x samples), without noise."""
        streams = np.asarray(wire_index)[:, None] + SLOT_STREAMS
        delays = self.delay_ps(instants_ps[:, :, None], streams[:, None, :])
        return self.waveform.voltage(self.kinds[streams], self.starts_ps[streams],
                                     instants_ps[:, :, None] - delays)

    def decide(self, wire_index, instants_ps):
        """Slicer decisions of wires (wire_index) at instants_ps (wires x samples)."""
        volts = self.pad_volts(wire_index, instants_ps)
        volts += self.random.normal(0.0, self.noise_v, volts.shape)
        return (volts > self.corner.vref_v).astype(np.int64)

    def _follow(self, unwrapped, code):
        if unwrapped is None:
            return np.asarray(code, dtype=np.int64).copy()
        return unwrapped + (np.asarray(code) - unwrapped + CODES // 2) % CODES - CODES // 2

    def data_phase_ps(self):
        """clk_d phase of every wire at the codes of the last window (unwrapped)."""
        return self.clock.data_phase(self.data_code)

    def window(self, start_ps, data_codes, edge_codes):
        """One word clock from start_ps: clock edges, samples and demux events of every wire.

        data_codes and edge_codes are the codes the logic drives now (0..63 a wire).
        """
        self.data_code = self._follow(self.data_code, data_codes)
        self.edge_code = self._follow(self.edge_code, edge_codes)
        phase_d = self.clock.phase("clk_d", self.data_code)
        after_d = np.stack([phase_d, self.clock.phase("clk_db", self.data_code),
                            self.clock.phase("clk_e", self.edge_code),
                            self.clock.phase("clk_eb", self.edge_code)], axis=1) - phase_d[:, None]
        end_ps = start_ps + WORD_PS
        if self.next_edge is None:
            self.next_edge = np.ceil((start_ps - phase_d) / CLOCK_PERIOD_PS).astype(np.int64)

        # clk_d edges, never before the code that places them and never closer than half a period
        index = self.next_edge[:, None] + np.arange(MOST_EDGES)
        edges = index * CLOCK_PERIOD_PS + phase_d[:, None]
        first = np.maximum(edges[:, 0], np.maximum(start_ps + 1, self.last_edge_ps + UI_PS))
        edges = np.maximum(edges, first[:, None] + UI_PS * np.arange(MOST_EDGES))
        emitted = edges < end_ps
        count = emitted.sum(axis=1)

        # all four slicers, packed a clk_d edge as d | db << 1 | e << 2 | eb << 3
        instants = edges[:, :, None] + after_d[:, None, :] + self.corner.slicer_instant_ps
        instants += self.random.normal(0.0, self.jitter_ps, instants.shape)
        bits = self.decide(np.arange(self.wires), instants.reshape(self.wires, -1))
        packed = (bits.reshape(self.wires, MOST_EDGES, 4) << np.arange(4)).sum(axis=2)
        wire, column = np.nonzero(emitted)
        edge = index[wire, column]
        self.history[wire, edge % HISTORY] = packed[wire, column]

        # events: rxclk_250 rises on every fourth clk_d edge and falls two edges later, and the
        # demux words of a capture go out after the clk_d edge before it
        phase = edge % 4
        keep = phase != 1
        wire, edge, phase, time = wire[keep], edge[keep], phase[keep], edges[wire, column][keep]
        event = np.where(phase == 0, RISE, np.where(phase == 2, FALL, WORDS))
        words = np.zeros(len(wire), dtype=np.int64)
        load = event == WORDS
        time[load] += WORDS_AFTER_EDGE_PS
        words[load] = self.capture(wire[load], edge[load] + 1)

        self.next_edge += count
        self.last_edge_ps = np.where(count > 0, edges[np.arange(self.wires), np.maximum(count - 1, 0)],
                                     self.last_edge_ps)
        return Events(wire, time, event, words)

    def capture(self, wire, edge):
        """Demux words captured on clk_d edges `edge` of wires `wire`: {e1, e0, d1, d0}, q0 lowest.

        Counted in clk_d edges before the capture, d0 holds edges 7 to 4, d1 the clk_db edges 6 to
        3, e1 the clk_eb edges 7 to 4 and e0 the clk_e edges 5 to 2 (tb/demux_map.svh).
        """
        before = self.history[wire[:, None], (edge[:, None] - 7 + np.arange(6)) % HISTORY]
        q = np.arange(4)
        words = (before[:, 0:4] & 1) << q
        words |= (before[:, 1:5] >> 1 & 1) << (q + 4)
        words |= (before[:, 2:6] >> 2 & 1) << (q + 8)
        words |= (before[:, 0:4] >> 3 & 1) << (q + 12)
        return words.sum(axis=1)
