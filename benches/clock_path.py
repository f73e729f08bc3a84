"""Forwarded clock path from the bench sources to the PI outputs, started from rest."""

from pathlib import Path

import re

import numpy as np

from benches import lane, measure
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

PROBES = ("irx", "xrx.ck_i") + OUTPUTS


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
    out, cut = [], 0
    for line in slice_text.splitlines():
        if re.match(r"^\.subckt\s+rx_slice\s", line, re.I):
            line = re.sub(r"rx_slice", SLICE_NAME, line, count=1)
        elif re.match(r"^\.ends\b", line, re.I):
            line = f".ends {SLICE_NAME}"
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


class NotSettled(SimulationError):
    """clk_d or clk_db never holds the lane's duty window. The steady state is in figures."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


def first_after(edges, times, name):
    """The first edge after each of times."""
    index = np.searchsorted(edges, times, side="right")
    if np.any(index >= edges.size):
        raise SimulationError(f"{name} has no rising edge after {times[-1] * 1e9:.3f} ns")
    return edges[index]


def analyse(time, waves, vdd):
    """Delays and duties at the end of the run, then the settle time by the lane's rule."""
    half = vdd / 2
    cycles = {name: measure.clock_cycles(time, waves[f"v({name})"], half) for name in OUTPUTS}

    # the last cycles of the run, which must have stopped moving
    period = PERIOD_PS * 1e-12
    sources = FIRST_EDGE_NS * 1e-9 + period * np.arange(int(time[-1] / period) + 1)
    sources = sources[sources + 3 * period <= time[-1]][-AVERAGED_CYCLES:]
    if sources.size < AVERAGED_CYCLES:
        raise SimulationError(f"the run holds only {sources.size} whole cycles")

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

    # settle by the lane's rule on clk_d and clk_db
    problems = []
    for name in ("clk_d", "clk_db"):
        found = measure.settle_time(cycles[name], time[-1], period)
        if found["time"] is None:
            problems.append(f"{name}: {found['reason']}")
        else:
            figures[f"settle_{name}_ns"] = found["time"] * 1e9
    if problems:
        raise NotSettled("the clock path never holds 50 +- 1 % duty: " + "; ".join(problems),
                         figures)
    figures["settle_ns"] = max(figures["settle_clk_d_ns"], figures["settle_clk_db_ns"])
    return figures


def clock_delays(header, cells, folder, vdd, legs, term_up, term_dn):
    """The settled clock path at data code 0 (edge code 16), started from rest.

    rising_ps holds each output's rising edge after the I source edge that
    launched it (not folded), duty_pct each output's duty, and settle_ns the
    time from the start of the supply ramp by which clk_d and clk_db hold
    50 +- 1 % duty with no missing edge. When they never do, NotSettled is
    raised and carries the other figures. The model places a code by
    rising(code) = rising_ps + table(code) - table(0), which rising_tables
    works out.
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
