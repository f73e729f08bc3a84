"""Forwarded clock path from the bench sources to the PI outputs, started from rest."""

import argparse
import hashlib
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from benches import lane, measure, term
from benches.pi_table import OUTPUTS, SimulationError, include_lines, read_waves, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
STEADY_PS = 2.0
# The model places the samplers by the delays, which must hold within 2 ps over the last cycles.
# The duty only enters the budget, and at ss the receiver's loops still creep by about 0.05 % a
# ns at the end of the run while the delays hold within 0.2 ps, so its guard is looser.
STEADY_PCT = 1.0
PERIOD_PS = 1000.0
RAMP_NS = 1.0
FIRST_EDGE_NS = 2.0
RUN_NS = 46.0
RESET_NS = 6.0
AVERAGED_CYCLES = 8
# At 20 ps the solver's steps left the PI outputs' edges jittering by +-1.5 ps from cycle to cycle
# at ff and biased them by 2.4 ps; at 10 ps both are under 0.05 ps.
MAX_STEP_PS = 10.0

RECEIVER = ("xrx.ck_i", "xrx.ck_ib", "xrx.ck_q", "xrx.ck_qb")
PROBES = ("irx",) + RECEIVER + OUTPUTS

# clk_db and clk_eb trail clk_d and clk_e by half a period at every code
PAIRS = (("clk_d", "clk_db"), ("clk_e", "clk_eb"))


# The clock path's own run keeps every clock load of the lane: the slicers, the divider and, of
# each demux, its clock buffer, the only device on the demux's clock pin. The demuxes' flops and
# words, which load no clock, are left out; they hold 40 % of the slice's devices.
DEMUX_LINE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)"
                        r"\s+(\S+)\s+(\S+)\s+demux4\s*$", re.I)
SLICE_NAME = "rx_slice_clock"


def demux_clock_buffer(demux_text):
    """The demux's instance lines that sit on its clock: xckn on clk and xckp on ckn."""
    body = re.search(r"^\.subckt demux4 d clk fin q0 q1 q2 q3 fout vdd vss\s*$(.*?)^\.ends",
                     demux_text, re.M | re.S | re.I)
    if not body:
        raise SimulationError("demux4's subcircuit, with its ports in the lane's order, is missing")
    lines = {}
    for line in body.group(1).splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower() in ("xckn", "xckp"):
            lines[words[0].lower()] = words
    if set(lines) != {"xckn", "xckp"} or lines["xckn"][2] != "clk" or lines["xckp"][2] != "ckn":
        raise SimulationError("demux4's clock buffer (xckn on clk, xckp on ckn) is not found")
    return lines["xckn"], lines["xckp"]


def clock_slice(slice_text, demux_text):
    """rx_slice with each demux cut down to its clock buffer, as subcircuit rx_slice_clock."""
    xckn, xckp = demux_clock_buffer(demux_text)
    out, cut, inside = [], 0, False
    for line in slice_text.splitlines():
        if re.match(r"^\.subckt\s+rx_slice\s", line, re.I):
            line = re.sub(r"rx_slice", SLICE_NAME, line, count=1)
            inside = True
        elif inside and re.match(r"^\.ends\b", line, re.I):
            line = f".ends {SLICE_NAME}"
            inside = False
        match = DEMUX_LINE.match(line)
        if match:
            name, clk, fout, vdd, vss = match.group(1, 3, 9, 10, 11)
            words = match.group(5, 6, 7, 8)
            pins = {"clk": clk, "ckn": f"{name}_ckn", "ckp": f"{name}_ckp", "vdd": vdd, "vss": vss}
            for buffer in (xckn, xckp):
                nets = " ".join(pins[net] for net in buffer[1:5])
                out.append(f"{name}_{buffer[0]} {nets} {' '.join(buffer[5:])}")
            # the nets that the demux drove, held so that the operating point has them
            for net in (*words, fout):
                out.append(f"r{name}_{net} {net} {vss} 1e6")
            cut += 1
            continue
        out.append(line)
    if cut != 4:
        raise SimulationError(f"rx_slice holds {cut} demux4 instances where the lane has 4")
    return "\n".join(out) + "\n"


def build_deck(header, cells, vdd, legs, term_up, term_dn, run_ns=RUN_NS, slice_netlist=None,
               slice_name="rx_slice"):
    setup = lane.LaneSetup(vdd=vdd, legs=legs, term_up=term_up, term_dn=term_dn)
    unit = PERIOD_PS / 2 * 1e-12
    bits = int(run_ns * 1e-9 / unit) + 2
    clock = lane.clock_bits(bits)
    ramp = f"pwl(0 0 {RAMP_NS}n {vdd})"
    lines = [
        "Forwarded clock path from rest",
        include_lines(header, cells, ROOT / "channel" / "channel.sp",
                      slice_netlist or ROOT / "blocks" / "rx_slice.sp"),
        "",
        "* supplies ramp up from rest",
        f"vrx vrx 0 {ramp}",
        f"vpi vpi 0 {ramp}",
        f"vck vck 0 {ramp}",
        "",
        "* I and Q serializer outputs, quiet until the first I edge",
    ]
    for name, shift in (("ick", 0.0), ("qck", unit / 2)):
        points = lane.nrz_pwl(clock, FIRST_EDGE_NS * 1e-9 + shift, unit, setup.edge, 0.0, vdd,
                              initial=0.0)
        lines.append(lane.pwl_text(f"vs{name}", f"s{name}", "0", points))
        lines.append(f"rs{name} s{name} {name}_in 100")
    enables = " ".join(f"en{n}" for n in range(10))
    lines += [
        f"xtx_ick ick_in itx {enables} vck 0 tx_sst",
        "xtxpad_ick itx vck 0 pad_esd",
        f"xtx_qck qck_in qtx {enables} vck 0 tx_sst",
        "xtxpad_qck qtx vck 0 pad_esd",
        "xchi itx irx channel1",
        "xchq qtx qrx channel1",
    ]
    lines += [f"ven{n} en{n} 0 {ramp if n < legs else 0}" for n in range(10)]
    lines += [
        "",
        "* data pad held at a 1 through 50 ohm, so the slicers decide cleanly",
        f"vsdata sdata 0 {ramp}",
        "rsdata sdata drx 50",
        "",
        "ibias vpi ibias 100u",
    ]
    lines += lane.binary_sources("up", term_up, vdd)
    lines += lane.binary_sources("dn", term_dn, vdd)
    lines += code_lines(vdd)
    lines.append(lane.pwl_text("vrstb", "rstb", "0",
                               [(0, 0), (RESET_NS * 1e-9, 0), (RESET_NS * 1e-9 + 50e-12, vdd)]))
    up = " ".join(f"up{n}" for n in range(6))
    dn = " ".join(f"dn{n}" for n in range(6))
    dcode = " ".join(f"dt{n}" for n in range(16)) + " dsi dsq"
    ecode = " ".join(f"et{n}" for n in range(16)) + " esi esq"
    words = " ".join(f"{s}q{n}" for s in lane.SLICERS for n in range(4))
    lines += [
        "",
        f"xrx drx irx qrx ibias {up} {dn} {dcode} {ecode} rstb {words} clk250",
        f"+ vref clk_d clk_db clk_e clk_eb vrx vpi vck 0 {slice_name}",
        "",
        ".options klu bypass=1",
        f".tran {MAX_STEP_PS}p {run_ns}n 0 {MAX_STEP_PS}p",
        ".control",
        "save " + " ".join(f"v({p})" for p in PROBES),
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata clock_path.txt " + " ".join(f"v({p})" for p in PROBES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def code_lines(vdd):
    """Data code 0 and edge code 16, as static pins."""
    lines = []
    for prefix, code in (("d", 0), ("e", 16)):
        for pin, high in zip(lane.PIN_NAMES, lane.pin_levels(code)):
            lines.append(f"v{prefix}{pin} {prefix}{pin} 0 {vdd if high else 0}")
    return lines


class PathFailure(SimulationError):
    """The run gave no settled figures at the PI's outputs. figures holds what it did give."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


class NotSettled(PathFailure):
    """clk_d or clk_db never holds the lane's duty window. The steady state is in figures."""


def first_after(edges, times, name):
    """The first edge after each of times."""
    index = np.searchsorted(edges, times, side="right")
    if np.any(index >= edges.size):
        raise SimulationError(f"{name} has no rising edge after {times[-1] * 1e9:.3f} ns")
    return edges[index]


def analyse(time, waves, vdd):
    """Delays and duties at the end of the run, then the settle time by the lane's rule.

    A run whose PI outputs give no settled delays raises PathFailure, which still carries the
    receivers' own figures.
    """
    # the last cycles of the run, which must have stopped moving
    period = PERIOD_PS * 1e-12
    sources = FIRST_EDGE_NS * 1e-9 + period * np.arange(int(time[-1] / period) + 1)
    sources = sources[sources + 3 * period <= time[-1]][-AVERAGED_CYCLES:]
    if sources.size < AVERAGED_CYCLES:
        raise SimulationError(f"the run holds only {sources.size} whole cycles")
    receiver = receiver_figures(time, waves, vdd, sources)
    try:
        return pi_figures(time, waves, vdd, sources, receiver)
    except PathFailure:
        raise
    except SimulationError as failure:
        raise PathFailure(str(failure), {"receiver": receiver}) from failure


def pi_figures(time, waves, vdd, sources, receiver):
    half = vdd / 2
    period = PERIOD_PS * 1e-12
    cycles = {name: measure.clock_cycles(time, waves[f"v({name})"], half) for name in OUTPUTS}

    # Each stage (driver and channel, clk_rx, PI at code 0) passes a rising edge
    # as a rising edge in less than a period, so the stage delays add up to the
    # unfolded delay.
    pad = waves["v(irx)"]
    inside = time >= sources[0]
    pad_level = 0.5 * (pad[inside].max() + pad[inside].min())
    at_pad = first_after(measure.rising_edges(time, pad, pad_level), sources, "irx")
    at_receiver = first_after(measure.rising_edges(time, waves["v(xrx.ck_i)"], half), at_pad,
                              "ck_i")
    at_output = first_after(cycles["clk_d"]["rise"], at_receiver, "clk_d")

    nominal = {"clk_d": 0.0, "clk_db": 0.5, "clk_e": 0.25, "clk_eb": 0.75}
    rising, spread, duty = {}, {}, {}
    for name in OUTPUTS:
        rises = np.append(cycles[name]["rise"], cycles[name]["last_rise"])
        wanted = at_output + nominal[name] * period
        nearest = rises[np.argmin(np.abs(rises[None, :] - wanted[:, None]), axis=1)]
        if np.any(np.abs(nearest - wanted) > period / 4):
            raise SimulationError(f"{name} has no rising edge near its place in a settled cycle")
        delays = 1e12 * (nearest - sources)
        rising[name] = float(np.mean(delays))
        spread[name] = float(np.ptp(delays))
        chosen = (cycles[name]["rise"] >= sources[0]) & (cycles[name]["rise"] <= at_output[-1])
        values = cycles[name]["duty"][chosen]
        if values.size < AVERAGED_CYCLES // 2 or not np.all(np.isfinite(values)):
            raise SimulationError(f"{name} has no whole cycles to read its duty from")
        if spread[name] > STEADY_PS or np.ptp(values) > STEADY_PCT:
            raise SimulationError(f"{name} still moves at the end of the run: "
                                  f"{spread[name]:.1f} ps and {np.ptp(values):.2f} % over "
                                  f"{AVERAGED_CYCLES} cycles")
        duty[name] = float(np.mean(values))
    figures = {
        "rising_ps": rising,
        "duty_pct": duty,
        "spread_ps": spread,
        "channel_ps": float(np.mean(at_pad - sources) * 1e12),
        "receiver_ps": float(np.mean(at_receiver - at_pad) * 1e12),
        "pi_ps": float(np.mean(at_output - at_receiver) * 1e12),
    }

    # the receiver's budget, held at the PI's outputs
    figures["duty_worst_pct"] = max(duty.values(), key=lambda value: abs(value - 50))
    figures["skew_pair_ps"] = {late: rising[late] - rising[early] - PERIOD_PS / 2
                               for early, late in PAIRS}
    figures["skew_ps"] = max(abs(value) for value in figures["skew_pair_ps"].values())
    figures["receiver"] = receiver

    # start-up of every output and settle of clk_d and clk_db, both by the lane's rule
    found = {name: measure.settle_time(cycles[name], time[-1], period) for name in OUTPUTS}
    for name in OUTPUTS:
        if found[name]["time"] is not None:
            figures[f"settle_{name}_ns"] = found[name]["time"] * 1e9
    late = [f"{name}: {found[name]['reason']}" for name in OUTPUTS if found[name]["time"] is None]
    if late:
        figures["startup_reason"] = "; ".join(late)
    else:
        figures["startup_ns"] = max(found[name]["time"] for name in OUTPUTS) * 1e9
    problems = [f"{name}: {found[name]['reason']}" for name in lane.DATA_CLOCKS
                if found[name]["time"] is None]
    if problems:
        raise NotSettled("the clock path never holds 50 +- 1 % duty: " + "; ".join(problems),
                         figures)
    figures["settle_ns"] = max(figures["settle_clk_d_ns"], figures["settle_clk_db_ns"])
    return figures


def receiver_figures(time, waves, vdd, sources):
    """Duty, start-up and skew of the I and Q receivers' outputs, or None where a clock stops."""
    period = PERIOD_PS * 1e-12
    result = {}
    for node in RECEIVER:
        name = node.split(".")[-1]
        cycles = measure.clock_cycles(time, waves[f"v({node})"], vdd / 2)
        chosen = cycles["rise"] >= sources[0]
        values = cycles["duty"][chosen]
        steady = values.size >= AVERAGED_CYCLES // 2 and np.all(np.isfinite(values))
        result[f"{name}_duty_pct"] = float(np.mean(values)) if steady else None
        found = measure.settle_time(cycles, time[-1], period)
        result[f"{name}_startup_ns"] = None if found["time"] is None else found["time"] * 1e9
        result[f"{name}_rise"] = cycles["rise"][chosen]
    for early, late in (("ck_i", "ck_ib"), ("ck_q", "ck_qb")):
        first, second = result.pop(f"{early}_rise"), result.pop(f"{late}_rise")
        skew = None
        if first.size >= 2 and second.size >= 2:
            index = np.searchsorted(second, first[:-1])
            if np.all(index < second.size):
                skew = float(np.mean(second[index] - first[:-1]) * 1e12 - PERIOD_PS / 2)
        result[f"{late}_skew_ps"] = skew
    return result


def clock_delays(header, cells, folder, vdd, legs, term_up, term_dn):
    """The settled clock path at data code 0 (edge code 16), started from rest.

    rising_ps holds each output's rising edge after the I source edge that
    launched it (not folded), duty_pct each output's duty, and settle_ns the
    time from the start of the supply ramp by which clk_d and clk_db hold
    50 +- 1 % duty with no missing edge. When they never do, NotSettled is
    raised and carries the other figures. The model places a code by
    rising(code) = rising_ps + table(code) - table(0), which rising_tables
    works out.

    The clock receiver's budget is read at the PI's outputs: duty_worst_pct
    is the duty farthest from 50 % of the four, skew_ps the worse of clk_db
    against clk_d + 500 ps and clk_eb against clk_e + 500 ps, and startup_ns
    the latest of the four outputs' settle times by the lane's rule (absent,
    with startup_reason, when one never settles).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "clock_path.txt"
    output.unlink(missing_ok=True)
    netlist = folder / f"{SLICE_NAME}.sp"
    netlist.write_text(clock_slice((ROOT / "blocks" / "rx_slice.sp").read_text(),
                                   (ROOT / "blocks" / "demux4.sp").read_text()))
    run_ngspice(build_deck(header, cells, vdd, legs, term_up, term_dn, slice_netlist=netlist,
                           slice_name=SLICE_NAME), folder, "clock_path")
    time, waves = read_waves(output, [f"v({p})" for p in PROBES])
    return analyse(time, waves, vdd)


def rising_tables(delays, tables):
    """Each output's rising edge after the I source edge at every data code.

    delays is clock_delays' rising_ps (code 0) and tables the PI bench's
    rising_ps, each one turn indexed by the data code.
    """
    result = {}
    for name in OUTPUTS:
        table = tables[name]
        if len(table) != 64 or not np.all(np.isfinite(table)):
            raise SimulationError(f"the {name} table is not 64 finite phases")
        result[name] = [delays[name] + phase - table[0] for phase in table]
    return result


# Operating points from rest, the sign-off corners and the crossings of the specification's ranges

# name: process, temperature, supply, resistor and capacitor corner (the nearest corner's)
POINTS = {
    "tt_025C_1v80": ("tt", 25, 1.80, "typical"),
    "ss_125C_1v71": ("ss", 125, 1.71, "high"),
    "ff_n40C_1v89": ("ff", -40, 1.89, "low"),
    "ss_n40C_1v71": ("ss", -40, 1.71, "high"),
    "ff_125C_1v71": ("ff", 125, 1.71, "low"),
}
PARAMETERS = {"typical": "nom", "high": "high", "low": "low"}
LANE_CELLS = ("tx_sst", "pad_esd", "rx_term", "vref_div", "clk_rx", "pi", "slicer", "demux4",
              "rxdiv")


def point_header(name):
    """The kit's models at an operating point, as benches/term.py's kit_header writes a corner."""
    process, temp, vdd, rescap = POINTS[name]
    return term.models_header(name, process, temp, vdd, PARAMETERS[rescap], rescap)


def gather_cells(folder):
    """The lane's blocks in one file, read once so that every point of a table runs the same
    netlists, and a digest of clk_rx and pi as they were read."""
    texts = {}
    for cell in LANE_CELLS:
        path = ROOT / "blocks" / f"{cell}.sp"
        if not path.is_file():
            raise SimulationError(f"block {cell} is missing ({path})")
        texts[cell] = path.read_text()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.sp"
    cells.write_text("\n".join(texts.values()))
    digests = {cell: hashlib.sha256(texts[cell].encode()).hexdigest()[:12]
               for cell in ("clk_rx", "pi")}
    return cells, digests


def run_point(name, folder, cells):
    """The clock path from rest at one operating point, with its leg count and termination
    codes found there as the blocks bench finds them. Never raises: a failed run is a row."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    row = {"name": name}
    try:
        header = folder / "header.spice"
        header.write_text(point_header(name))
        vdd = POINTS[name][2]
        legs, _ = term.legs_for_corner(header, cells, folder / "driver")
        sweep = term.term_sweep(header, cells, folder / "term_sweep")
        row.update(legs=legs, term_up=sweep["up_code"], term_dn=sweep["dn_code"])
        try:
            row["figures"] = clock_delays(header, cells, folder / "clock_path", vdd, legs,
                                          sweep["up_code"], sweep["dn_code"])
        except PathFailure as failure:
            row["figures"] = failure.figures
            row["failure"] = str(failure)
    except (SimulationError, term.MeasureError, OSError) as failure:
        row["failure"] = str(failure)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    row["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return row


def judge(row):
    """The receiver's budget at the PI's outputs: duty 50 +- 1 %, skew 5 ps, start-up 20 ns."""
    figures = row.get("figures")
    if not figures or "duty_worst_pct" not in figures:
        return "no figures"
    misses = []
    if abs(figures["duty_worst_pct"] - 50) > 1:
        misses.append("duty")
    if figures["skew_ps"] > 5:
        misses.append("skew")
    if figures.get("startup_ns") is None or figures["startup_ns"] > 20:
        misses.append("start-up")
    return ", ".join(misses) + " missed" if misses else "met"


def number(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def worst_of(values, key=abs):
    found = [value for value in values if value is not None]
    return max(found, key=key) if len(found) == len(values) else None


def table(rows):
    """The rows as a fixed-width text table, one operating point a line, and the failures.

    The rx columns read the receivers' own outputs (ck_i, ck_ib, ck_q and ck_qb): the duty
    farthest from 50 %, the worse of ck_ib's and ck_qb's skew against half a period, and the
    latest start-up."""
    head = (f"{'point':<14}{'settle':>8}{'start-up':>10}{'clk_d':>8}{'clk_db':>8}{'clk_e':>8}"
            f"{'clk_eb':>8}{'db skew':>9}{'eb skew':>9}{'rx duty':>9}{'rx skew':>9}"
            f"{'rx up':>7}{'CPU':>6}  budget")
    units = (f"{'':<14}{'ns':>8}{'ns':>10}{'%':>8}{'%':>8}{'%':>8}{'%':>8}{'ps':>9}{'ps':>9}"
             f"{'%':>9}{'ps':>9}{'ns':>7}{'min':>6}")
    lines = [head, units]
    for row in rows:
        figures = row.get("figures") or {}
        duty = figures.get("duty_pct", {})
        skew = figures.get("skew_pair_ps", {})
        receiver = figures.get("receiver", {})
        nodes = [node.split(".")[-1] for node in RECEIVER]
        rx_duty = worst_of([receiver.get(f"{node}_duty_pct") for node in nodes],
                           key=lambda value: abs(value - 50))
        rx_skew = worst_of([receiver.get(f"{node}_skew_ps") for node in ("ck_ib", "ck_qb")])
        rx_up = worst_of([receiver.get(f"{node}_startup_ns") for node in nodes], key=float)
        lines.append(
            f"{row['name']:<14}{number(figures.get('settle_ns'), 1):>8}"
            f"{number(figures.get('startup_ns'), 1):>10}"
            + "".join(f"{number(duty.get(name), 2):>8}" for name in OUTPUTS)
            + f"{number(skew.get('clk_db'), 2):>9}{number(skew.get('clk_eb'), 2):>9}"
            f"{number(rx_duty, 2):>9}{number(rx_skew, 2):>9}{number(rx_up, 1):>7}"
            f"{row['cpu_s'] / 60:>6.1f}  {judge(row)}")
    for row in rows:
        if "failure" in row:
            lines.append(f"{row['name']}: {row['failure']}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The lane's clock path from rest at the sign-off "
                                     "corners and at the crossings of the specification's ranges")
    parser.add_argument("--crossings", action="store_true",
                        help="run every operating point and print one table")
    parser.add_argument("--point", action="append", choices=sorted(POINTS),
                        help="run only this operating point (repeatable)")
    parser.add_argument("--folder", default="build/crossings", help="run folder")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2),
                        help="ngspice runs at once, each about 1.6 GB")
    args = parser.parse_args(argv)
    if not (args.crossings or args.point):
        parser.error("give --crossings or --point")
    names = args.point or list(POINTS)
    folder = Path(args.folder).resolve()
    cells, digests = gather_cells(folder)
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(run_point, names, [folder] * len(names), [cells] * len(names)))
    read = ", ".join(f"{cell}.sp {value}" for cell, value in digests.items())
    print(f"clock path from rest at data code 0 and edge code 16 ({read})")
    print(table(rows))
    return 0 if all(judge(row) == "met" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
