"""PI phase tables of all four outputs, and the ngspice runner that the timing benches share."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

DECK = Path(__file__).with_name("pi.sp")
CODES = 64
PERIOD_PS = 1000.0
OUTPUTS = ("clk_d", "clk_db", "clk_e", "clk_eb")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAULT = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small"
                   r"|doAnalyses: TRAN", re.M)

# The settling pass holds each code 3 ns, and codes 0, 16, 32 and 48 long enough for ten cycles
SETTLE_HOLD_PS = 3000.0
TEN_CYCLE_CODES = (0, 16, 32, 48)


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

def deck(header, cells, path=DECK):
    """The PI testbench (path) with the corner's header and the cells included in front."""
    lines = Path(path).read_text().split("\n")[1:]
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
    """Phase tables, duties and step figures of all four outputs from the testbench's log."""
    check_log(text)
    failed = figures(text, ["measures_failed"])["measures_failed"]
    if failed != 0:
        raise SimulationError(f"{failed:g} measures failed")
    phases = {name: [None] * CODES for name in OUTPUTS}
    duties = {name: [None] * CODES for name in OUTPUTS}
    for code, values in rows(text, "pi_table", 2 * len(OUTPUTS)).items():
        for index, name in enumerate(OUTPUTS):
            phase, duty = values[index], values[index + len(OUTPUTS)]
            if not 0 <= phase < PERIOD_PS or not 0 < duty < 100:
                raise SimulationError(f"code {code} of {name}: phase {phase} ps, duty {duty} %")
            phases[name][code] = phase
            duties[name][code] = duty

    result = {"phase_ps": phases, "rising_ps": {}, "duty_pct": {}, "duty_code_pct": duties,
              "step_min_ps": {}, "step_max_ps": {}}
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


def farthest_from_half(duties):
    return max(duties, key=lambda duty: abs(duty - 50))


def settling(text):
    """Settling and delay after every code change, from the settling pass's rows.

    Each pi_settle row gives, for one code and each output, the distance from the settled phase
    of the rising edge 1 ns after the step up into the code (in the walk) and after the step
    down into it (in the settling pass), then the settled phase. settle_ps is the largest of
    these distances. t_pi_ps is the mean of the pi_delay rows, each the time from a step down to
    the first rising edge within 2 ps of the settled phase. settled_ps holds each output's
    settled phase at every code.
    """
    settle = rows(text, "pi_settle", 3 * len(OUTPUTS))
    delays = rows(text, "pi_delay", len(OUTPUTS))
    count = len(OUTPUTS)
    settled = {name: [None] * CODES for name in OUTPUTS}
    distances, times = [], []
    for code in range(CODES):
        for index, name in enumerate(OUTPUTS):
            up, down = settle[code][index], settle[code][index + count]
            phase, delay = settle[code][index + 2 * count], delays[code][index]
            if not (abs(up) < PERIOD_PS / 2 and abs(down) < PERIOD_PS / 2
                    and 0 <= phase < PERIOD_PS and 0 <= delay < SETTLE_HOLD_PS):
                raise SimulationError(f"code {code} of {name}: {up} and {down} ps from the settled "
                                      f"phase {phase} ps, delay {delay} ps")
            settled[name][code] = phase
            distances += [abs(up), abs(down)]
            times.append(delay)
    return {"settle_ps": max(distances), "t_pi_ps": sum(times) / len(times), "settled_ps": settled}


def ten_cycle_duty(text):
    """Each output's duty over ten whole cycles, the farthest from 50 % of the long holds."""
    found = rows(text, "pi_ten", len(OUTPUTS), TEN_CYCLE_CODES)
    result = {}
    for index, name in enumerate(OUTPUTS):
        duties = [found[code][index] for code in TEN_CYCLE_CODES]
        if not all(0 < duty < 100 for duty in duties):
            raise SimulationError(f"{name}: ten-cycle duty {duties} %")
        result[name] = farthest_from_half(duties)
    return result


def agree(printed, computed, name, tolerance=0.01):
    if abs(printed - computed) > tolerance:
        raise SimulationError(f"the deck prints {name} = {printed:g}, its rows give {computed:g}")


def measure(text):
    """Every figure of the testbench's log, each printed figure checked against its rows."""
    result = parse(text)
    result.update(settling(text))
    result["duty_ten_pct"] = ten_cycle_duty(text)
    printed = figures(text, ["monotonic", "step_min_ps", "step_max_ps", "duty_pct",
                             "duty_ten_pct", "t_pi_ps", "power_mw", "start_drift_ps",
                             "unsettled_holds"])
    agree(printed["monotonic"], int(result["monotonic"]), "monotonic")
    agree(printed["step_min_ps"], result["worst_step_min_ps"], "step_min_ps")
    agree(printed["step_max_ps"], result["worst_step_max_ps"], "step_max_ps")
    # two outputs can lie equally far from 50 %, so only the distance is compared
    for name, key in (("duty_pct", "duty_pct"), ("duty_ten_pct", "duty_ten_pct")):
        worst = farthest_from_half(result[key].values())
        agree(abs(printed[name] - 50), abs(worst - 50), name)
    # settle_ps is printed only when every long hold had settled
    unsettled = printed["unsettled_holds"]
    if unsettled != int(unsettled) or unsettled < 0:
        raise SimulationError(f"unsettled_holds = {unsettled:g}")
    result["unsettled_holds"] = int(unsettled)
    if unsettled == 0:
        agree(figures(text, ["settle_ps"])["settle_ps"], result["settle_ps"], "settle_ps")
    elif re.search(r"^\s*settle_ps\s*=", text, re.M):
        raise SimulationError(f"settle_ps is printed while {unsettled:g} long holds still moved")
    else:
        result["settle_rows_ps"] = result["settle_ps"]
        result["settle_ps"] = None
    agree(printed["t_pi_ps"], result["t_pi_ps"], "t_pi_ps", tolerance=0.1)
    if not printed["power_mw"] > 0:
        raise SimulationError(f"power_mw = {printed['power_mw']:g}")
    result["power_mw"] = printed["power_mw"]
    result["start_drift_ps"] = printed["start_drift_ps"]
    return result


def phase_table(header, cells, folder):
    """The PI's 64-code tables of all four outputs at the header's corner, with its settling,
    delay, duties and power, from one run of the testbench.

    Tables are indexed by the data code, and the edge mixer runs at code + 16. rising_ps holds
    each output's rising edge after the input I clock as one turn, code 0 folded into a period
    and every later code one step on, and phase_ps holds the same edges folded. duty_code_pct
    holds each output's duty at every code, duty_pct the one farthest from 50 %, and
    duty_ten_pct the farthest from 50 % over ten whole cycles at codes 0, 16, 32 and 48. The
    step figures are each output's own and the worst of all four.
    """
    return measure(run_ngspice(deck(header, cells), folder, "pi"))
