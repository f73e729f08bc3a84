"""The loop's one gain set, the reset values of kp and ki in rtl/regs.sv, from the corners' tables."""

import argparse
import hashlib
import json
import re
import sys
import textwrap
import tomllib
from pathlib import Path

from model import loop
from model.corner import Corner, CornerError

INPUTS = Path("model/gains_inputs.json")
REGS = Path("rtl/regs.sv")
LIMITS = Path("signoff/moirl.limits.toml")
CROSSINGS = Path("benches/crossings.toml")
PENDING = Path("signoff/pending")

# A part does not know where in the specification's ranges it runs, so the gains hold their
# margin at the sign-off corners and at the crossings of the ranges (benches/crossings.toml): at ss
# with low resistors and capacitors the PI's steepest step is 1.32 nominal steps, against 1.23 at
# the sign-off corners. A crossing where the PI gives no settled table cannot be an input; it is
# left out here by name with the pending row that lists it.
UNSETTLED = {"ss_n40C_1v71": "crossing_ss_cold_pi"}
NAMES = ("KpReset", "KiReset")

# The gains hold a degree more than the row at the design point, so that a table that moves by a
# fraction of a picosecond between runs or netlists does not take the row with it.
DESIGN_MARGIN_DEG = 1.0

RESET_LINE = re.compile(r"^\s*localparam\s+logic\s+\[9:0\]\s+(KpReset|KiReset)\s*=\s*10'd(\d+)\s*;\s*$")
COMMENT_START = "    // Reset gains, written by"


class GainsError(RuntimeError):
    pass


def spec_corners(limits=LIMITS):
    """Names of the corners of a configuration: by default those that the specification's rows
    are judged at."""
    try:
        corners = tomllib.loads(Path(limits).read_text())["corner"]
        names = [corner["name"] for corner in corners]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise GainsError(f"cannot read the corners of {limits}: {error}") from error
    if not names or len(set(names)) != len(names):
        raise GainsError(f"{limits} names the corners {names}")
    return names


def design_points(limits=LIMITS, crossings=CROSSINGS):
    """The sign-off corners and the crossings, but for those left out in UNSETTLED."""
    names = spec_corners(limits) + [name for name in spec_corners(crossings) if name not in UNSETTLED]
    if len(set(names)) != len(names):
        raise GainsError(f"{limits} and {crossings} share a corner name: {names}")
    return names


# Reset gains in regs

def reset_gains(path=REGS):
    """(kp, ki) from the KpReset and KiReset lines of regs.sv; each must be there once and whole."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise GainsError(f"cannot read the reset gains: {error}") from error
    found = {}
    for line in text.splitlines():
        if not any(re.search(rf"\b{name}\b\s*=", line) for name in NAMES):
            continue
        match = RESET_LINE.match(line)
        if not match:
            raise GainsError(f"garbled reset gain in {path}: {line.strip()}")
        if match[1] in found:
            raise GainsError(f"{match[1]} is set twice in {path}")
        found[match[1]] = int(match[2])
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise GainsError(f"{path} sets no {' or '.join(missing)}")
    try:
        return loop.checked_gains((found["KpReset"], found["KiReset"]))
    except ValueError as error:
        raise GainsError(f"reset gains of {path}: {error}") from error


# Design inputs

def corner_inputs(folder):
    """One corner's design inputs from the folder of a blocks bench run, which holds corner.json."""
    path = Path(folder) / "corner.json"
    if not path.is_file():
        raise GainsError(f"{folder} holds no corner.json; give the blocks bench's own run folder")
    corner = Corner.load(path)
    try:
        latency = loop.latency_word_clocks(corner.demux_latency_ps, corner.rtl_latency_ps)
        loop.loop_delay(latency, corner.t_pi_ps)
        table = [float(value) for value in corner.clock_rising_ps["clk_e"]]
        loop.table_steps(table)
    except (KeyError, TypeError, ValueError) as error:
        raise GainsError(f"{path}: {error}") from error
    return {"name": corner.name, "run": run_name(folder), "corner_sha256": digest(path),
            "latency_word_clocks": latency, "t_pi_ps": float(corner.t_pi_ps), "clk_e_ps": table}


def run_name(folder):
    """The run folder from its checkout's build folder on, so that the inputs name no folder
    outside the checkout that made them."""
    parts = Path(folder).absolute().parts
    if "build" not in parts:
        return Path(folder).name
    return str(Path(*parts[parts.index("build"):]))


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def inputs_from_runs(folders, corners=None):
    corners = design_points() if corners is None else list(corners)
    found = [corner_inputs(folder) for folder in folders]
    names = [entry["name"] for entry in found]
    if sorted(names) != sorted(corners):
        raise GainsError(f"the runs are at {names}, not once at each of {corners}")
    found.sort(key=lambda entry: corners.index(entry["name"]))
    return {"about": "Design inputs of the reset gains, written by `python -m model.gains inputs` "
                     "from the blocks bench's run at each sign-off corner and crossing.",
            "left_out": {name: f"no settled PI table there (signoff/pending, {row})"
                         for name, row in UNSETTLED.items()},
            "corners": found}


def check_inputs(inputs, corners=None):
    """The inputs, or GainsError when a corner is missing, repeated or garbled."""
    corners = design_points() if corners is None else list(corners)
    try:
        entries = inputs["corners"]
        names = [entry["name"] for entry in entries]
        if sorted(names) != sorted(corners):
            raise GainsError(f"inputs are at {names}, not once at each of {corners}")
        for entry in entries:
            loop.loop_delay(entry["latency_word_clocks"], entry["t_pi_ps"])
            loop.table_steps(entry["clk_e_ps"])
            if not re.fullmatch(r"[0-9a-f]{12}", entry["corner_sha256"]):
                raise GainsError(f"{entry['name']}: corner digest {entry['corner_sha256']!r}")
    except (KeyError, TypeError, ValueError) as error:
        raise GainsError(f"garbled gain inputs: {error!r}") from error
    return inputs


def load_inputs(path=INPUTS, corners=None):
    try:
        inputs = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise GainsError(f"cannot read the gain inputs: {error}") from error
    return check_inputs(inputs, corners)


# The gain set

def design(inputs, **options):
    """Reset gains for the design inputs.

    The loop gain is highest at the steepest local step of the design points' clk_e tables, so the
    margin is held there. We take the longest loop delay of the points with it, because a part
    does not know its corner and the steepest table need not come with the longest delay. The
    damping is the one with the smallest tracking error on that table (loop.best_gains).
    """
    entries = inputs["corners"]
    ratios = [loop.step_ratio_of(entry["clk_e_ps"]) for entry in entries]
    delays = [loop.loop_delay(entry["latency_word_clocks"], entry["t_pi_ps"]) for entry in entries]
    steepest = max(range(len(entries)), key=lambda k: ratios[k])
    slowest = max(range(len(entries)), key=lambda k: delays[k])
    options.setdefault("pm_min_deg", loop.PM_MIN_DEG + DESIGN_MARGIN_DEG)
    chosen, scan = loop.best_gains(delays[slowest], {"clk_e": entries[steepest]["clk_e_ps"]}, **options)
    at_corners = {}
    for entry, ratio, delay in zip(entries, ratios, delays):
        pm_ct, pm_dt = loop.margins(chosen["kp"], chosen["ki"], delay, ratio)
        at_corners[entry["name"]] = {"step_ratio": ratio, "delay_word_clocks": delay,
                                     "phase_margin_ct_deg": pm_ct, "phase_margin_dt_deg": pm_dt}
    return {"kp": chosen["kp"], "ki": chosen["ki"], "steepest": entries[steepest]["name"],
            "step_ratio": ratios[steepest], "slowest": entries[slowest]["name"],
            "delay_word_clocks": delays[slowest], "chosen": chosen, "scan": scan,
            "corners": at_corners}


def regs_lines(inputs, chosen, inputs_path=INPUTS):
    """The comment and the two reset lines that regs.sv holds for these inputs."""
    names = [f"{entry['name']} (corner.json {entry['corner_sha256']})" for entry in inputs["corners"]]
    runs = ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]
    text = (f"Reset gains, written by model/gains.py (make gains) from {inputs_path.as_posix()}, "
            f"which holds the blocks bench's runs at {runs}. They hold "
            f"{loop.PM_MIN_DEG + DESIGN_MARGIN_DEG:g} deg at "
            f"{chosen['steepest']}'s clk_e step of {chosen['step_ratio']:.3f} nominal steps with "
            f"the longest loop delay, {chosen['delay_word_clocks']:.3f} word clocks.")
    comment = textwrap.wrap(text, width=100, initial_indent="    // ", subsequent_indent="    // ")
    return comment + [
        f"    localparam logic  [9:0] KpReset          = 10'd{chosen['kp']};",
        f"    localparam logic  [9:0] KiReset          = 10'd{chosen['ki']};",
    ]


def _block(lines):
    """(first, last) lines of the generated block in regs.sv: its comment, if any, and the two
    reset lines, which must stand together, KpReset first."""
    kp = [k for k, line in enumerate(lines) if RESET_LINE.match(line) and "KpReset" in line]
    ki = [k for k, line in enumerate(lines) if RESET_LINE.match(line) and "KiReset" in line]
    if len(kp) != 1 or ki != [kp[0] + 1]:
        raise GainsError("regs.sv does not hold one KpReset line followed by one KiReset line")
    first = kp[0]
    starts = [k for k in range(first) if lines[k].startswith(COMMENT_START)]
    if starts:
        if any(not lines[k].lstrip().startswith("//") for k in range(starts[-1], first)):
            raise GainsError("regs.sv has code between the reset gains and their comment")
        first = starts[-1]
    return first, kp[0] + 1


def write_regs(block_lines, path=REGS):
    """Put the generated block in place of the old one, leaving every other line as it is."""
    path = Path(path)
    reset_gains(path)
    lines = path.read_text().split("\n")
    first, last = _block(lines)
    lines[first:last + 1] = block_lines
    path.write_text("\n".join(lines))


def regs_block(path=REGS):
    lines = Path(path).read_text().split("\n")
    first, last = _block(lines)
    return lines[first:last + 1]


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="The loop's reset gains in rtl/regs.sv.")
    commands = parser.add_subparsers(dest="command", required=True)
    made = commands.add_parser("inputs", help="design inputs from the blocks bench's run folders")
    made.add_argument("runs", nargs="+", type=Path,
                      help="the blocks bench's run folder (with corner.json) at each corner")
    commands.add_parser("write", help="write the reset gains into rtl/regs.sv")
    commands.add_parser("check", help="exit 1 unless rtl/regs.sv holds what write gives")
    args = parser.parse_args(argv)

    try:
        if args.command == "inputs":
            inputs = inputs_from_runs(args.runs)
            INPUTS.write_text(json.dumps(inputs, indent=1) + "\n")
            print(f"wrote {INPUTS} from {', '.join(map(str, args.runs))}")
            return 0

        inputs = load_inputs()
        chosen = design(inputs)
        for row in chosen["scan"]:
            print(f"zeta {row['design_zeta']:.2f}: kp {row['kp']} ki {row['ki']}, "
                  f"{row['tracking_error_ui']:.4f} UI at {chosen['steepest']}")
        for name, figures in chosen["corners"].items():
            print(f"{name}: step ratio {figures['step_ratio']:.3f}, delay "
                  f"{figures['delay_word_clocks']:.3f} word clocks, margin "
                  f"{figures['phase_margin_ct_deg']:.2f} deg (continuous), "
                  f"{figures['phase_margin_dt_deg']:.2f} deg (discrete)")
        block = regs_lines(inputs, chosen)
        if args.command == "write":
            write_regs(block)
            print(f"kp = {chosen['kp']}, ki = {chosen['ki']} written to {REGS}")
            return 0
        if regs_block() != block:
            print(f"{REGS} does not hold kp = {chosen['kp']}, ki = {chosen['ki']} from {INPUTS}; "
                  "run make gains", file=sys.stderr)
            return 1
        print(f"{REGS} holds kp = {chosen['kp']}, ki = {chosen['ki']} from {INPUTS}")
        return 0
    except (GainsError, CornerError) as error:
        print(f"gains: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
