"""Pulse responses at the receive pad: the victim's own and each neighbour's."""

from pathlib import Path

import numpy as np

from benches import lane, measure
from benches.pi_table import SimulationError, include_lines, read_waves, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
UNIT_PS = 500.0
STEP_PS = 1.0
MAX_STEP_PS = 5.0

# run plan, in unit intervals
SETTLE_UI = 8
PULSE_UI = 8
CROSSTALK_UI = 5
PRBS_UI = 24
TAIL_UI = 2
START_NS = 1.0


def plan():
    """Bit index of each event: victim falls, victim pulse and pair, neighbour pulses, PRBS."""
    fall = 1
    victim = fall + SETTLE_UI
    pair = victim + PULSE_UI
    first = pair + PULSE_UI + 1
    neighbours = (first, first + CROSSTALK_UI)
    prbs = first + 2 * CROSSTALK_UI
    return {"fall": fall, "victim": victim, "pair": pair, "neighbours": neighbours,
            "prbs": prbs, "bits": prbs + PRBS_UI + TAIL_UI}


def streams(schedule, seeds):
    """Bits of the victim and both neighbours over the whole run."""
    count = schedule["bits"]
    victim = np.zeros(count, dtype=np.int8)
    victim[:schedule["fall"]] = 1
    victim[schedule["victim"]] = 1
    victim[schedule["pair"]:schedule["pair"] + 2] = 1
    first = schedule["prbs"]
    victim[first:] = measure.prbs7(count - first)
    neighbours = []
    for k, seed in enumerate(seeds):
        bits = np.zeros(count, dtype=np.int8)
        bits[schedule["neighbours"][k]] = 1
        bits[first:] = measure.prbs7(count - first, seed)
        neighbours.append(bits)
    return victim, neighbours


def build_deck(header, cells, vdd, legs, term_up, term_dn):
    setup = lane.LaneSetup(vdd=vdd, legs=legs, term_up=term_up, term_dn=term_dn)
    schedule = plan()
    victim, neighbours = streams(schedule, setup.neighbour_seeds)
    start = START_NS * 1e-9
    unit = UNIT_PS * 1e-12
    stop = start + schedule["bits"] * unit
    lines = [
        "Pulse responses at the receive pad",
        include_lines(header, cells, ROOT / "channel" / "channel.sp"),
        "",
        "* supplies",
        f"vtx vtx 0 {vdd}",
        f"vrx vrx 0 {vdd}",
        f"vbench vbench 0 {vdd}",
        f"vmid vmid 0 {vdd / 2}",
        "",
        "* data driver from the bench source, as in the lane",
        lane.pwl_text("vsdata", "sdata", "0",
                      lane.nrz_pwl(victim, start, unit, setup.edge, 0.0, vdd)),
        "rsdata sdata data_in 100",
        "xtx_data data_in dtx " + " ".join(f"en{n}" for n in range(10)) + " vtx 0 tx_sst",
        "xtxpad_data dtx vtx 0 pad_esd",
    ]
    lines += [f"ven{n} en{n} 0 {vdd if n < legs else 0}" for n in range(10)]
    lines += ["", "* neighbours, 50 ohm at both ends"]
    for k, bits in enumerate(neighbours):
        points = lane.nrz_pwl(bits, start, unit, setup.neighbour_edge, 0.0, vdd)
        lines += [
            lane.pwl_text(f"vagg{k}", f"sagg{k}", "0", points),
            f"ragg{k} sagg{k} agg{k}_near 50",
            f"xaggpad{k} agg{k}_near vbench 0 pad_esd",
            f"ragg{k}_far agg{k}_far vmid 50",
            f"xaggfar{k} agg{k}_far vbench 0 pad_esd",
        ]
    lines += [
        "",
        "xch agg0_near dtx agg1_near agg0_far drx agg1_far channel3",
        "",
        "* receive pad as rx_slice wires it",
    ]
    lines += lane.binary_sources("up", term_up, vdd)
    lines += lane.binary_sources("dn", term_dn, vdd)
    up = " ".join(f"up{n}" for n in range(6))
    dn = " ".join(f"dn{n}" for n in range(6))
    lines += [
        "xdpad drx vrx 0 pad_esd",
        f"xdterm drx {up} {dn} vrx 0 rx_term",
        "xvref vref vrx 0 vref_div",
        "",
        "* At any instant one slicer of each pair evaluates and the other resets,",
        "* so the clocks are held in that state to keep the pad linear.",
        "xsd0 drx vref vrx d0 d0b vrx 0 slicer",
        "xsd1 drx vref 0 d1 d1b vrx 0 slicer",
        "xse0 drx vref vrx e0 e0b vrx 0 slicer",
        "xse1 drx vref 0 e1 e1b vrx 0 slicer",
        "",
        ".options klu",
        f".tran {MAX_STEP_PS}p {stop:.6e} 0 {MAX_STEP_PS}p",
        ".control",
        "save v(drx) v(vref)",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata pulse.txt v(drx) v(vref)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", schedule, victim, neighbours


def window(time, volts, begin, length):
    """Volts on a STEP_PS grid from begin (s) for length samples."""
    grid = begin + np.arange(length) * STEP_PS * 1e-12
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise SimulationError("a response window lies outside the run")
    return np.interp(grid, time, volts)


def level(time, volts, begin, end):
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 2:
        raise SimulationError("too few points to read a level")
    return float(np.mean(volts[inside]))


def superpose(victim_pulse, neighbour_pulses, victim_bits, neighbour_bits, low_v, length,
              overlap=None):
    """Pad volts from bit 0 of the given streams, sampled every STEP_PS for length samples.

    With overlap, each pair of consecutive 1s of the victim takes it off once,
    t = 0 at the first bit of the pair.
    """
    per_bit = int(round(UNIT_PS / STEP_PS))
    longest = max(len(p) for p in (victim_pulse, *neighbour_pulses))
    total = np.full(length + longest + per_bit, float(low_v))
    terms = [(victim_pulse, victim_bits, 1.0), *((p, b, 1.0) for p, b in
                                                zip(neighbour_pulses, neighbour_bits))]
    if overlap is not None:
        bits = np.asarray(victim_bits)
        terms.append((overlap, bits[:-1] & bits[1:], -1.0))
    for pulse, bits, sign in terms:
        for n in np.nonzero(bits)[0]:
            begin = n * per_bit
            if begin >= length:
                break
            total[begin:begin + len(pulse)] += sign * pulse
    return total[:length]


def responses(time, pad, vref, schedule, victim, neighbours):
    """Cut the pulses out of one run and rebuild its PRBS section from them."""
    unit = UNIT_PS * 1e-12
    start = START_NS * 1e-9
    per_bit = int(round(UNIT_PS / STEP_PS))
    at = lambda n: start + n * unit

    def response(n, bits):
        base = level(time, pad, at(n - 1), at(n))
        return window(time, pad, at(n), bits * per_bit) - base, base

    high_v = level(time, pad, 0.0, at(schedule["fall"]) - 0.1 * unit)
    victim_pulse, low_v = response(schedule["victim"], PULSE_UI)
    pair, _ = response(schedule["pair"], PULSE_UI + 1)
    padded = np.concatenate((victim_pulse, [victim_pulse[-1]] * per_bit))
    overlap = padded + np.roll(padded, per_bit) * (np.arange(len(padded)) >= per_bit) - pair
    neighbour_pulses = [response(n, CROSSTALK_UI)[0] for n in schedule["neighbours"]]

    first = schedule["prbs"]
    length = PRBS_UI * per_bit
    simulated = window(time, pad, at(first), length)
    streams = (victim[first:], [bits[first:] for bits in neighbours])
    plain = simulated - superpose(victim_pulse, neighbour_pulses, *streams, low_v, length)
    paired = simulated - superpose(victim_pulse, neighbour_pulses, *streams, low_v, length,
                                   overlap)
    tails = [np.max(np.abs(p[-per_bit:])) for p in (victim_pulse, *neighbour_pulses)]

    # the middle half of the eye, a quarter UI either side of its centre
    crossing = int(np.argmax(victim_pulse > 0.5 * victim_pulse.max()))
    phase = (np.arange(length) - crossing - per_bit // 2) % per_bit
    centre = np.minimum(phase, per_bit - phase) <= per_bit // 4
    return {
        "step_ps": STEP_PS,
        "victim": victim_pulse,
        "neighbours": neighbour_pulses,
        "low_v": low_v,
        "high_v": high_v,
        "vref_v": level(time, vref, at(schedule["victim"] - 1), at(schedule["victim"])),
        "pair_overlap": overlap,
        "rebuild_error_mv": 1e3 * float(np.max(np.abs(plain))),
        "rebuild_centre_error_mv": 1e3 * float(np.max(np.abs(plain[centre]))),
        "rebuild_pair_error_mv": 1e3 * float(np.max(np.abs(paired))),
        "rebuild_pair_centre_error_mv": 1e3 * float(np.max(np.abs(paired[centre]))),
        "tail_mv": 1e3 * float(max(tails)),
    }


def pulse_responses(header, cells, folder, vdd, legs, term_up, term_dn):
    """Pulse responses at the victim's pad, t = 0 at the source edge that starts the pulse.

    victim is the pad's rise above low_v for one 1 after a run of 0s, and
    neighbours the same pulse on each neighbour, seen at the victim's pad,
    every step_ps. The driver's rising and falling edges differ, so two 1s in
    a row leave pair_overlap (t = 0 at the first of them) more than the pad
    really shows. A PRBS section of the same run is rebuilt from the pulses,
    with and without that overlap taken off, and the largest error in mV is
    given over the whole section and over the middle half of the eye.
    """
    folder = Path(folder)
    text, schedule, victim, neighbours = build_deck(header, cells, vdd, legs, term_up, term_dn)
    output = folder / "pulse.txt"
    output.unlink(missing_ok=True)
    run_ngspice(text, folder, "pulse")
    time, waves = read_waves(output, ["v(drx)", "v(vref)"])
    return responses(time, waves["v(drx)"], waves["v(vref)"], schedule, victim, neighbours)
