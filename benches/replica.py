"""Termination replica tables and a check of its comparator in ngspice."""

import argparse
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import term
from benches.term import MeasureError

NEEDED = ("term_replica", "slicer", "vref_div", "pad_esd")
CODES = 64
REFERENCE_OHM = 100.0
OFFSET_MV = 24.0

WORD_CLOCK = 8e-9
EDGE = 50e-12
SOURCE_OHM = 50.0
WINDOW = 4
AGREE_MV = 10.0
NODE_TOLERANCE_MV = 1.5

PORTS = (["pin"] + [f"dn{bit}" for bit in range(6)] + ["dn_en"]
         + [f"up{bit}" for bit in range(6)] + ["up_en"]
         + [f"dntwo{bit}" for bit in range(6)] + ["dntwo_en"]
         + ["sel", "swap", "clk", "out", "vdd", "vss"])
HALVES = ("dn", "up", "dntwo")


def deck_head(title, header, cells):
    term.require_cells(cells, NEEDED)
    return term.deck_head(title, header, cells)


def fixture():
    """Supplies, the external reference resistor and the pin's pad."""
    return [
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"rreference vdd pin {REFERENCE_OHM:g}",
        "xpad pin vdd vss pad_esd",
        "xreplica " + " ".join(PORTS) + " term_replica",
    ]


# DC tables

def gray(index):
    return index ^ (index >> 1)


def bit_source(name, pin, sweep, bit):
    """Behavioural source that puts bit `bit` of the Gray code of the swept value on a pin."""
    def binary(position):
        shifted = f"(v({sweep}) + 0.5)"
        return f"(floor({shifted}/{2 ** position}) - 2*floor({shifted}/{2 ** (position + 1)}))"
    return f"{name} {pin} 0 v = {{vdd}}*abs({binary(bit)} - {binary(bit + 1)})"


def table_deck(header, cells):
    # Each half's code pins follow one swept source, so a DC sweep steps a
    # whole code and every point starts from the last solution. Separate op
    # runs cost about six times as much. The codes run in Gray order, one
    # leg switching a point, because the kit's short nfets converge slowly
    # at -40 C and each extra switching leg adds iterations. Device bypass
    # skips the many devices that a point leaves alone; it cut the ff table
    # from 45 to 29 s and moved no node by more than 0.1 uV.
    lines = [deck_head("term_replica tables", header, cells)]
    lines.append(".option bypass=1")
    lines += fixture()
    for half in HALVES:
        lines.append(f"v{half}step {half}step 0 0")
        lines += [bit_source(f"b{half}{bit}", f"{half}{bit}", f"{half}step", bit) for bit in range(6)]
    for pin in ("dn_en", "up_en", "dntwo_en", "sel", "swap", "clk"):
        lines.append(f"v{pin} {pin} 0 0")
    control = [
        ".control",
        "op",
        "let supply_v = v(vdd)",
        "let vref_v = v(xreplica.vref)",
        'echo "supply_v = $&supply_v"',
        'echo "vref_v = $&vref_v"',
        'set level = "$&supply_v"',
        "alter vdn_en dc = $level",
        f"dc vdnstep 0 {CODES - 1} 1",
        "wrdata pin.txt v(pin)",
        "alter vdn_en dc = 0",
        "alter vup_en dc = $level",
        "alter vdntwo_en dc = $level",
        "alter vsel dc = $level",
        f"dc vupstep 0 {CODES - 1} 1 vdntwostep 0 {CODES - 1} 1",
        "wrdata node.txt v(xreplica.node)",
        f"let off_ua = 1e6*vecmax(v(vdd) - v(pin))/{REFERENCE_OHM:g}",
        'echo "off_ua = $&off_ua"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"


def read_sweep(path, inner):
    """Values of a wrdata sweep whose first column steps 0..inner-1 over and over."""
    rows = term.read_table(path, 2)
    codes = [row[0] for row in rows]
    if len(rows) % inner or any(abs(code - index % inner) > 1e-6 for index, code in enumerate(codes)):
        raise MeasureError(f"{path} does not hold whole sweeps of {inner} codes")
    return [row[1] for row in rows]


def dc_tables(header, cells, folder):
    folder = Path(folder)
    for name in ("pin.txt", "node.txt"):
        (folder / name).unlink(missing_ok=True)
    output = term.run_deck(table_deck(header, cells), folder, "tables")
    figures = term.parse_figures(output, ["supply_v", "vref_v", "off_ua"])
    pin_steps = read_sweep(folder / "pin.txt", CODES)
    node_steps = read_sweep(folder / "node.txt", CODES)
    if len(pin_steps) != CODES or len(node_steps) != CODES * CODES:
        raise MeasureError(f"tables hold {len(pin_steps)} and {len(node_steps)} points, "
                           f"not {CODES} and {CODES ** 2}")

    # back from sweep order to code order
    pin = [0.0] * CODES
    node = [[0.0] * CODES for _ in range(CODES)]
    for step in range(CODES):
        pin[gray(step)] = pin_steps[step]
        for inner in range(CODES):
            node[gray(step)][gray(inner)] = node_steps[step * CODES + inner]
    return {
        "vdd": figures["supply_v"],
        "replica_vref_dc_v": figures["vref_v"],
        "replica_vref_v": figures["vref_v"],
        "replica_pin_v": pin,
        "replica_node_v": node,
        "reference_ohm": REFERENCE_OHM,
        "pin_off_ua": figures["off_ua"],
    }


# figures from the tables

def crossing(values, threshold, rising):
    """First code past the threshold, moving up from code 0, or None if none is."""
    sign = 1 if rising else -1
    values = list(values)
    for code in range(1, len(values)):
        if sign * (values[code - 1] - threshold) < 0 <= sign * (values[code] - threshold):
            return code
    return None


def monotonic(values, rising):
    steps = np.diff(values)
    return bool(np.all(steps > 0) if rising else np.all(steps < 0))


def step_figures(values, ohms, threshold, rising):
    """Trip code, slope at the trip and offset codes of one calibration step.

    spread_pct is how far every resistance of the step may move together,
    down and up, before the step can no longer reach the reference.
    """
    values = np.asarray(values, dtype=float)
    ohms = np.asarray(ohms, dtype=float)
    trip = crossing(values, threshold, rising)
    offset_v = OFFSET_MV * 1e-3
    high = crossing(values, threshold + offset_v, rising)
    low = crossing(values, threshold - offset_v, rising)
    steps = np.abs(np.diff(ohms)) / np.minimum(ohms[1:], ohms[:-1])
    figures = {
        "monotonic": monotonic(values, rising),
        "trip_code": trip,
        "range_ohm": (float(min(ohms)), float(max(ohms))),
        "spread_pct": (100 * (REFERENCE_OHM / max(ohms) - 1), 100 * (REFERENCE_OHM / min(ohms) - 1)),
        "step_max_pct": float(100 * np.max(steps)),
        "offset_codes": (low, high),
        "offset_inside": low is not None and high is not None,
    }
    if trip is not None:
        volts = abs(values[trip] - values[trip - 1])
        ohms_step = abs(ohms[trip] - ohms[trip - 1])
        figures["slope_mv_per_code"] = volts * 1e3
        figures["slope_mv_per_ohm"] = volts * 1e3 / ohms_step
        figures["step_pct"] = 100 * ohms_step / min(ohms[trip], ohms[trip - 1])
    return figures


def replica_figures(tables):
    """Both steps' figures. The second step runs at the first step's trip code."""
    vdd, vref = tables["vdd"], tables["replica_vref_v"]
    reference = tables["reference_ohm"]
    pin = np.array(tables["replica_pin_v"])
    down_ohm = reference * pin / (vdd - pin)
    first = step_figures(pin, down_ohm, vref, rising=False)
    result = {"step_one": first}
    if first["trip_code"] is None:
        return result
    second_code = first["trip_code"]
    node = np.array(tables["replica_node_v"][second_code])
    up_ohm = down_ohm[second_code] * (vdd - node) / node
    second = step_figures(node, up_ohm, vref, rising=True)
    second["second_code"] = second_code
    result["step_two"] = second
    return result


# transient of the comparator

@dataclass
class Cycle:
    """Pin levels for one word clock: which halves are on, their codes, sel and swap."""
    step: int
    swap: int
    code: int
    second: int = 0
    lead: bool = False

    def levels(self):
        pins = {"sel": self.step == 2, "swap": bool(self.swap),
                "dn_en": self.step == 1, "up_en": self.step == 2, "dntwo_en": self.step == 2}
        codes = {"dn": self.code if self.step == 1 else 0,
                 "up": self.code if self.step == 2 else 0,
                 "dntwo": self.second if self.step == 2 else 0}
        for half, code in codes.items():
            for bit in range(6):
                pins[f"{half}{bit}"] = bool(code >> bit & 1)
        return pins


def window(trip, saturated_at):
    """Codes either side of a trip, or at the end of the range where there is none."""
    centre = saturated_at if trip is None else trip
    return list(range(max(0, centre - WINDOW), min(CODES, centre + WINDOW + 1)))


def sequence(figures):
    """Cycles of both steps in both orientations around the table's trip codes.

    Each run of a window starts with a lead cycle at the complement of its
    first code, so the first code of the window is reached with every leg
    switching and shows whether the node settles in half a word clock.
    """
    cycles = []
    first = figures["step_one"]
    end_one = CODES - 1 if first["range_ohm"][0] > REFERENCE_OHM else 0
    runs = [(1, window(first["trip_code"], end_one), 0)]
    if "step_two" in figures:
        second = figures["step_two"]
        runs.append((2, window(second["trip_code"], CODES - 1), second["second_code"]))
    for step, codes, second_code in runs:
        for swap in (0, 1):
            cycles.append(Cycle(step, swap, codes[0] ^ (CODES - 1), second_code, lead=True))
            cycles += [Cycle(step, swap, code, second_code) for code in codes]
    return cycles


def source_lines(cycles, vdd):
    lines = []
    for pin in PORTS[1:-4]:
        points = [(0.0, vdd if cycles[0].levels()[pin] else 0.0)]
        for index in range(1, len(cycles)):
            before = vdd if cycles[index - 1].levels()[pin] else 0.0
            after = vdd if cycles[index].levels()[pin] else 0.0
            if after != before:
                points += [(index * WORD_CLOCK, before), (index * WORD_CLOCK + EDGE, after)]
        body = " ".join(f"{time:.6e} {level:.6g}" for time, level in points)
        lines.append(f"vs{pin} s{pin} 0 pwl({body})")
        lines.append(f"rs{pin} s{pin} {pin} {SOURCE_OHM:g}")
    return lines


def transient_deck(header, cells, cycles, vdd):
    # Codes change on the falling edge of the word clock and the comparator
    # decides on the rising edge half a cycle later.
    stop = len(cycles) * WORD_CLOCK
    lines = [deck_head("term_replica comparator decisions", header, cells)]
    lines += fixture()
    lines += source_lines(cycles, vdd)
    lines.append(f"vsclk sclk 0 pulse(0 {vdd:.6g} {WORD_CLOCK / 2 - EDGE / 2:.6e} {EDGE:.6e} {EDGE:.6e} "
                 f"{WORD_CLOCK / 2 - EDGE:.6e} {WORD_CLOCK:.6e})")
    lines.append(f"rsclk sclk clk {SOURCE_OHM:g}")

    # the logic's flop input on out
    lines.append("xloadp outload out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 "
                 "ad=0.29 as=0.29 pd=2.58 ps=2.58")
    lines.append("xloadn outload out vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 "
                 "ad=0.19 as=0.19 pd=1.88 ps=1.88")
    lines.append("cw_out out vss 5f")

    control = [
        ".control",
        f"tran 10p {stop:.6e} 0 200p",
        "set wr_singlescale",
        "wrdata decisions.txt v(out) v(clk) v(xreplica.pick) v(xreplica.vref)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"


def sample(times, values, at):
    if at < times[0] or at > times[-1]:
        raise MeasureError(f"no transient data at {at:.3e} s")
    return float(np.interp(at, times, values))


def read_decisions(path, cycles, vdd):
    """Decision, selected node and vref of every cycle of the transient."""
    data = np.array(term.read_table(path, 5))
    times = data[:, 0]
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{path} is not in time order")
    results = []
    for index in range(len(cycles)):
        edge = index * WORD_CLOCK + WORD_CLOCK / 2
        clock = sample(times, data[:, 2], edge + WORD_CLOCK / 4)
        if clock < 0.9 * vdd:
            raise MeasureError(f"the comparator's clock is not high in cycle {index}")
        out = sample(times, data[:, 1], edge + WORD_CLOCK / 4)
        if 0.1 * vdd < out < 0.9 * vdd:
            raise MeasureError(f"no full decision in cycle {index} ({out:.3f} V)")
        results.append({
            "decision": int(out > vdd / 2),
            "node_v": sample(times, data[:, 3], edge - 0.2e-9),
            "vref_v": sample(times, data[:, 4], edge - 0.2e-9),
        })
    return results


def expected(tables, cycle):
    """Node voltage of a cycle from the tables."""
    if cycle.step == 1:
        return tables["replica_pin_v"][cycle.code]
    return tables["replica_node_v"][cycle.second][cycle.code]


def judge_decisions(tables, cycles, results):
    """Flip codes of each step and orientation, checked against the tables, and
    the largest difference in mV between a node in the transient and its table.

    Every decision whose table voltage is farther than AGREE_MV from vref
    must match the table, and the node seen in the transient must sit
    within NODE_TOLERANCE_MV of its table value.
    """
    vref = tables["replica_vref_v"]
    flips = {}
    error = 0.0
    for cycle, result in zip(cycles, results):
        table_v = expected(tables, cycle)
        error = max(error, abs(result["node_v"] - table_v))
        if abs(result["node_v"] - table_v) > NODE_TOLERANCE_MV * 1e-3:
            raise MeasureError(
                f"step {cycle.step} code {cycle.code}: node at {result['node_v']:.4f} V in the "
                f"transient against {table_v:.4f} V in the table")
        above = table_v > vref
        if abs(table_v - vref) > AGREE_MV * 1e-3 and result["decision"] != (above ^ bool(cycle.swap)):
            raise MeasureError(
                f"step {cycle.step} swap {cycle.swap} code {cycle.code}: decision {result['decision']} "
                f"with the node {1e3 * (table_v - vref):+.1f} mV from vref")
    for step in (1, 2):
        for swap in (0, 1):
            pairs = [(cycle.code, result["decision"]) for cycle, result in zip(cycles, results)
                     if cycle.step == step and cycle.swap == swap and not cycle.lead]
            if not pairs:
                continue
            changes = [code for (_, before), (code, after) in zip(pairs, pairs[1:]) if after != before]
            if len(changes) > 1:
                raise MeasureError(f"step {step} swap {swap}: decisions change more than once")
            flips[(step, swap)] = changes[0] if changes else None
    return flips, 1e3 * error


def comparator_check(header, cells, folder, tables):
    """Run the comparator around the tables' trip codes and judge its decisions.

    The trip codes that place the transient's window come from the DC
    tables. The reference that the comparator sees is then taken from the
    transient, as the mean of vref just before the decisions of the run's
    second half, because the slicer's kickback holds vref 1 to 2 mV above
    its DC value. The tables' figures are made again with that reference
    and the flips are judged against them.
    """
    folder = Path(folder)
    (folder / "decisions.txt").unlink(missing_ok=True)
    cycles = sequence(replica_figures(tables))
    term.run_deck(transient_deck(header, cells, cycles, tables["vdd"]), folder, "decisions")
    results = read_decisions(folder / "decisions.txt", cycles, tables["vdd"])
    tables["replica_vref_v"] = float(np.mean([result["vref_v"] for result in results[len(results) // 2:]]))
    figures = replica_figures(tables)
    flips, tables["node_error_mv"] = judge_decisions(tables, cycles, results)
    vref = tables["replica_vref_v"]
    for step, name in ((1, "step_one"), (2, "step_two")):
        run = [cycle for cycle in cycles if cycle.step == step and not cycle.lead]
        if not run:
            continue
        pair = (flips[(step, 0)], flips[(step, 1)])
        if step == 1:
            trip = crossing(tables["replica_pin_v"], vref, rising=False)
        else:
            trip = crossing(tables["replica_node_v"][run[0].second], vref, rising=True)
        figures.setdefault(name, {})["flip_codes"] = pair
        if trip is None:
            if pair != (None, None):
                raise MeasureError(f"step {step}: the table never trips, the comparator flips at {pair}")
            continue
        if None in pair:
            raise MeasureError(f"step {step}: the table trips at code {trip}, the comparator flips at {pair}")
        if abs(sum(pair) / 2 - trip) > 1:
            raise MeasureError(f"step {step}: averaged flip {sum(pair) / 2} is more than one code "
                               f"from the table's trip at {trip}")
    return figures


def replica_tables(header, cells, folder):
    """The replica's tables at this corner, with their figures and the comparator check."""
    folder = Path(folder)
    tables = dc_tables(header, cells, folder / "tables")
    tables["figures"] = comparator_check(header, cells, folder / "decisions", tables)
    return tables


def summary(tables):
    """Flat figures for a bench to print, leaving out what does not exist (no trip, no flip)."""
    flat = {
        "replica_vref_v": tables["replica_vref_v"],
        "replica_vref_dc_v": tables["replica_vref_dc_v"],
        "replica_pin_off_ua": tables["pin_off_ua"],
        "replica_node_error_mv": tables["node_error_mv"],
    }
    for name, half in (("step_one", "dn"), ("step_two", "up")):
        step = tables["figures"].get(name, {})
        values = {
            "trip_code": step.get("trip_code"),
            "slope_mv_per_ohm": step.get("slope_mv_per_ohm"),
            "slope_mv_per_code": step.get("slope_mv_per_code"),
            "step_pct": step.get("step_pct"),
            "step_max_pct": step.get("step_max_pct"),
            "range_min_ohm": step.get("range_ohm", (None, None))[0],
            "range_max_ohm": step.get("range_ohm", (None, None))[1],
            "offset_inside": None if "offset_inside" not in step else int(step["offset_inside"]),
            "flip_code_straight": step.get("flip_codes", (None, None))[0],
            "flip_code_swapped": step.get("flip_codes", (None, None))[1],
        }
        flat.update({f"replica_{half}_{key}": float(value)
                     for key, value in values.items() if value is not None})
    return flat


def report(figures):
    lines = []
    for name in ("step_one", "step_two"):
        if name not in figures:
            lines.append(f"{name}: no trip code in range, not run")
            continue
        step = figures[name]
        text = [f"{name}:"]
        for key, value in step.items():
            if isinstance(value, float):
                value = f"{value:.4g}"
            elif isinstance(value, tuple):
                value = "(" + ", ".join(f"{v:.4g}" if isinstance(v, float) else str(v) for v in value) + ")"
            text.append(f"{key}={value}")
        lines.append(" ".join(text))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(term.CORNERS))
    parser.add_argument("--folder", help="run folder (default: a temporary one)")
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory(prefix="replica-") as scratch:
        folder = Path(args.folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.sp"
        header.write_text(term.kit_header(args.corner))
        cells = term.block_cells(folder, NEEDED)
        tables = replica_tables(header, cells, folder)
    print(f"replica_vref_dc_v = {tables['replica_vref_dc_v']:.6g}")
    print(f"replica_vref_v = {tables['replica_vref_v']:.6g}")
    print(f"pin_off_ua = {tables['pin_off_ua']:.4g}")
    print(f"node_error_mv = {tables['node_error_mv']:.4g}")
    print(report(tables["figures"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
