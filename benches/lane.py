"""The transistor lane: one transient of PRBS7 through driver, channel and receive slice."""

import json
import math
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches import measure
from model import loop

ROOT = Path(__file__).resolve().parent.parent
UNIT = 500e-12
PERIOD = 2 * UNIT
SLICERS = ("d0", "d1", "e0", "e1")
CLOCKS = ("clk_d", "clk_db", "clk_e", "clk_eb")
DATA_CLOCKS = ("clk_d", "clk_db")
SUPPLIES = ("vtx", "vrx", "vpi", "vck")
CLOCK_WIRES = 16

# The last samples reach clk250 up to 7 ns after they were taken (d0's q0).
READ_TAIL = 7.5e-9

# The lane runs at the logic's codes, the clock path's own run at codes 0 and 16, so the lane may
# settle later than that run: by 0.6 ns at ss and by 5.8 ns at ff in the first runs. Twelve clock
# cycles more than that run's settle time.
SETTLE_MARGIN_NS = 12.0


class SettleError(measure.MeasureError):
    """The clock path did not settle by the planned time, or left the duty window later."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


@dataclass
class Step:
    offset: int
    code: int
    change: float
    begin: float
    stop: float


@dataclass
class LaneSetup:
    vdd: float
    legs: int = 8
    term_up: int = 32
    term_dn: int = 32
    pi_code: int = 0
    # planned settle time: the bench at a corner takes it from the clock path's own start
    # from rest at that corner (planned_settle); this default is the longest seen, at ss
    settle: float = 42e-9
    compare_bits: int = 127
    step_offsets: tuple = (-4, -2, -1, 0, 1, 2, 4)
    step_settle: float = 1.5e-9
    step_bits: int = 16
    start: float = 2e-9
    reset_release: float = 5e-9
    edge: float = 30e-12
    neighbour_edge: float = 50e-12
    neighbour_seeds: tuple = (0x2B, 0x56)
    code_edge: float = 100e-12
    max_step: float = 25e-12
    slice_netlist: Path = ROOT / "blocks" / "rx_slice.sp"
    extra: list = field(default_factory=list)

    @property
    def window_stop(self):
        return self.settle + self.compare_bits * UNIT

    def steps(self):
        """Edge-code steps after the compare window, each a short settle and then its vote bits.

        Both codes hold the logic's codes through the compare window. After it the data code
        still holds, and the edge mixer steps through code + 16 + offset, step_bits bits a step.
        A vote depends only on the edge sample's phase and the data bits on either side, so each
        step's votes are the ones the logic would count at data code + offset.
        """
        steps = []
        part = self.step_settle + self.step_bits * UNIT
        for index, offset in enumerate(self.step_offsets):
            change = self.window_stop + index * part
            code = (self.pi_code + offset) % loop.CODES
            steps.append(Step(offset, code, change, change + self.step_settle, change + part))
        return steps

    @property
    def steps_stop(self):
        return self.steps()[-1].stop

    @property
    def stop(self):
        return self.steps_stop + READ_TAIL

    @property
    def bits(self):
        return int(math.ceil((self.stop - self.start) / UNIT)) + 1

    def check(self):
        if not 0 <= self.pi_code < loop.CODES:
            raise measure.MeasureError(f"PI code {self.pi_code} outside 0..63")
        if self.settle <= self.reset_release + 4 * PERIOD:
            raise measure.MeasureError(f"planned settle time {self.settle * 1e9:.3g} ns leaves "
                                       "the divider no time after reset")
        offsets = list(self.step_offsets)
        if offsets != sorted(set(offsets)) or offsets[0] >= 0 or offsets[-1] <= 0:
            raise measure.MeasureError(f"code steps {self.step_offsets} must rise, each once, "
                                       "from below the logic's code to above it")
        if self.step_bits < 8:
            raise measure.MeasureError(f"code steps of {self.step_bits} bits, under 8 each")
        if not Path(self.slice_netlist).is_file():
            raise measure.MeasureError(f"receive slice netlist {self.slice_netlist} is missing")


# PI code pins, as the logic decodes them

def pi_levels(code):
    """Thermometer count and axis signs of a 6-bit PI code."""
    code %= 64
    quadrant, step = divmod(code, 16)
    therm = step if quadrant % 2 == 0 else 16 - step
    sign_i = quadrant in (1, 2)
    sign_q = quadrant in (2, 3)
    return therm, sign_i, sign_q


def pin_levels(code):
    """The 18 pin levels of one mixer's code: t0..t15, si, sq."""
    therm, sign_i, sign_q = pi_levels(code)
    return [n < therm for n in range(16)] + [sign_i, sign_q]


PIN_NAMES = [f"t{n}" for n in range(16)] + ["si", "sq"]


def code_sources(prefix, schedule, vdd, edge):
    """Pin sources of one mixer for a code schedule [(time, code), ...], the first at time 0."""
    if not schedule or schedule[0][0] != 0.0:
        raise measure.MeasureError("a code schedule starts at time 0")
    levels = [pin_levels(code) for _, code in schedule]
    lines = []
    for index, pin in enumerate(PIN_NAMES):
        values = [vdd if row[index] else 0.0 for row in levels]
        if all(value == values[0] for value in values):
            lines.append(f"v{prefix}{pin} {prefix}{pin} 0 {values[0]}")
            continue
        points = [(0.0, values[0])]
        for (time, _), before, after in zip(schedule[1:], values, values[1:]):
            if after != before:
                points += [(time, before), (time + edge, after)]
        lines.append(pwl_text(f"v{prefix}{pin}", f"{prefix}{pin}", "0", points))
    return lines


def code_schedules(setup):
    """Data and edge code schedules: the data code holds, the edge code steps after the window."""
    data = [(0.0, setup.pi_code)]
    edge = [(0.0, loop.edge_code(setup.pi_code))]
    edge += [(step.change, loop.edge_code(step.code)) for step in setup.steps()]
    return data, edge


def planned_settle(clock_settle_ns, margin_ns=SETTLE_MARGIN_NS):
    """The lane's planned settle time from the clock path's start from rest at the corner."""
    if clock_settle_ns is None or not math.isfinite(clock_settle_ns) or clock_settle_ns <= 0:
        raise measure.MeasureError("the clock path did not settle from rest at this corner, "
                                   "so the lane has no settle time to plan")
    return math.ceil(clock_settle_ns + margin_ns) * 1e-9


def binary_sources(prefix, code, vdd):
    if not 0 <= code < 64:
        raise ValueError(f"termination code {code} outside 0..63")
    return [f"v{prefix}{n} {prefix}{n} 0 {vdd if code >> n & 1 else 0}" for n in range(6)]


def nrz_pwl(bits, start, unit, edge, low, high, initial=None):
    """PWL points of an NRZ stream whose bit n starts rising or falling at start + n*unit."""
    level = lambda bit: high if bit else low
    first = level(bits[0]) if initial is None else initial
    points = [(0.0, first)]
    previous = first
    for n, bit in enumerate(bits):
        value = level(bit)
        if value != previous:
            t = start + n * unit
            points.append((t, previous))
            points.append((t + edge, value))
            previous = value
    return points


def pwl_text(name, plus, minus, points):
    body = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return f"{name} {plus} {minus} pwl({body})"


def clock_bits(count):
    """1 GHz clock as a 2 Gb/s stream: high for one unit, low for the next."""
    return [n % 2 == 0 for n in range(count)]


def neighbour_bits(setup):
    return [measure.prbs7(setup.bits, seed) for seed in setup.neighbour_seeds]


def build_deck(setup, header, cells, folder, channel=None):
    setup.check()
    folder = Path(folder)
    channel = channel or ROOT / "channel" / "channel.sp"
    vdd = setup.vdd
    data = measure.prbs7(setup.bits)
    lines = [
        "MOIRL lane: PRBS7 through driver, channel and receive slice",
        f".include {header}",
        f".include {cells}",
        f".include {channel}",
        f".include {setup.slice_netlist}",
        "",
        "* supplies, split for the energy count",
        f"vtx vtx 0 {vdd}",
        f"vrx vrx 0 {vdd}",
        f"vpi vpi 0 {vdd}",
        f"vck vck 0 {vdd}",
        f"vbench vbench 0 {vdd}",
        f"vmid vmid 0 {vdd / 2}",
        "",
        "* serializer outputs: bench sources through 100 ohm with real edges",
    ]
    # the clock pair starts at mid-rail so that the AC-coupled receivers start biased
    clock = clock_bits(setup.bits)
    for name, stream, initial in (("data", data, None), ("ick", clock, vdd / 2),
                                  ("qck", clock, vdd / 2)):
        shift = UNIT / 2 if name == "qck" else 0.0
        points = nrz_pwl(stream, setup.start + shift, UNIT, setup.edge, 0.0, vdd, initial)
        lines.append(pwl_text(f"vs{name}", f"s{name}", "0", points))
        lines.append(f"rs{name} s{name} {name}_in 100")
    lines += ["", "* drivers, leg enables by the corner's count"]
    enables = " ".join(f"en{n}" for n in range(10))
    for name, pad in (("data", "dtx"), ("ick", "itx"), ("qck", "qtx")):
        supply = "vtx" if name == "data" else "vck"
        lines.append(f"xtx_{name} {name}_in {pad} {enables} {supply} 0 tx_sst")
        lines.append(f"xtxpad_{name} {pad} {supply} 0 pad_esd")
    lines += [f"ven{n} en{n} 0 {vdd if n < setup.legs else 0}" for n in range(10)]
    lines += ["", "* neighbours: bench PRBS through 50 ohm, 50 ps edges, own seeds"]
    for k, stream in enumerate(neighbour_bits(setup)):
        points = nrz_pwl(stream, setup.start, UNIT, setup.neighbour_edge, 0.0, vdd)
        lines.append(pwl_text(f"vagg{k}", f"sagg{k}", "0", points))
        lines.append(f"ragg{k} sagg{k} agg{k}_near 50")
        lines.append(f"xaggpad{k} agg{k}_near vbench 0 pad_esd")
        lines.append(f"ragg{k}_far agg{k}_far vmid 50")
        lines.append(f"xaggfar{k} agg{k}_far vbench 0 pad_esd")
    lines += [
        "",
        "* channels: data between its neighbours, each clock on its own line",
        "xch agg0_near dtx agg1_near agg0_far drx agg1_far channel3",
        "xchi itx irx channel1",
        "xchq qtx qrx channel1",
        "",
        "* PI bias from the bench",
        "ibias vpi ibias 100u",
        "",
        "* codes as the logic holds them, the edge code stepping after the compare window",
    ]
    lines += binary_sources("up", setup.term_up, vdd)
    lines += binary_sources("dn", setup.term_dn, vdd)
    data_codes, edge_codes = code_schedules(setup)
    lines += code_sources("d", data_codes, vdd, setup.code_edge)
    lines += code_sources("e", edge_codes, vdd, setup.code_edge)
    lines.append(pwl_text("vrstb", "rstb", "0",
                          [(0, 0), (setup.reset_release, 0), (setup.reset_release + 50e-12, vdd)]))
    up = " ".join(f"up{n}" for n in range(6))
    dn = " ".join(f"dn{n}" for n in range(6))
    dcode = " ".join(f"dt{n}" for n in range(16)) + " dsi dsq"
    ecode = " ".join(f"et{n}" for n in range(16)) + " esi esq"
    words = " ".join(f"{s}q{n}" for s in SLICERS for n in range(4))
    lines += [
        "",
        "* receive slice",
        f"xrx drx irx qrx ibias {up} {dn} {dcode} {ecode} rstb {words} clk250",
        "+ vref clk_d clk_db clk_e clk_eb vrx vpi vck 0 rx_slice",
    ]
    lines += setup.extra
    probes = (["drx", "vref", "clk250"] + list(CLOCKS)
              + [f"{s}q{n}" for s in SLICERS for n in range(4)])
    vectors = " ".join([f"v({p})" for p in probes] + [f"i({c})" for c in SUPPLIES])
    lines += [
        "",
        "* KLU cuts the factor and solve time of this 11,600-equation circuit by 20, and bypass",
        "* skips the devices whose terminals have not moved (most legs and code switches)",
        ".options klu bypass=1",
        f".tran {setup.max_step:.3e} {setup.stop:.6e} 0 {setup.max_step:.3e}",
        ".control",
        "set num_threads=1",
        "* only the probes are kept: every node of the slice over the run would take gigabytes",
        f"save {vectors}",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata lane.txt {vectors}",
        ".endc",
        ".end",
    ]
    deck = folder / "lane.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, data


def run_ngspice(deck):
    """Run a deck in batch mode; returns the log text and the CPU seconds that ngspice used."""
    folder = deck.parent
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    log = folder / (deck.stem + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    if status != 0 or "error" in text.lower() and "simulation interrupted" in text.lower():
        raise measure.MeasureError(f"ngspice failed on {deck} (exit {status}); see {log}")
    for marker in ("Timestep too small", "doAnalyses: TRAN:", "Error:"):
        if marker in text:
            raise measure.MeasureError(f"ngspice reported '{marker}' on {deck}; see {log}")
    return text, cpu


def read_table_single(path, stop=None):
    """wrdata with wr_singlescale and wr_vecnames: a header line, time first."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[1] != len(names) or data.shape[0] < 100:
        raise measure.MeasureError(f"{path}: {data.shape} does not fit its {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: non-finite values")
    if names[0] != "time" or np.any(np.diff(data[:, 0]) < 0):
        raise measure.MeasureError(f"{path}: the first column is not a rising time")
    if stop is not None and data[-1, 0] < stop - 1e-12:
        raise measure.MeasureError(f"{path} ends at {data[-1, 0] * 1e9:.3f} ns, "
                                   f"before the run's {stop * 1e9:.3f} ns")
    return {name: data[:, k] for k, name in enumerate(names)}


def column(table, name):
    try:
        return table[name]
    except KeyError:
        raise measure.MeasureError(f"the lane's table has no {name}") from None


# Word reader

# When each demux bit was sampled, in ns before the clk_d edge that launches
# the clk250 capture edge (the bit map in demux4.sp). The logic places the
# bits by this map alone, so a clock that reaches the wrong slicer shows up as
# bits out of place, never as a new map.
WORD_TIMES_NS = {
    "d0": (7.0, 6.0, 5.0, 4.0),
    "e1": (6.25, 5.25, 4.25, 3.25),
    "d1": (5.5, 4.5, 3.5, 2.5),
    "e0": (4.75, 3.75, 2.75, 1.75),
}
READ_BEFORE = 100e-12


@dataclass
class Samples:
    """Data samples in time order, and edge[k] taken between data[k] and data[k + 1]."""
    time: np.ndarray
    data: np.ndarray
    edge: np.ndarray
    slicer: np.ndarray

    def window(self, begin, count, stop=None):
        """The first count data samples from begin on, with the edges between them."""
        first = int(np.searchsorted(self.time, begin - 1e-12))
        last = first + count
        if last > self.time.size:
            raise measure.MeasureError(f"only {self.time.size - first} data samples after "
                                       f"{begin * 1e9:.3f} ns, {count} needed")
        if stop is not None and self.time[last - 1] >= stop:
            raise measure.MeasureError(f"{count} data samples from {begin * 1e9:.3f} ns run "
                                       f"past {stop * 1e9:.3f} ns")
        return first, last


def read_samples(table, vdd, after):
    """Data and edge samples from the demux words, placed by the logic's bit map.

    Words are read 100 ps before each clk250 capture edge, inside their stable
    window. Samples taken before after are dropped.
    """
    time = column(table, "time")
    clk_d = measure.rising_edges(time, column(table, "v(clk_d)"), vdd / 2)
    captures = measure.rising_edges(time, column(table, "v(clk250)"), vdd / 2, after)
    captures = captures[captures - READ_BEFORE <= time[-1]]
    if captures.size < 2:
        raise measure.MeasureError(f"clk250 has {captures.size} rising edges after "
                                   f"{after * 1e9:.3f} ns")
    launch = np.searchsorted(clk_d, captures) - 1
    if np.any(launch < 0):
        raise measure.MeasureError("a clk250 edge comes before any clk_d edge")
    launch = clk_d[launch]
    if np.any(captures - launch > UNIT):
        bad = captures[np.argmax(captures - launch > UNIT)]
        raise measure.MeasureError(f"clk250 edge at {bad * 1e9:.3f} ns is not led by a clk_d edge")

    reads = captures - READ_BEFORE
    stamps, values, slicers, newest = [], [], [], {}
    for slicer, offsets in WORD_TIMES_NS.items():
        for q, offset in enumerate(offsets):
            taken = launch - offset * 1e-9
            keep = taken >= after
            volts = np.interp(reads[keep], time, column(table, f"v({slicer}q{q})"))
            stamps.append(taken[keep])
            values.append(measure.logic_levels(volts, vdd, f"{slicer}q{q}"))
            slicers += [slicer] * int(keep.sum())
        newest[slicer] = launch[-1] - min(offsets) * 1e-9
    stamps = np.concatenate(stamps)
    values = np.concatenate(values)
    slicers = np.array(slicers)

    # the newest slots of the last capture wait for a capture that the run does not hold
    inside = stamps < min(newest.values()) + PERIOD - UNIT / 4
    order = np.argsort(stamps[inside], kind="stable")
    times = stamps[inside][order]
    values = values[inside][order]
    slicers = slicers[inside][order]
    is_data = np.char.startswith(slicers, "d")

    # samples alternate data and edge, a quarter period apart
    first = int(np.argmax(is_data))
    last = is_data.size - int(np.argmax(is_data[::-1]))
    times, values, slicers, is_data = (times[first:last], values[first:last],
                                       slicers[first:last], is_data[first:last])
    if is_data.size < 3 or not is_data[0]:
        raise measure.MeasureError(f"no samples after {after * 1e9:.3f} ns")
    expected = np.arange(is_data.size) % 2 == 0
    spacing = np.append(np.diff(times), UNIT / 2)
    wrong = (is_data != expected) | (np.abs(spacing - UNIT / 2) > UNIT / 4)
    if wrong.any():
        where = times[int(np.argmax(wrong))]
        raise measure.MeasureError(f"demux words leave a gap or an overlap near "
                                   f"{where * 1e9:.3f} ns")
    return Samples(times[0::2], values[0::2], values[1::2], slicers[0::2])


# Figures of one run

def clock_report(setup, table):
    """Cycles, settle time and duty over the compare window of each clock."""
    time = column(table, "time")
    report = {}
    for name in CLOCKS:
        cycles = measure.clock_cycles(time, column(table, f"v({name})"), setup.vdd / 2)
        settled = measure.settle_time(cycles, setup.window_stop, PERIOD)
        inside = ((cycles["rise"] >= setup.settle)
                  & (cycles["rise"] + cycles["length"] <= setup.window_stop))
        duty = cycles["duty"][inside]
        report[name] = {"cycles": cycles, "settle": settled,
                        "duty": float(np.mean(duty)) if duty.size else math.nan,
                        "duty_min": float(np.min(duty)) if duty.size else math.nan,
                        "duty_max": float(np.max(duty)) if duty.size else math.nan}
    return report


def settle_figures(setup, clocks):
    figures = {"planned_settle_ns": setup.settle * 1e9}
    times = []
    for name in DATA_CLOCKS:
        settled = clocks[name]["settle"]["time"]
        times.append(math.inf if settled is None else settled)
        if settled is not None:
            figures[f"settle_{name}_ns"] = settled * 1e9
        figures[f"duty_{name}_pct"] = clocks[name]["duty"]
        figures[f"duty_{name}_min_pct"] = clocks[name]["duty_min"]
        figures[f"duty_{name}_max_pct"] = clocks[name]["duty_max"]
    if all(math.isfinite(t) for t in times):
        figures["settle_ns"] = max(times) * 1e9
    return figures


def judge_settle(setup, clocks):
    """Raise SettleError unless clk_d and clk_db hold their duty from the planned time on."""
    problems = []
    for name in DATA_CLOCKS:
        settled = clocks[name]["settle"]
        if settled["time"] is None:
            problems.append(f"{name} never settles before {setup.window_stop * 1e9:.2f} ns "
                            f"({settled['reason']})")
        elif settled["time"] > setup.settle:
            problems.append(f"{name} settles at {settled['time'] * 1e9:.2f} ns, after the "
                            f"planned {setup.settle * 1e9:.3g} ns ({settled['reason']})")
    if problems:
        raise SettleError("clock path not settled for the compare window: " + "; ".join(problems),
                          settle_figures(setup, clocks))


def votes_of(data, edge):
    transitions = int(np.sum(data[1:] != data[:-1]))
    return loop.alexander_votes(data.tolist(), edge.tolist()), transitions


def step_figure(kind, offset):
    """Figure name of a code step, such as votes_code_minus_4 or transitions_code."""
    if offset == 0:
        return f"{kind}_code"
    return f"{kind}_code_{'minus' if offset < 0 else 'plus'}_{abs(offset)}"


def evaluate(setup, table, clocks=None):
    """Every figure of a run, without judging the clock path."""
    vdd = setup.vdd
    time = column(table, "time")
    sent = measure.prbs7(setup.bits)
    clocks = clocks or clock_report(setup, table)
    figures = settle_figures(setup, clocks)

    # data and edge samples from the words
    samples = read_samples(table, vdd, setup.settle - 2 * UNIT)

    # 127-bit compare window
    first, last = samples.window(setup.settle, setup.compare_bits, setup.window_stop)
    received = samples.data[first:last]
    offset, matches = measure.align(received, measure.prbs7(127))

    # pad bits under the window, modulo 127 from the alignment and the rest from the time
    threshold = float(np.mean(column(table, "v(vref)")[(time >= setup.settle)
                                                      & (time <= setup.window_stop)]))
    delay = measure.nrz_delay(time, column(table, "v(drx)"), sent, UNIT, setup.start,
                              threshold, 2e-9)
    position = (samples.time[first] - setup.start - delay) / UNIT - 0.5
    bit_first = offset + 127 * int(round((position - offset) / 127))
    bit_last = bit_first + setup.compare_bits
    if bit_first < 0 or bit_last > len(sent):
        raise measure.MeasureError(f"compare window maps to bits {bit_first}..{bit_last}, "
                                   f"outside the {len(sent)} sent")
    shape = measure.eye(time, column(table, "v(drx)"), sent, UNIT, setup.start, threshold,
                        delay, bit_first, bit_last)

    # sampling phase of clk_d and clk_db in the pad bit
    phases = []
    for k in range(first, last):
        edges = clocks["clk_d" if samples.slicer[k] == "d0" else "clk_db"]["cycles"]["rise"]
        nearest = edges[np.argmin(np.abs(edges - samples.time[k]))]
        phases.append((nearest - setup.start - delay) / UNIT - (bit_first + k - first))

    # energy over the compare window
    currents = {name: column(table, f"i({name})") for name in SUPPLIES}
    energy = measure.energy(time, currents, {name: vdd for name in SUPPLIES},
                            setup.settle, setup.window_stop)
    per_bit = {name: value / setup.compare_bits for name, value in energy.items()}
    total = per_bit["vtx"] + per_bit["vrx"] + per_bit["vpi"] + per_bit["vck"] / CLOCK_WIRES

    figures.update({
        "bits_correct": matches,
        "bits_compared": setup.compare_bits,
        "eye_height_mv": 1e3 * shape["height"],
        "eye_width_ui": shape["width"],
        "eye_centre_ui": shape["centre"],
        "pad_delay_ps": 1e12 * delay,
        "sample_phase_ui": float(np.mean(phases)),
        "duty_clk_e_pct": clocks["clk_e"]["duty"],
        "duty_clk_eb_pct": clocks["clk_eb"]["duty"],
        "vref_v": threshold,
        "energy_pj_per_bit": 1e12 * total,
        "energy_tx_pj": 1e12 * per_bit["vtx"],
        "energy_rx_pj": 1e12 * per_bit["vrx"],
        "energy_pi_pj": 1e12 * per_bit["vpi"],
        "energy_clock_wires_pj": 1e12 * per_bit["vck"] / CLOCK_WIRES,
    })

    # votes of each edge-code step, after the compare window; the samples must be whole
    # there too, with no slot missing
    rows = []
    for step in setup.steps():
        begin = int(np.searchsorted(samples.time, step.begin - 1e-12))
        end = int(np.searchsorted(samples.time, step.stop - 1e-12))
        if end - begin < 8 or begin < last or end > len(samples.time):
            raise measure.MeasureError(f"code step {step.offset:+d} holds {end - begin} data "
                                       "samples after the compare window")
        gaps = np.diff(samples.time[begin:end])
        if gaps.size and (np.max(gaps) > 1.5 * UNIT or np.min(gaps) < 0.5 * UNIT):
            raise measure.MeasureError(f"code step {step.offset:+d} has a hole in its samples")
        votes, transitions = votes_of(samples.data[begin:end], samples.edge[begin:end - 1])
        rows.append({"offset": step.offset, "code": step.code, "votes": votes,
                     "transitions": transitions, "bits": end - begin})
    for row in rows:
        figures[step_figure("votes", row["offset"])] = row["votes"]
        figures[step_figure("transitions", row["offset"])] = row["transitions"]

    offsets = [row["offset"] for row in rows]
    counts = [row["votes"] for row in rows]
    # With the crossings spread over about one step, the offsets on either side of the zero
    # can both be unanimous; the zero is then only bracketed, and the bench says so.
    zero = measure.vote_zero_bracket(offsets, counts, [row["transitions"] for row in rows])
    if zero is not None:
        figures["vote_zero_steps"] = zero["zero"]
        figures["vote_zero_bracket_steps"] = zero["high"] - zero["low"]
        figures["vote_zero_unanimous"] = int(zero["unanimous"])
    figures["vote_sign_ok"] = int(measure.vote_signs_ok(offsets, counts,
                                                        [row["transitions"] for row in rows]))

    # what the model needs to build the same eye by superposition, bit n sent at start + n UI
    return {"figures": figures, "steps": rows,
            "victim_bits": sent, "neighbour_bits": neighbour_bits(setup),
            "first_bit": bit_first, "last_bit": bit_last, "unit_s": UNIT,
            "start_s": setup.start, "pad_delay_s": delay, "vref_v": threshold,
            "clocks": clocks, "samples": samples}


def record(setup, result, folder, cpu):
    """The run's schedule and window beside its waveforms, for the eye plot."""
    summary = {
        "vdd": setup.vdd, "legs": setup.legs, "term_up": setup.term_up,
        "term_dn": setup.term_dn, "pi_code": setup.pi_code, "start_s": setup.start,
        "unit_s": UNIT, "settle_s": setup.settle, "window_stop_s": setup.window_stop,
        "stop_s": setup.stop, "bits": setup.bits, "neighbour_seeds": list(setup.neighbour_seeds),
        "steps": [vars(step) for step in setup.steps()],
        "first": result.get("first_bit"), "last": result.get("last_bit"),
        "pad_delay_s": result.get("pad_delay_s"), "vref_v": result.get("vref_v"),
        "figures": result.get("figures", {}), "cpu_s": cpu,
    }
    (Path(folder) / "lane.json").write_text(json.dumps(summary, indent=1, default=float) + "\n")


def run_lane(setup, header, cells, folder, channel=None):
    """The lane's transient at one corner and its figures.

    SettleError comes before any other figure when the clock path has not
    settled by the planned time.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, _ = build_deck(setup, header, cells, folder, channel)
    _, cpu = run_ngspice(deck)
    table = read_table_single(folder / "lane.txt", setup.stop)
    clocks = clock_report(setup, table)
    try:
        judge_settle(setup, clocks)
    except SettleError as error:
        record(setup, {"figures": error.figures}, folder, cpu)
        raise
    result = evaluate(setup, table, clocks)
    result["cpu_s"] = cpu
    record(setup, result, folder, cpu)
    return result
