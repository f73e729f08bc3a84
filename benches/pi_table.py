"""PI phase table: runs the pi testbench on a given header and cell netlist."""

import math
import os
import re
import subprocess
from pathlib import Path

DECK = Path(__file__).with_name("pi.sp")
CODES = 64
PERIOD_PS = 1000.0

_ROW = re.compile(r"^pi_table\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
_FAILED = re.compile(r"^measures_failed\s*=\s*(\S+)", re.M)
_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small", re.M)


class PhaseTableError(RuntimeError):
    pass


def deck(header, cells):
    """The testbench with the corner's header and the cells included in front."""
    lines = DECK.read_text().split("\n")[1:]
    body = "\n".join(line for line in lines if line.strip().lower() != ".end")
    return f"* PI phase table\n.include \"{header}\"\n.include \"{cells}\"\n{body}\n.end\n"


def parse(text):
    """(data, edge) phases in ps from a log of the testbench; anything missing or odd raises."""
    if _ERROR.search(text):
        raise PhaseTableError(f"ngspice reported an error: {_ERROR.search(text)[0].strip()}")
    failed = _FAILED.findall(text)
    if len(failed) != 1 or failed[0] not in ("0", "0.0", "0.000000e+00"):
        raise PhaseTableError(f"measures_failed is {failed or 'missing'}")
    data, edge = {}, {}
    for code, phase_d, phase_e, _ in _ROW.findall(text):
        try:
            index, values = int(code), (float(phase_d), float(phase_e))
        except ValueError:
            raise PhaseTableError(f"garbled table row for code {code}") from None
        if index in data or not 0 <= index < CODES:
            raise PhaseTableError(f"code {code} is repeated or out of range")
        if not all(math.isfinite(value) and 0 <= value < PERIOD_PS for value in values):
            raise PhaseTableError(f"code {code} has phases {values} outside one period")
        data[index], edge[index] = values
    if len(data) != CODES:
        raise PhaseTableError(f"the table has {len(data)} of {CODES} codes")
    return [data[code] for code in range(CODES)], [edge[code] for code in range(CODES)]


def phase_table(header, cells, folder):
    """The 64 phases (ps) of clk_d and of clk_e after the input I clock at the header's corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pi_table.sp").write_text(deck(Path(header).resolve(), Path(cells).resolve()))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "pi_table.sp"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "pi_table.log").write_text(done.stdout)
    if done.returncode != 0:
        raise PhaseTableError(f"ngspice exited with {done.returncode}; see {folder / 'pi_table.log'}")
    return parse(done.stdout)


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
