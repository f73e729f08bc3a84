"""The transistor lane: PRBS7 through driver, channel and receive slice."""

import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches import measure

ROOT = Path(__file__).resolve().parent.parent
UNIT = 500e-12
PERIOD = 2 * UNIT
SLICERS = ("d0", "d1", "e0", "e1")


@dataclass
class LaneSetup:
    vdd: float
    legs: int = 8
    term_up: int = 32
    term_dn: int = 32
    pi_code: int = 0
    bits: int = 156
    start: float = 2e-9
    reset_release: float = 5e-9
    settle: float = 10e-9
    edge: float = 30e-12
    neighbour_edge: float = 50e-12
    neighbour_seeds: tuple = (0x2B, 0x56)
    max_step: float = 25e-12
    extra: list = field(default_factory=list)

    @property
    def stop(self):
        return self.start + self.bits * UNIT + 2e-9


# PI code pins, as the logic decodes them

def pi_levels(code):
    """Thermometer count and axis signs of a 6-bit PI code."""
    code %= 64
    quadrant, step = divmod(code, 16)
    therm = step if quadrant % 2 == 0 else 16 - step
    sign_i = quadrant in (1, 2)
    sign_q = quadrant in (2, 3)
    return therm, sign_i, sign_q


def code_sources(prefix, code, vdd):
    therm, sign_i, sign_q = pi_levels(code)
    lines = [f"v{prefix}t{n} {prefix}t{n} 0 {vdd if n < therm else 0}" for n in range(16)]
    lines.append(f"v{prefix}si {prefix}si 0 {vdd if sign_i else 0}")
    lines.append(f"v{prefix}sq {prefix}sq 0 {vdd if sign_q else 0}")
    return lines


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


def build_deck(setup, header, cells, folder, channel=None):
    folder = Path(folder)
    channel = channel or ROOT / "channel" / "channel.sp"
    vdd = setup.vdd
    data = measure.prbs7(setup.bits)
    lines = [
        "MOIRL lane: PRBS7 through driver, channel and receive slice",
        f".include {header}",
        f".include {cells}",
        f".include {channel}",
        f".include {ROOT / 'blocks' / 'rx_slice.sp'}",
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
    for k, seed in enumerate(setup.neighbour_seeds):
        stream = measure.prbs7(setup.bits, seed)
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
        "* codes as the logic holds them",
    ]
    lines += binary_sources("up", setup.term_up, vdd)
    lines += binary_sources("dn", setup.term_dn, vdd)
    lines += code_sources("d", setup.pi_code, vdd)
    lines += code_sources("e", (setup.pi_code + 16) % 64, vdd)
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
    probes = ["drx", "vref", "clk250", "clk_d", "clk_e"] + [f"{s}q{n}" for s in SLICERS for n in range(4)]
    currents = ["vtx", "vrx", "vpi", "vck"]
    vectors = " ".join([f"v({p})" for p in probes] + [f"i({c})" for c in currents])
    lines += [
        "",
        "* KLU cuts the factor and solve time of this 11,000-equation circuit by 20",
        ".options klu",
        f".tran {setup.max_step:.3e} {setup.stop:.6e} 0 {setup.max_step:.3e}",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata lane.txt {vectors}",
        ".endc",
        ".end",
    ]
    deck = folder / "lane.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, data, probes, currents


def run_ngspice(deck, timeout_bits=None):
    folder = deck.parent
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    log = folder / (deck.stem + ".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0 or "error" in text.lower() and "simulation interrupted" in text.lower():
        raise measure.MeasureError(f"ngspice failed on {deck} (exit {status}); see {log}")
    for marker in ("Timestep too small", "doAnalyses: TRAN:", "Error:"):
        if marker in text:
            raise measure.MeasureError(f"ngspice reported '{marker}' on {deck}; see {log}")
    return text


def read_table_single(path):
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
    return {name: data[:, k] for k, name in enumerate(names)}


# Word order: each demux word holds four samples of its slicer, q0 the oldest.
# The enable reaches the demuxes clk_d, clk_eb, clk_db, clk_e in turn, so a
# word loaded later holds samples a little later than clk_d's (the bit map in
# demux4.sp). WORD_LAG is, for each slicer, the index in its own sample stream
# of the sample that follows clk_d's sample k (which is at index k), minus k.
WORD_LAG = {"d0": 0, "e0": -2, "d1": -1, "e1": 0}


def slicer_streams(table, vdd, after):
    """Each slicer's samples in time order, read from its demux words at clk250."""
    time = table["time"]
    edges = measure.rising_edges(time, table["v(clk250)"], vdd / 2, after)
    if edges.size < 4:
        raise measure.MeasureError(f"clk250 has {edges.size} rising edges after {after:.3g} s")
    # words are read 100 ps before each capture edge, inside their stable window
    sample_times = edges - 100e-12
    streams = {}
    for slicer in SLICERS:
        values = [np.interp(sample_times, time, table[f"v({slicer}q{n})"]) for n in range(4)]
        streams[slicer] = measure.logic_levels(np.stack(values, axis=1).ravel(), vdd,
                                               f"{slicer} words")
    return streams, sample_times


def interleave(streams, lag=WORD_LAG):
    """Data bits d0, d1, d0, d1 ... and the edge samples e0, e1 ... between them."""
    low = -min(lag.values())
    count = min(len(streams[s]) - lag[s] for s in SLICERS) - low
    if count <= 0:
        raise measure.MeasureError("streams too short to interleave")
    index = np.arange(low, low + count)
    data = np.empty(2 * count, dtype=np.int8)
    edge = np.empty(2 * count, dtype=np.int8)
    data[0::2] = streams["d0"][index + lag["d0"]]
    edge[0::2] = streams["e0"][index + lag["e0"]]
    data[1::2] = streams["d1"][index + lag["d1"]]
    edge[1::2] = streams["e1"][index + lag["e1"]]
    return data, edge


def figures(setup, table, sent, compare_bits=127):
    vdd = setup.vdd
    time = table["time"]
    streams, _ = slicer_streams(table, vdd, setup.settle)
    data_bits, _ = interleave(streams)
    if data_bits.size < compare_bits:
        raise measure.MeasureError(f"only {data_bits.size} bits received, {compare_bits} needed")
    period = measure.prbs7(127)
    offset, matches = measure.align(data_bits[:compare_bits], period)

    threshold = float(np.mean(table["v(vref)"][time > setup.settle]))
    delay = measure.nrz_delay(time, table["v(drx)"], sent, UNIT, setup.start, threshold, 2e-9)
    first = int(np.ceil((setup.settle - setup.start - delay) / UNIT))
    last = first + 127
    if last > len(sent):
        raise measure.MeasureError(f"run too short for 127 eye bits from bit {first}")
    shape = measure.eye(time, table["v(drx)"], sent, UNIT, setup.start, threshold, delay, first, last)

    window_start = setup.settle
    window_stop = window_start + np.floor((time[-1] - 1e-9 - window_start) / PERIOD) * PERIOD
    currents = {name: table[f"i({name})"] for name in ("vtx", "vrx", "vpi", "vck")}
    volts = {name: vdd for name in currents}
    energy = measure.energy(time, currents, volts, window_start, window_stop)
    bits_in_window = (window_stop - window_start) / UNIT
    per_bit = {name: value / bits_in_window for name, value in energy.items()}
    total = per_bit["vtx"] + per_bit["vrx"] + per_bit["vpi"] + per_bit["vck"] / 16
    return {
        "bits_correct": matches,
        "bits_compared": compare_bits,
        "prbs_offset": offset,
        "eye_height_mv": 1e3 * shape["height"],
        "eye_width_ui": shape["width"],
        "eye_centre_ui": shape["centre"],
        "pad_delay_ps": 1e12 * delay,
        "vref_v": threshold,
        "energy_pj_per_bit": 1e12 * total,
        "energy_tx_pj": 1e12 * per_bit["vtx"],
        "energy_rx_pj": 1e12 * per_bit["vrx"],
        "energy_pi_pj": 1e12 * per_bit["vpi"],
        "energy_clock_wires_pj": 1e12 * per_bit["vck"] / 16,
    }


def run_lane(setup, header, cells, folder, channel=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, sent, _, _ = build_deck(setup, header, cells, folder, channel)
    run_ngspice(deck)
    table = read_table_single(folder / "lane.txt")
    return figures(setup, table, sent), table, sent
