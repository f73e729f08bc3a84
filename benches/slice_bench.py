"""Command bench for sign-off: the blocks at one corner, the model, and the lane.

Run by signoff from the project root as `python -m benches.slice_bench blocks`
or `... lane`, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_VDD set. Every figure is printed as `name = number`. Any failure exits
non-zero, so a figure that could not be made is never printed.
"""

import os
import sys
from pathlib import Path

import numpy as np

from benches import lane, measure, pi_table, term
from model import latency, loop

UNIT_PS = 500.0
STEP_PS = 1000.0 / 64
DEMUX_WORD_CLOCKS = 1


def environment():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"slice_bench: {missing} is not set; run it through signoff")
    for path in (header, cells):
        if not path.is_file():
            raise SystemExit(f"slice_bench: {path} does not exist")
    return header, cells, folder, vdd


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def blocks(header, cells, folder):
    """Driver, termination, PI table and the loop at this corner."""
    # driver legs for this corner
    legs, drive = term.legs_for_corner(header, cells, folder / "driver")
    say("drive_legs", legs)
    say("drive_ohm", drive)

    # termination codes nearest 100 ohm a half, then the pad at those codes
    sweep = term.term_sweep(header, cells, folder / "term_sweep")
    up, dn = sweep["up_code"], sweep["dn_code"]
    say("term_up_code", up)
    say("term_dn_code", dn)
    pad = term.term_at(header, cells, folder / "term_at", up, dn)
    say("term_ohm", pad["term_ohm"])
    say("return_loss_db", pad["return_loss_db"])
    say("vref_error_mv", pad["vref_error_mv"])

    # PI phase table at this corner
    data_phases, edge_phases = pi_table.phase_table(header, cells, folder / "pi_table")
    monotonic, smallest, largest = pi_table.step_stats(data_phases)
    say("pi_table_step_min_ps", smallest)
    say("pi_table_step_max_ps", largest)

    # loop at the latency measured in the logic
    word_clocks = latency.loop_latency(folder / "latency", demux_word_clocks=DEMUX_WORD_CLOCKS)
    say("latency_word_clocks", word_clocks)
    # the model wants the table as one turn, each code after the last
    unwrapped = data_phases[0] + np.concatenate(([0.0], np.cumsum(pi_table.steps(data_phases)[:-1])))
    figures = loop.loop_figures(word_clocks, unwrapped)
    say("loop_step_ratio", figures["step_ratio"])
    say("phase_margin_deg", figures["phase_margin_deg"])
    say("phase_margin_ct_deg", figures["phase_margin_ct_deg"])
    say("phase_margin_dt_deg", figures["phase_margin_dt_deg"])
    say("tracking_error_ui", figures["tracking_error_ui"])
    say("loop_kp", figures["kp"])
    say("loop_ki", figures["ki"])


def lane_code(setup, header, cells, folder):
    """PI code that puts clk_d in the middle of the data eye, from a short run.

    This is the model's first cut of the code, until the logic finds it: the
    data eye's centre at the pad against clk_d at code 0, moved by the
    nominal PI step.
    """
    probe = lane.LaneSetup(vdd=setup.vdd, legs=setup.legs, term_up=setup.term_up,
                           term_dn=setup.term_dn, pi_code=0, bits=32, settle=6e-9)
    probe_folder = folder / "lane_timing"
    probe_folder.mkdir(parents=True, exist_ok=True)
    deck, sent, _, _ = lane.build_deck(probe, header, cells, probe_folder)
    lane.run_ngspice(deck)
    data = lane.read_table_single(probe_folder / "lane.txt")
    time = data["time"]
    threshold = float(np.mean(data["v(vref)"][time > probe.settle]))
    delay = measure.nrz_delay(time, data["v(drx)"], sent, lane.UNIT, probe.start, threshold, 2e-9)
    first = int(np.ceil((probe.settle - probe.start - delay) / lane.UNIT))
    shape = measure.eye(time, data["v(drx)"], sent, lane.UNIT, probe.start, threshold, delay,
                        first, len(sent) - 3)
    centre = probe.start + delay + shape["centre"] * lane.UNIT
    clock = measure.rising_edges(time, data["v(clk_d)"], setup.vdd / 2, probe.settle)
    if clock.size == 0:
        raise measure.MeasureError("clk_d never rises in the timing run")
    # the clock path is still settling, so its last edge serves best; clk_d and
    # clk_db are one UI apart, so the eye centre is needed modulo one UI
    needed_ps = ((centre - clock[-1]) * 1e12) % UNIT_PS
    code = int(round(needed_ps / STEP_PS)) % 64
    return code, needed_ps


def run_lane(header, cells, folder, vdd):
    legs, drive = term.legs_for_corner(header, cells, folder / "driver")
    sweep = term.term_sweep(header, cells, folder / "term_sweep")
    setup = lane.LaneSetup(vdd=vdd, legs=legs, term_up=sweep["up_code"],
                           term_dn=sweep["dn_code"])
    say("drive_legs", legs)
    say("term_up_code", setup.term_up)
    say("term_dn_code", setup.term_dn)
    code, needed = lane_code(setup, header, cells, folder)
    setup.pi_code = code
    say("lane_pi_code", code)
    say("lane_clock_to_eye_ps", needed)
    figures, _, _ = lane.run_lane(setup, header, cells, folder / "lane")
    for name in ("bits_correct", "bits_compared", "eye_height_mv", "eye_width_ui",
                 "energy_pj_per_bit", "energy_tx_pj", "energy_rx_pj", "energy_pi_pj",
                 "energy_clock_wires_pj", "pad_delay_ps"):
        say(name, figures[name])


def main(argv):
    if len(argv) != 2 or argv[1] not in ("blocks", "lane"):
        raise SystemExit("usage: python -m benches.slice_bench blocks|lane")
    header, cells, folder, vdd = environment()
    if argv[1] == "blocks":
        blocks(header, cells, folder)
    else:
        run_lane(header, cells, folder, vdd)


if __name__ == "__main__":
    main(sys.argv)
