"""PI phase tables of all four outputs, read on held codes, and the ngspice runner that the timing benches share."""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DECK = Path(__file__).with_name("pi.sp")
REGISTER_DECK = Path(__file__).with_name("pi_register.sp")
CODES = 64
PERIOD_PS = 1000.0
OUTPUTS = ("clk_d", "clk_db", "clk_e", "clk_eb")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAULT = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small"
                   r"|doAnalyses: TRAN", re.M)

# Schedule of a segment, in ns. The start holds the segment's first code while the receivers and
# the PI come up from rest. At ss, the slowest corner, a code read from rest comes within 0.3 ps of
# its final phase after 45 ns and within 0.05 ps after 55 ns, so the first code is read at about
# 55 ns. The walk runs as two segments of 32 codes, side by side. Each segment pays the start
# again, and the sign-off runs eight benches at a time, each ngspice holding about 0.65 GB, so
# more segments would add CPU time and memory for little wall time.
START_NS = 56.0
SEGMENTS = 2
HOLD_NS = 6.0 + (3 * PERIOD_PS / 4 / (CODES // SEGMENTS) - PERIOD_PS / CODES) / 1000
READ_NS = 5.0
DUTY_NS = 4.0
EARLY_NS = 1.0
LONG_NS = 12.0
# A jump of about 15 codes to the next sign-flip code leaves the coupling a charge that still
# moved the next holds by 0.8 ps at ss after 12 ns, so the hold after a jump is longer.
JUMP_NS = 36.0
MARGIN_NS = 0.1
PIN_EDGE_NS = 0.02

# The four outputs rise a quarter period apart, so a change waits up to 250 ps for the next edge.
# The PI's own delay is found between two output edges, and with every change at the same point
# of that 250 ps grid (a hold of exactly 6 ns) its mean kept up to 17 ps of where the edges happen
# to fall. A code moves the outputs by 15.6 ps, so a hold of 6 ns and 7.8 ps moves each change
# 23.4 ps along the grid, three thirty-seconds of it, and the 32 changes of a segment fall at 32
# different points; the second segment starts half of a thirty-second later, so the 64 changes
# cover the grid every 3.9 ps. A stand-in with a known delay gives it within a few ps this way.
GRID_PS = PERIOD_PS / 4
STAGGER_PS = GRID_PS / CODES

# The data codes where an axis sign flips; the edge mixer at code + 16 flips at the same set
BOUNDARIES = (0, 16, 32, 48)
TEN_CYCLE_CODES = BOUNDARIES

# A held code's phase is read on the first rising edge at or after 5 ns, which comes before the
# next change, and its duty on the cycle that starts at or after 4 ns, whose falling edge does too.
# A boundary code read after the walk and after rest must agree within AGREE_PS, and a long hold's
# reading at 5 ns and in its last nanosecond within SETTLED_PS.
AGREE_PS = 1.0
SETTLED_PS = 0.5

WAVES = ("v(level)", "v(i)", "v(clk_d)", "v(clk_db)", "v(clk_e)", "v(clk_eb)", "vpi#branch")


class SimulationError(RuntimeError):
    """A simulation failed, or did not give a figure that it owes."""


# ngspice runs

def run_ngspice(text, folder, name):
    """Write a deck into folder, run it in batch mode, and return its log.

    The run reads its own .spiceinit (one thread, the kit's compatibility
    mode), so no user setting can change it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              errors="replace")
    except OSError as error:
        raise SimulationError(f"cannot run ngspice: {error}") from error
    log = folder / f"{name}.log"
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}; see {log}")
    check_log(done.stdout, log)
    return done.stdout


def check_log(text, where="the log"):
    found = FAULT.search(text)
    if found:
        raise SimulationError(f"ngspice reported '{found[0].strip()}' in {where}")


def figures(text, names):
    """The `name = number` lines of a log; each name must appear once, finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise SimulationError(f"garbled figure: {line.strip()}") from None
        if not math.isfinite(value):
            raise SimulationError(f"figure is not finite: {line.strip()}")
        if match[1] in found:
            raise SimulationError(f"figure {match[1]} is printed twice")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"missing figures: {', '.join(missing)}")
    return found


def read_waves(path, names):
    """A wrdata file written with wr_singlescale and wr_vecnames: time, then the named vectors."""
    path = Path(path)
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"cannot read {path}: {error}") from error
    if header != ["time", *names]:
        raise SimulationError(f"{path} holds {header}, not time and {list(names)}")
    if data.shape[0] < 10 or data.shape[1] != len(header):
        raise SimulationError(f"{path} has {data.shape} values for {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds non-finite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SimulationError(f"{path}: time runs backwards")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


def include_lines(header, *files):
    return "\n".join(f".include \"{Path(path).resolve()}\"" for path in (header, *files))


def deck(header, cells, path=DECK):
    """A testbench (path) with the corner's header and the cells included in front, without its
    title line and its .end."""
    lines = Path(path).read_text().split("\n")[1:]
    body = "\n".join(line for line in lines if line.strip().lower() != ".end")
    return f"* PI phase table\n{include_lines(header, cells)}\n{body}\n.end\n"


# Step figures of one table

def steps(phases, period=PERIOD_PS):
    """Step from each code to the next, the wrap from the last code to the first included."""
    count = len(phases)
    if count < 2:
        raise ValueError("a phase table needs at least two codes")
    found = []
    for code in range(count):
        step = phases[(code + 1) % count] - phases[code]
        found.append(step - period * math.floor((step + period / 2) / period))
    return found


def step_stats(phases, period=PERIOD_PS):
    """(monotonic, smallest step, largest step) in ps, the wrap included.

    Monotonic means every step advances the phase and the codes together make
    exactly one turn, so a table that runs round twice is caught too.
    """
    found = steps(phases, period)
    turn = sum(found)
    monotonic = min(found) > 0 and abs(turn - period) < 1e-6 * period
    return monotonic, min(found), max(found)


def unwrapped(phases, period=PERIOD_PS):
    """The table as one turn: code 0's phase, then each code one step after the last."""
    found = steps(phases, period)
    return [phases[0] + sum(found[:code]) for code in range(len(phases))]


def farthest_from_half(duties):
    return max(duties, key=lambda duty: abs(duty - 50))


def folded(distance_ps):
    """A phase distance folded into -500 to 500 ps."""
    return distance_ps - PERIOD_PS * math.floor((distance_ps + PERIOD_PS / 2) / PERIOD_PS)


# Logs of the second PI's bench (benches/pi2.sp), which prints its table as rows

def rows(text, tag, width, codes=range(CODES)):
    """The `tag code value ...` rows of a log as {code: values}, each of the codes exactly once with
    width finite values."""
    found = {}
    for row in re.findall(rf"^{tag}\s+(.*)$", text, re.M):
        fields = row.split()
        try:
            code = int(fields[0])
            values = [float(field) for field in fields[1:]]
        except (ValueError, IndexError):
            raise SimulationError(f"garbled row: {tag} {row.strip()}") from None
        if len(values) != width or code not in codes:
            raise SimulationError(f"garbled row: {tag} {row.strip()}")
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"{tag} row of code {code} has a value that is not finite")
        if code in found:
            raise SimulationError(f"{tag} row of code {code} is repeated")
        found[code] = values
    missing = [code for code in codes if code not in found]
    if missing:
        raise SimulationError(f"the {tag} rows lack {len(missing)} of {len(codes)} codes, "
                              f"from {missing[0]}")
    return found


def parse(text):
    """Phase tables, duties and step figures of all four outputs from a log of pi_table rows."""
    check_log(text)
    failed = figures(text, ["measures_failed"])["measures_failed"]
    if failed != 0:
        raise SimulationError(f"{failed:g} measures failed")
    phases = {name: [None] * CODES for name in OUTPUTS}
    duties = {name: [None] * CODES for name in OUTPUTS}
    for code, values in rows(text, "pi_table", 2 * len(OUTPUTS)).items():
        for index, name in enumerate(OUTPUTS):
            phases[name][code] = values[index]
            duties[name][code] = values[index + len(OUTPUTS)]
    return table_figures(phases, duties)


def table_figures(phases, duties):
    """Each output's table as one turn with its steps and worst duty, and the worst of all four."""
    result = {"phase_ps": phases, "rising_ps": {}, "duty_pct": {}, "duty_code_pct": duties,
              "step_min_ps": {}, "step_max_ps": {}}
    for name in OUTPUTS:
        for code in range(CODES):
            phase, duty = phases[name][code], duties[name][code]
            if not 0 <= phase < PERIOD_PS or not 0 < duty < 100:
                raise SimulationError(f"code {code} of {name}: phase {phase} ps, duty {duty} %")
    monotonic = True
    for name in OUTPUTS:
        steady, smallest, largest = step_stats(phases[name])
        monotonic = monotonic and steady
        result["rising_ps"][name] = unwrapped(phases[name])
        result["duty_pct"][name] = farthest_from_half(duties[name])
        result["step_min_ps"][name] = smallest
        result["step_max_ps"][name] = largest
    result["monotonic"] = monotonic
    result["worst_step_min_ps"] = min(result["step_min_ps"].values())
    result["worst_step_max_ps"] = max(result["step_max_ps"].values())
    return result


# Segments

def pin_levels(code):
    """The 18 pin levels of one mixer at a code: thermometer t0 to t15, then the signs si and sq."""
    quadrant, step = divmod(code % CODES, 16)
    units = step if quadrant % 2 == 0 else 16 - step
    return [unit < units for unit in range(16)] + [quadrant in (1, 2), quadrant >= 2]


PIN_NAMES = [f"t{unit}" for unit in range(16)] + ["si", "sq"]
PINS = [f"{mixer}{pin}" for mixer in ("d", "e") for pin in PIN_NAMES]


def code_levels(code):
    """Every code pin's level at a data code, the edge mixer at code + 16."""
    return pin_levels(code) + pin_levels(code + 16)


@dataclass(frozen=True)
class Segment:
    """One run from rest: the first code through the start, then steps up to the last code, and
    on the PI bench the settling pass across each sign-flip code of passes."""

    index: int
    first: int
    steps: int
    passes: tuple = ()

    @property
    def last(self):
        return (self.first + self.steps) % CODES

    @property
    def settle(self):
        return bool(self.passes)

    @property
    def start_ns(self):
        return START_NS + self.index * STAGGER_PS / 1000

    @property
    def walk_end_ns(self):
        return self.start_ns + self.steps * HOLD_NS

    @property
    def long_codes(self):
        """The settling pass's long holds: for each of its sign-flip codes, one code above it,
        the code and one below."""
        return tuple((code + offset) % CODES for code in self.passes for offset in (1, 0, -1))

    def changes(self):
        """(time in ns, code) of every code change."""
        found = [(self.start_ns + n * HOLD_NS, (self.first + n + 1) % CODES) for n in range(self.steps)]
        time_ns = self.walk_end_ns
        for n, code in enumerate(self.long_codes):
            found.append((time_ns, code))
            time_ns += self.hold_ns(n)
        return found

    def hold_ns(self, n):
        """How long the settling pass's n-th long hold lasts."""
        return JUMP_NS if n > 0 and n % 3 == 0 else LONG_NS

    @property
    def stop_ns(self):
        return self.walk_end_ns + sum(self.hold_ns(n) for n in range(len(self.long_codes))) + MARGIN_NS

    @property
    def name(self):
        return f"segment_{self.index}"


def plan(settle=False, count=SEGMENTS):
    """The walk cut into count segments of equal length. With settle, each segment holds the
    settling pass across the sign-flip code it ends on, and the sign-flip codes that no segment
    ends on are shared out among the segments, so that every one is crossed once."""
    cuts = [CODES * k // count for k in range(count)] + [CODES]
    ends = [cuts[index + 1] % CODES for index in range(count)]
    spare = [code for code in BOUNDARIES if code not in ends]
    found = []
    for index in range(count):
        passes = ()
        if settle:
            passes = tuple([ends[index]] if ends[index] in BOUNDARIES else []) + tuple(spare[index::count])
        found.append(Segment(index, cuts[index], cuts[index + 1] - cuts[index], passes))
    if settle and sorted(code for segment in found for code in segment.passes) != sorted(BOUNDARIES):
        raise ValueError(f"{count} segments do not cross every sign-flip code {BOUNDARIES} once")
    return found


def control(segment, stop_ns=None):
    """The control section of a segment: the code pins' PWL, the transient and its waves."""
    changes = segment.changes()
    stop_ns = segment.stop_ns if stop_ns is None else stop_ns
    codes = [segment.first] + [code for _, code in changes]
    times = [0.0, 1e-9]
    for time_ns, _ in changes:
        times += [time_ns * 1e-9, (time_ns + PIN_EDGE_NS) * 1e-9]
    lines = [".control",
             f"* segment {segment.index}: code {segment.first} from rest, up to code {segment.last}"
             + (f", then codes {', '.join(map(str, segment.long_codes))} held {LONG_NS:g} ns each, "
                f"{JUMP_NS:g} ns after a jump"
                if segment.passes else ""),
             "save " + " ".join(WAVES),
             "op",
             "let level = v(level)",
             "set vd = $&level",
             "destroy $curplot",
             "",
             f"* code pins: up with the supplies, then {PIN_EDGE_NS * 1000:g} ps edges at each change",
             "compose times values " + " ".join(f"{value:.12g}" for time in times for value in (time, 0))]
    levels = [code_levels(code) for code in codes]
    for index, pin in enumerate(PINS):
        pairs = [(0, 0), (0, int(levels[0][index]))]
        for before, after in zip(levels, levels[1:]):
            pairs += [(0, int(before[index])), (0, int(after[index]))]
        lines += ["compose levels values " + " ".join(f"{a} {b}" for a, b in pairs),
                  "let wave = times + $vd*levels",
                  f"alter v{pin} pwl = wave"]
    lines += ["",
              f"tran 10p {stop_ns:.12g}n 0 10p",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              "wrdata segment.txt " + " ".join(WAVES),
              ".endc"]
    return "\n".join(lines)


def segment_deck(header, cells, segment, path=DECK, stop_ns=None):
    """A segment's deck. Every segment holds the same netlist and differs only in its control
    section, so a mismatch sample draws the same values for the same devices in each of them."""
    circuit = deck(header, cells, path)
    return circuit[:-len(".end\n")] + control(segment, stop_ns) + "\n.end\n"


# Readings of one segment's waves

def crossings(time, volts, level, rising=True):
    """Times at which volts crosses level upwards (or downwards), linearly interpolated."""
    volts = np.asarray(volts if rising else -np.asarray(volts))
    level = level if rising else -level
    above = volts > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - volts[index]) * (time[index + 1] - time[index]) / (
        volts[index + 1] - volts[index])


class Trace:
    """The input clock, the four outputs and the PI's supply current of one run."""

    def __init__(self, time, waves):
        supply = waves["v(level)"]
        vdd = float(supply[-1])
        if not vdd > 0 or np.ptp(supply) > 1e-6 * vdd:
            raise SimulationError(f"the supply level reads {vdd} V and moves by {np.ptp(supply)} V")
        half = vdd / 2
        self.vdd = vdd
        self.time = time
        self.current = waves["vpi#branch"]
        self.reference = crossings(time, waves["v(i)"], half)
        self.rises = {name: crossings(time, waves[f"v({name})"], half) for name in OUTPUTS}
        self.falls = {name: crossings(time, waves[f"v({name})"], half, rising=False)
                      for name in OUTPUTS}

    def rise(self, name, after, count=1):
        """The count-th rising edge of an output at or after a time."""
        found = self.rises[name][self.rises[name] >= after]
        if found.size < count:
            raise SimulationError(f"{name} has no rising edge {count} at or after "
                                  f"{after * 1e9:.3f} ns")
        return float(found[count - 1])

    def phase(self, name, edge):
        """An output edge against the nearest rising edge of the input I clock, folded into one
        period, in ps."""
        if self.reference.size == 0:
            raise SimulationError("the input I clock never rises")
        nearest = self.reference[np.argmin(np.abs(self.reference - edge))]
        if abs(edge - nearest) > 1e-9:
            raise SimulationError(f"the input I clock has no edge near {edge * 1e9:.3f} ns")
        lag = (edge - nearest) * 1e12
        return lag - PERIOD_PS * math.floor(lag / PERIOD_PS)

    def high(self, name, edge):
        """High time in ps of the cycle that starts at a rising edge, and the cycle's length."""
        falls = self.falls[name][self.falls[name] > edge]
        rises = self.rises[name][self.rises[name] > edge]
        if falls.size == 0 or rises.size == 0 or falls[0] > rises[0]:
            raise SimulationError(f"{name} has no whole cycle from {edge * 1e9:.3f} ns")
        return (falls[0] - edge) * 1e12, (rises[0] - edge) * 1e12

    def reading(self, name, after, duty_after=None):
        """(phase in ps, duty in %) of the first rising edge at or after a time and of its cycle,
        or of the cycle that starts at or after duty_after when that is given."""
        edge = self.rise(name, after)
        cycle = edge if duty_after is None else self.rise(name, duty_after)
        high, length = self.high(name, cycle)
        return self.phase(name, edge), 100 * high / length

    def ten_cycles(self, name, after):
        """Duty in % over ten whole cycles from the first rising edge at or after a time."""
        first, last = self.rise(name, after), self.rise(name, after, 11)
        edges = self.rises[name][(self.rises[name] >= first) & (self.rises[name] < last)]
        return 100 * sum(self.high(name, edge)[0] for edge in edges) / ((last - first) * 1e12)

    def charge(self, start, stop):
        """The PI's supply current integrated from start to stop (C, drawn as negative)."""
        inside = (self.time > start) & (self.time < stop)
        time = np.concatenate([[start], self.time[inside], [stop]])
        current = np.interp(time, self.time, self.current)
        return float(np.sum((current[1:] + current[:-1]) * np.diff(time)) / 2)


def own_delay(trace, change, stop, old, new):
    """The PI's own delay in ps after a code change at `change`, from its held readings before
    (old) and after (new) as {output: phase}.

    The rising edges of all four outputs from the change until `stop` are taken in time order.
    An edge carries the new phase once it lies past the midpoint between its output's old and new
    readings. The delay runs from the change to the instant halfway between the last edge that
    does not yet carry the new phase (or the change itself) and the first one after it, which
    does, so it leaves out the wait for the next output edge.
    """
    edges = []
    for name in OUTPUTS:
        step = folded(new[name] - old[name])
        if abs(step) < 0.1:
            raise SimulationError(f"{name} steps {step:.3f} ps, too little to tell the new phase")
        rises = trace.rises[name]
        for edge in rises[(rises >= change) & (rises < stop)]:
            edges.append((float(edge), folded(trace.phase(name, edge) - old[name]) / step > 0.5))
    edges.sort()
    waiting = [index for index, (_, carries) in enumerate(edges) if not carries]
    index = waiting[-1] + 1 if waiting else 0
    if index >= len(edges):
        raise SimulationError(f"no output carries the new phase within {(stop - change) * 1e9:.3g} ns "
                              f"of the change at {change * 1e9:.3f} ns")
    before = edges[index - 1][0] if index else change
    return ((before + edges[index][0]) / 2 - change) * 1e12


def read_segment(segment, trace):
    """Every reading of one segment: the first code after rest, each code of the walk after its
    step up, the settling pass, and the charge and time of the walk's held codes."""
    def each(value):
        return {name: value(name) for name in OUTPUTS}

    pin = PIN_EDGE_NS / 2 * 1e-9
    result = {"first": segment.first, "last": segment.last, "held": {}, "early": {}, "delay_ps": {},
              "down": {}, "drift": {}, "ten": {}, "vdd": trace.vdd}

    # the first code, read where a hold before the first change would be read
    rest = (segment.start_ns - HOLD_NS) * 1e-9
    result["rest"] = each(lambda name: trace.reading(name, rest + READ_NS * 1e-9, rest + DUTY_NS * 1e-9))

    previous = {name: result["rest"][name][0] for name in OUTPUTS}
    changes = segment.changes()
    for time_ns, code in changes[:segment.steps]:
        change = time_ns * 1e-9 + pin
        held = each(lambda name: trace.reading(name, change + READ_NS * 1e-9, change + DUTY_NS * 1e-9))
        phase = {name: held[name][0] for name in OUTPUTS}
        result["held"][code] = held
        result["early"][code] = each(lambda name: folded(
            trace.phase(name, trace.rise(name, change + EARLY_NS * 1e-9)) - phase[name]))
        result["delay_ps"][code] = own_delay(trace, change, change + HOLD_NS * 1e-9, previous, phase)
        previous = phase

    start = segment.start_ns * 1e-9
    stop = segment.walk_end_ns * 1e-9
    result["charge"] = trace.charge(start, stop)
    result["span"] = stop - start

    # settling pass: long holds above, at and below each sign-flip code. The hold above follows a
    # step up or a jump, so only the two after it are steps down.
    result["ten"] = {}
    for n, (time_ns, code) in enumerate(changes[segment.steps:]):
        change = time_ns * 1e-9 + pin
        late = each(lambda name: trace.phase(name, trace.rise(name, change + (segment.hold_ns(n) - 1) * 1e-9)))
        # a hold after a jump says nothing of the walk's single steps
        if n == 0 or n % 3:
            result["drift"][code] = each(
                lambda name: folded(trace.reading(name, change + READ_NS * 1e-9)[0] - late[name]))
        if n % 3:
            result["down"][code] = each(lambda name: folded(
                trace.phase(name, trace.rise(name, change + EARLY_NS * 1e-9)) - late[name]))
        if n % 3 == 1:
            result["ten"][code] = each(lambda name: trace.ten_cycles(name, change + EARLY_NS * 1e-9))
    return result


def run_segment(header, cells, folder, segment, path=DECK):
    """One segment's run in its own folder, and its readings."""
    folder = Path(folder) / segment.name
    waves = folder / "segment.txt"
    waves.unlink(missing_ok=True)
    run_ngspice(segment_deck(header, cells, segment, path), folder, "segment")
    return read_segment(segment, Trace(*read_waves(waves, WAVES)))


# The code register and its wire

REGISTER_CELL = "sky130_fd_sc_hd__dfxtp_4"
REGISTER_WAVES = ("v(clk)", "v(pin)")
REGISTER_STOP_NS = 16.0
# the word clock's edges at 10 and 14 ns take the code pin high and then low again
REGISTER_EDGES_NS = (10.0, 14.0)


def kit_cell(name=REGISTER_CELL):
    """A standard cell's netlist from the kit's sky130_fd_sc_hd SPICE, found through $PDK_ROOT and
    $PDK."""
    root, kit = os.environ.get("PDK_ROOT"), os.environ.get("PDK")
    if not root or not kit:
        raise SimulationError("PDK_ROOT and PDK must be set to find the kit's standard cells")
    path = Path(root) / kit / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise SimulationError(f"cannot read the kit's standard cells: {error}") from None
    found = re.findall(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*$", text, re.M | re.S | re.I)
    if len(found) != 1:
        raise SimulationError(f"{path} defines {name} {len(found)} times")
    return found[0] + "\n"


def defined_subckts(path, seen=None):
    """Lower-case names of the subcircuits that a netlist and every file it includes define."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return set()
    seen.add(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from None
    names = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    for include in re.findall(r"^\s*\.include\s+\"?([^\"\s]+)", text, re.M | re.I):
        names |= defined_subckts(path.parent / include, seen)
    return names


def device_models(cell):
    """Lower-case model names of the devices of a cell's netlist."""
    found = set()
    for line in cell.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX" and not line.lower().startswith(".subckt"):
            positional = [field for field in fields[1:] if "=" not in field]
            found.add(positional[-1].lower())
    return found


def register_deck(header, cell_file, path=REGISTER_DECK):
    lines = Path(path).read_text().split("\n")
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    return "\n".join([lines[0], include_lines(header, cell_file), body, ".control",
                      f"tran 2p {REGISTER_STOP_NS:g}n 0 2p", "set wr_singlescale", "set wr_vecnames",
                      "option numdgt=12", "wrdata register.txt " + " ".join(REGISTER_WAVES),
                      ".endc", ".end", ""])


def register_delay(header, folder):
    """Delay in ps from the code register's clock edge to the PI's code pin at the header's corner:
    the kit's flip-flop in transistors, the code wire and one code pin's gate load.

    Returns rise_ps and fall_ps, from the clock's 50 % point to the pin's with the pin going high
    and going low, and delay_ps, their mean.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = kit_cell()
    missing = sorted(device_models(cell) - defined_subckts(header))
    if missing:
        raise SimulationError(f"the corner's models do not define {', '.join(missing)}, which "
                              f"{REGISTER_CELL} uses")
    cell_file = folder / f"{REGISTER_CELL}.spice"
    cell_file.write_text(cell)
    waves = folder / "register.txt"
    waves.unlink(missing_ok=True)
    run_ngspice(register_deck(header, cell_file), folder, "register")
    time, found = read_waves(waves, REGISTER_WAVES)
    clock, pin = found["v(clk)"], found["v(pin)"]
    half = float(np.max(clock)) / 2
    clock_edges = crossings(time, clock, half)
    delays = {}
    for at_ns, key, rising in zip(REGISTER_EDGES_NS, ("rise_ps", "fall_ps"), (True, False)):
        near = clock_edges[np.abs(clock_edges - at_ns * 1e-9) < 0.5e-9]
        pins = crossings(time, pin, half, rising)
        if near.size != 1:
            raise SimulationError(f"the word clock has {near.size} edges near {at_ns:g} ns")
        after = pins[(pins > near[0]) & (pins < near[0] + 2e-9)]
        if after.size != 1:
            raise SimulationError(f"the code pin {'rises' if rising else 'falls'} {after.size} times "
                                  f"within 2 ns of the clock edge at {at_ns:g} ns")
        delays[key] = float(after[0] - near[0]) * 1e12
    delays["delay_ps"] = (delays["rise_ps"] + delays["fall_ps"]) / 2
    return delays


# The whole table

def assemble(readings, register, settle=False):
    """The table and every figure from all segments' readings and the register's delay.

    Tables are indexed by the data code, and the edge mixer runs at code + 16. phase_ps holds
    each output's rising edge after the input I clock at every held code, folded into one period,
    and rising_ps the same as one turn from code 0. duty_code_pct holds each output's duty at
    every code, duty_pct the one farthest from 50 %, and with settle, duty_ten_pct the one
    farthest from 50 % over ten whole cycles at codes 0, 16, 32 and 48. withheld lists why the
    table must not be used, if it must not.

    t_pi_ps is the PI's delay in the loop: from the code register's clock edge until the outputs
    carry the new phase, without the wait for an output's next edge. It is the mean of the PI's
    own delay over the 64 steps up (pi_delay_ps, see own_delay), from the code pins' midpoint,
    plus the register's clock-to-q and the code wire to the pins (register_delay_ps).
    """
    phases = {name: [None] * CODES for name in OUTPUTS}
    duties = {name: [None] * CODES for name in OUTPUTS}
    early, delays = {}, {}
    for reading in readings:
        for code, held in reading["held"].items():
            if phases[OUTPUTS[0]][code] is not None:
                raise SimulationError(f"code {code} is read in two segments")
            for name in OUTPUTS:
                phases[name][code], duties[name][code] = held[name]
            early[code] = reading["early"][code]
            delays[code] = reading["delay_ps"][code]
    missing = [code for code in range(CODES) if phases[OUTPUTS[0]][code] is None]
    if missing:
        raise SimulationError(f"the segments read {CODES - len(missing)} of {CODES} codes; "
                              f"code {missing[0]} is not read")
    result = table_figures(phases, duties)
    withheld = []

    # each segment's first code after rest against the same code after the walk
    overlap = 0.0
    for reading in readings:
        code = reading["first"]
        for name in OUTPUTS:
            overlap = max(overlap, abs(folded(reading["rest"][name][0] - phases[name][code])))
    result["overlap_ps"] = overlap
    if overlap > AGREE_PS:
        withheld.append(f"a code read after rest and after the walk differs by {overlap:.3g} ps, over "
                        f"{AGREE_PS:g} ps, so the start had not settled or a reading depends on "
                        "its history")

    distances = [abs(value) for row in early.values() for value in row.values()]
    result["settle_up_ps"] = max(distances)
    result["pi_delay_ps"] = sum(delays.values()) / len(delays)
    result["register_delay_ps"] = register["delay_ps"]
    result["register_rise_ps"] = register["rise_ps"]
    result["register_fall_ps"] = register["fall_ps"]
    result["t_pi_ps"] = result["pi_delay_ps"] + register["delay_ps"]

    charge = sum(reading["charge"] for reading in readings)
    span = sum(reading["span"] for reading in readings)
    result["power_mw"] = -1e3 * readings[0]["vdd"] * charge / span
    if not result["power_mw"] > 0:
        raise SimulationError(f"the PI draws {result['power_mw']:.4g} mW over the walk")

    if settle:
        downs = {code: row for reading in readings for code, row in reading["down"].items()}
        drifts = [row for reading in readings for row in reading["drift"].values()]
        tens = {code: row for reading in readings for code, row in reading["ten"].items()}
        jumps = sum(len(segment.passes) - 1 for segment in plan(True))
        if len(downs) != 2 * len(BOUNDARIES) or len(drifts) != 3 * len(BOUNDARIES) - jumps \
                or len(tens) != len(TEN_CYCLE_CODES):
            raise SimulationError(f"the settling pass gives {len(downs)} steps down, {len(drifts)} "
                                  f"long holds and {len(tens)} ten-cycle duties")
        distances += [abs(value) for row in downs.values() for value in row.values()]
        result["settle_ps"] = max(distances)
        result["settle_down_ps"] = max(abs(value) for row in downs.values() for value in row.values())
        result["hold_drift_ps"] = max(abs(value) for row in drifts for value in row.values())
        result["unsettled_holds"] = sum(1 for row in drifts
                                        if max(abs(value) for value in row.values()) > SETTLED_PS)
        if result["unsettled_holds"]:
            withheld.append(f"{result['unsettled_holds']} of {len(drifts)} long holds moved by up to "
                            f"{result['hold_drift_ps']:.3g} ps between {READ_NS:g} ns and their last "
                            f"nanosecond, over {SETTLED_PS:g} ps, so a code read at {READ_NS:g} ns is not "
                            "settled")
        result["duty_ten_pct"] = {name: farthest_from_half([row[name] for row in tens.values()])
                                  for name in OUTPUTS}
    result["withheld"] = withheld
    return result


def jobs(header, cells, folder, settle=False):
    """{name: job} of every simulation of a table: one per segment and the register. Each job
    runs one ngspice in its own run folder under folder."""
    folder = Path(folder)
    found = {segment.name: (lambda segment=segment: run_segment(header, cells, folder, segment))
             for segment in plan(settle)}
    found["register"] = lambda: register_delay(header, folder / "register")
    return found


def collect(done, settle=False):
    """The table from the finished jobs' results, {name: result}."""
    return assemble([done[segment.name] for segment in plan(settle)], done["register"], settle)


def measure(header, cells, folder, settle=False):
    """Every simulation of a table at once, each in its own process, and the table, which may be
    withheld (see assemble)."""
    found = jobs(header, cells, folder, settle)
    with ThreadPoolExecutor(max_workers=len(found)) as pool:
        running = {name: pool.submit(job) for name, job in found.items()}
    errors = [future.exception() for future in running.values() if future.exception()]
    if errors:
        raise errors[0]
    return collect({name: future.result() for name, future in running.items()}, settle)


def checked(result):
    """The table, unless it is withheld."""
    if result["withheld"]:
        raise SimulationError("; ".join(result["withheld"]))
    return result


def phase_table(header, cells, folder):
    """The PI's 64-code tables of all four outputs at the header's corner, with t_PI and the
    power, from the segmented walk. See assemble for the keys."""
    return checked(measure(header, cells, folder))
