"""Demux latency: from each slicer clock edge to the clk250 edge that captures its bit."""

from pathlib import Path

import numpy as np

from benches import lane, measure
from benches.pi_table import SimulationError, include_lines, read_waves, run_ngspice

SLOT_PS = 250.0
FIRST_EDGE_NS = 1.0
RESET_NS = 3.0
RUN_NS = 31.0
FIRST_CAPTURE_NS = 8.0
SWING_V = 0.2
SEED = 0x16
CAPTURES = 6
LAGS = 9
READ_BEFORE_PS = 100.0

# each slicer's clock and its phase after clk_d in slots
SLICERS = {"d0": ("clk_d", 0), "e0": ("clk_e", 1), "d1": ("clk_db", 2), "e1": ("clk_eb", 3)}

# the frame enable chain of rx_slice: demux, enable in, enable out
CHAIN = (("d0", "frame", "fen1"), ("e1", "fen1", "fen2"), ("d1", "fen2", "fen3"),
         ("e0", "fen3", "fen4"))

# The logic holds d1 q3 and e0 q2, q3 for one capture, and it votes edge
# sample e1 q3 with the next capture because its second data bit arrives
# there. The newest sample that the votes of a capture use is then d1 q2.
NEWEST = ("d1", 2)
OUTPUTS = tuple((slicer, q) for slicer in ("d0", "e1", "d1", "e0") for q in range(4))


def slot_bits(count, seed=SEED):
    return measure.prbs7(count, seed)


def build_deck(header, cells, vdd, run_ns=RUN_NS):
    slot = SLOT_PS * 1e-12
    slots = int(run_ns * 1e-9 / slot) + 2
    bits = slot_bits(slots)
    vcm = vdd / 2
    lines = [
        "Demux latency from the slicer clock edges to clk250",
        include_lines(header, cells),
        "",
        f"vsup vdd 0 {vdd}",
        "",
        "* four clock phases from the bench, each through an inverter of the PI",
        "* output driver's size",
    ]
    for name, (clock, phase) in SLICERS.items():
        delay = FIRST_EDGE_NS * 1e-9 + phase * slot - 20e-12
        lines += [
            f"vs{clock} s{clock} 0 pulse({vdd} 0 {delay:.4e} 40p 40p 460p 1n)",
            f"rs{clock} s{clock} g{clock} 50",
            f"xp{clock} {clock} g{clock} vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 "
            "as=1.16 pd=8.58 ps=8.58",
            f"xn{clock} {clock} g{clock} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 "
            "as=0.58 pd=4.58 ps=4.58",
        ]
    # Each slot's level changes 100 ps before the clock edge of the slicer
    # that takes it and holds for 250 ps.
    points = lane.nrz_pwl(bits, FIRST_EDGE_NS * 1e-9 - 100e-12, slot, 40e-12,
                          vcm - SWING_V / 2, vcm + SWING_V / 2)
    lines += [
        "",
        "* pad data, one bit a slot, each taken by one slicer",
        lane.pwl_text("vpad", "spad", "0", points),
        "rpad spad pad 50",
        "cw_pad pad 0 20f",
        "xvref vref vdd 0 vref_div",
        lane.pwl_text("vrstb", "rstb", "0",
                      [(0, 0), (RESET_NS * 1e-9, 0), (RESET_NS * 1e-9 + 50e-12, vdd)]),
        "",
        "* slicers, divider and demux chain as rx_slice wires them",
    ]
    for name, (clock, _) in SLICERS.items():
        lines.append(f"xs{name} pad vref {clock} {name} {name}b vdd 0 slicer")
        lines.append(f"cw_{name} {name} 0 5f")
    lines.append("xdiv clk_d rstb frame clk250 vdd 0 rxdiv")
    for name, fin, fout in CHAIN:
        words = " ".join(f"{name}q{q}" for q in range(4))
        lines.append(f"xm{name} {name} {SLICERS[name][0]} {fin} {words} {fout} vdd 0 demux4")
    for net in ("frame", "fen1", "fen2", "fen3", "clk250") + tuple(
            f"{name}q{q}" for name, q in OUTPUTS):
        lines.append(f"cw_{net} {net} 0 10f")
    probes = (["clk250"] + [SLICERS[name][0] for name in SLICERS] + list(SLICERS)
              + [f"{name}q{q}" for name, q in OUTPUTS])
    lines += [
        "",
        ".options klu bypass=1",
        f".tran 5p {run_ns}n 0 10p",
        ".control",
        "save " + " ".join(f"v({p})" for p in probes),
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata demux_timing.txt " + " ".join(f"v({p})" for p in probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", probes


def levels(values, vdd, name):
    """Logic levels of sampled volts; a value in the middle third is an error."""
    values = np.asarray(values, dtype=float)
    middle = (values > vdd / 3) & (values < 2 * vdd / 3)
    if middle.any():
        raise SimulationError(f"{name} sits at {values[np.argmax(middle)]:.3f} V, no logic level")
    return (values >= 2 * vdd / 3).astype(np.int8)


def decisions(time, clock, output, vdd):
    """Rising edges of a slicer's clock and the bit that the slicer took on each."""
    edges = measure.rising_edges(time, clock, vdd / 2)
    edges = edges[edges + 450e-12 < time[-1]]
    bits = levels(np.interp(edges + 450e-12, time, output), vdd, "slicer output")
    return edges, bits


def match(captures, words, edges, bits, name):
    """The one lag, in clock edges, at which a demux output repeats its slicer's bits.

    words[j] is read at captures[j]. Lag n stands for the bit of the n-th
    edge of the slicer's clock before the last one ahead of the capture.
    """
    last = np.searchsorted(edges, captures) - 1
    lags = [n for n in range(min(LAGS, int(last.min()) + 1))
            if np.array_equal(words, bits[last - n])]
    if len(lags) != 1:
        raise SimulationError(f"{name} matches its slicer's bits at {len(lags)} lags, not one")
    return captures - edges[last - lags[0]]


def latencies(time, waves, vdd):
    """Latency in ps of every demux output, from the clock edge that took its bit.

    Returns latency_ps, one entry a demux output, and divider_ps, the time
    from each capturing clk250 edge back to the clk_d edge before it.
    """
    captures = measure.rising_edges(time, waves["v(clk250)"], vdd / 2, FIRST_CAPTURE_NS * 1e-9)
    captures = captures[captures < time[-1] - 1e-9]
    if captures.size < CAPTURES:
        raise SimulationError(f"only {captures.size} clk250 edges after {FIRST_CAPTURE_NS} ns, "
                              f"{CAPTURES} needed")
    captures = captures[:CAPTURES]
    reads = captures - READ_BEFORE_PS * 1e-12
    result = {}
    for name, (clock, _) in SLICERS.items():
        edges, bits = decisions(time, waves[f"v({clock})"], waves[f"v({name})"], vdd)
        for q in range(4):
            label = f"{name}q{q}"
            words = levels(np.interp(reads, time, waves[f"v({label})"]), vdd, label)
            delays = match(captures, words, edges, bits, label)
            if np.ptp(delays) > 50e-12:
                raise SimulationError(f"{label} latency moves by {np.ptp(delays) * 1e12:.0f} ps "
                                      "between captures")
            result[label] = float(np.mean(delays) * 1e12)
    clk_d = measure.rising_edges(time, waves["v(clk_d)"], vdd / 2)
    launch = clk_d[np.searchsorted(clk_d, captures) - 1]
    return {"latency_ps": result, "divider_ps": float(np.mean(captures - launch) * 1e12)}


def demux_timing(header, cells, folder, vdd):
    """Latency table of the 16 demux outputs in ps, and the newest sample that the logic uses.

    Returns latency_ps (one entry a demux output, such as e1q3), divider_ps
    (clk_d to clk250) and newest_ps, the latency of d1 q2.
    """
    folder = Path(folder)
    output = folder / "demux_timing.txt"
    output.unlink(missing_ok=True)
    text, probes = build_deck(header, cells, vdd)
    run_ngspice(text, folder, "demux_timing")
    time, waves = read_waves(output, [f"v({p})" for p in probes])
    result = latencies(time, waves, vdd)
    result["newest_ps"] = result["latency_ps"][f"{NEWEST[0]}q{NEWEST[1]}"]
    return result
