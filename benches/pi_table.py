"""PI phase tables of all four outputs, and the ngspice runner that the timing benches share."""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

DECK = Path(__file__).with_name("pi.sp")
CODES = 64
PERIOD_PS = 1000.0
OUTPUTS = ("clk_d", "clk_db", "clk_e", "clk_eb")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAULT = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small"
                   r"|doAnalyses: TRAN", re.M)
ROW = re.compile(r"^pi_table\s+(.*)$", re.M)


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


# PI phase table

def deck(header, cells, first=0, count=CODES, path=DECK):
    """The PI testbench (path) with the corner's header and the cells included in front, walking
    count codes from first."""
    if not (0 <= first and 0 < count and first + count <= CODES):
        raise ValueError(f"codes {first} to {first + count - 1} are not PI codes")
    text = Path(path).read_text()
    for name, value in (("first", first), ("count", count)):
        line = f"set {name} = {0 if name == 'first' else CODES}\n"
        if text.count(line) != 1:
            raise SimulationError(f"{path} has no single line '{line.strip()}'")
        text = text.replace(line, f"set {name} = {value}\n")
    lines = text.split("\n")[1:]
    body = "\n".join(line for line in lines if line.strip().lower() != ".end")
    return f"* PI phase table\n{include_lines(header, cells)}\n{body}\n.end\n"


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


def parse(*texts):
    """Phase tables, duties and step figures of all four outputs from the testbench's logs,
    which together must hold every code once."""
    for text in texts:
        check_log(text)
        failed = figures(text, ["measures_failed"])["measures_failed"]
        if failed != 0:
            raise SimulationError(f"{failed:g} measures failed")
    phases = {name: [None] * CODES for name in OUTPUTS}
    duties = {name: [None] * CODES for name in OUTPUTS}
    for row in (row for text in texts for row in ROW.findall(text)):
        fields = row.split()
        try:
            code = int(fields[0])
            values = [float(field) for field in fields[1:]]
        except (ValueError, IndexError):
            raise SimulationError(f"garbled table row: pi_table {row.strip()}") from None
        if len(values) != 2 * len(OUTPUTS) or not 0 <= code < CODES:
            raise SimulationError(f"garbled table row: pi_table {row.strip()}")
        if phases[OUTPUTS[0]][code] is not None:
            raise SimulationError(f"code {code} is repeated")
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"code {code} has a value that is not finite")
        for index, name in enumerate(OUTPUTS):
            phase, duty = values[index], values[index + len(OUTPUTS)]
            if not 0 <= phase < PERIOD_PS or not 0 < duty < 100:
                raise SimulationError(f"code {code} of {name}: phase {phase} ps, duty {duty} %")
            phases[name][code] = phase
            duties[name][code] = duty
    missing = [code for code in range(CODES) if phases[OUTPUTS[0]][code] is None]
    if missing:
        raise SimulationError(f"the table lacks {len(missing)} of {CODES} codes, from {missing[0]}")

    result = {"phase_ps": phases, "rising_ps": {}, "duty_pct": {}, "step_min_ps": {},
              "step_max_ps": {}}
    monotonic = True
    for name in OUTPUTS:
        steady, smallest, largest = step_stats(phases[name])
        monotonic = monotonic and steady
        result["rising_ps"][name] = unwrapped(phases[name])
        result["duty_pct"][name] = max(duties[name], key=lambda duty: abs(duty - 50))
        result["step_min_ps"][name] = smallest
        result["step_max_ps"][name] = largest
    result["monotonic"] = monotonic
    result["worst_step_min_ps"] = min(result["step_min_ps"].values())
    result["worst_step_max_ps"] = max(result["step_max_ps"].values())
    return result


def without_code(text, code):
    """A log with the table row of one code taken out."""
    lines = text.split("\n")
    kept = [line for line in lines if not re.match(rf"pi_table\s+{code}\s", line)]
    if len(lines) - len(kept) != 1:
        raise SimulationError(f"the log has no single row for code {code}")
    return "\n".join(kept)


def phase_table(header, cells, folder, parts=2):
    """The PI's 64-code tables of all four outputs at the header's corner.

    The codes are walked in parts, each one ngspice run of its own side by side, because the
    table is the longest simulation that the model waits for.

    Tables are indexed by the data code, and the edge mixer runs at code + 16.
    rising_ps holds each output's rising edge after the input I clock as one
    turn, code 0 folded into a period and every later code one step on, and
    phase_ps holds the same edges folded. duty_pct is each output's duty
    farthest from 50 % over the codes. The step figures are each output's own
    and the worst of all four.
    """
    if CODES % parts:
        raise ValueError(f"{CODES} codes do not split into {parts} parts")
    count = CODES // parts
    folder = Path(folder)

    # Each later part starts one code early and drops that code's row, so that its first code
    # is reached by one step from the code before, as in a walk of all the codes. Reached from
    # the operating point instead, it lands up to 2 ps off.
    def walk(part):
        first = part * count
        lead = 1 if first else 0
        text = run_ngspice(deck(header, cells, first - lead, count + lead),
                           folder / f"part{part}", "pi_table")
        return without_code(text, first - 1) if lead else text

    with ThreadPoolExecutor(max_workers=parts) as pool:
        texts = list(pool.map(walk, range(parts)))
    return parse(*texts)
