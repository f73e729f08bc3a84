"""Command bench for sign-off: the blocks at one corner, the model, the logic on it, and the lane.

Run by signoff from the project root as `python -m benches.slice_bench blocks` or `... lane`, with
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set. Figures are printed as
`name = number`. A simulation that fails exits non-zero, so a figure that could not be made is never
printed.
"""

import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import (clock_path, demux_timing, lane, logic_on_model, pi_table, pulse, replica,
                     slicer_timing, term)
from model import budget, eye, gains, latency, loop, plant
from model.corner import OUTPUTS, Corner

# The newest sample that a word's votes use is d1 q2 (data bit 15 of the word), so the demux's
# share of the loop latency runs from clk_db's edge that takes it to the capture at rxclk_250.
NEWEST_SAMPLE = "d1q2"

# Block simulations, each one ngspice on one thread, as many at a time as the PI table has
# segments. The segments are the longest jobs, so they start first and run side by side, and the
# shorter jobs follow. Each run on the kit's models holds about 0.65 GB (the clock path about
# 1 GB), and a sign-off run holds eight benches at a time, so more workers ran the machine's
# 24 GB out of memory. SLICE_BENCH_WORKERS sets another count.
WORKERS = int(os.environ.get("SLICE_BENCH_WORKERS", str(pi_table.SEGMENTS)))


def environment():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        name = os.environ.get("SIGNOFF_CORNER", "corner")
        temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    except (KeyError, ValueError) as missing:
        raise SystemExit(f"slice_bench: {missing} is not set; run it through signoff")
    for path in (header, cells):
        if not path.is_file():
            raise SystemExit(f"slice_bench: {path} does not exist")
    return header, cells, folder, vdd, name, temp


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Block simulations at the corner

def measure_corner(header, cells, folder, vdd, name, temp):
    """Every block figure that the model reads, with the termination at the sweep's nearest codes.

    Each bench makes its own block simulations in its own run folder and reads nothing that
    another run made.
    """
    folder = Path(folder)
    legs, drive = term.legs_for_corner(header, cells, folder / "driver")
    sweep = term.term_sweep(header, cells, folder / "term_sweep")
    up, dn = sweep["up_code"], sweep["dn_code"]

    # The clock path raises NotSettled when its duty never enters the lane's window, with its
    # delays still measured; the model needs the delays, and the lane judges the settling.
    def clock():
        try:
            return clock_path.clock_delays(header, cells, folder / "clock_path", vdd, legs, up, dn), True
        except clock_path.NotSettled as failure:
            return failure.figures, False

    # longest first: the PI table's segments, then the clock path and the demux timing
    table_jobs = pi_table.jobs(header, cells, folder / "pi_table")
    jobs = {f"table {name}": job for name, job in table_jobs.items() if name != "register"}
    jobs.update({
        "clock": clock,
        "demux": lambda: demux_timing.demux_timing(header, cells, folder / "demux", vdd),
        "slicer": lambda: slicer_timing.slicer_timing(header, cells, folder / "slicer", vdd),
        "pulse": lambda: pulse.pulse_responses(header, cells, folder / "pulse", vdd, legs, up, dn),
        "replica": lambda: replica.replica_tables(header, cells, folder / "replica"),
        "table register": table_jobs["register"],
        "rtl_ps": lambda: latency.rtl_latency_ps(folder / "latency"),
    })
    # A failed simulation ends the bench, so the ones not yet started are skipped. The ones
    # running still finish, because their ngspice cannot be stopped from here.
    failed = threading.Event()

    def guarded(job):
        def run():
            if failed.is_set():
                return None
            try:
                return job()
            except BaseException:
                failed.set()
                raise
        return run

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        running = {key: pool.submit(guarded(job)) for key, job in jobs.items()}
    errors = [future.exception() for future in running.values() if future.exception()]
    if errors:
        raise errors[0]
    done = {key: future.result() for key, future in running.items()}

    table = pi_table.checked(pi_table.collect({name: done[f"table {name}"] for name in table_jobs}))
    (clock, settled), pulses = done["clock"], done["pulse"]
    rising = {}
    for output in OUTPUTS:
        unwrapped = np.asarray(table["rising_ps"][output], dtype=float)
        rising[output] = (clock["rising_ps"][output] + unwrapped - unwrapped[0]).tolist()

    corner = Corner(
        name=name, vdd=vdd, temp=temp, drive_legs=legs, drive_ohm=drive,
        pulse_step_ps=pulses["step_ps"],
        pulse_victim=list(map(float, pulses["victim"])),
        pulse_neighbours=[list(map(float, p)) for p in pulses["neighbours"]],
        pulse_pair_overlap=list(map(float, pulses["pair_overlap"])),
        low_v=pulses["low_v"], high_v=pulses["high_v"], vref_v=pulses["vref_v"],
        clock_rising_ps=rising,
        clock_duty_pct={output: float(table["duty_pct"][output]) for output in OUTPUTS},
        t_pi_ps=pi_delay_ps(table),
        slicer_instant_ps=done["slicer"]["instant_ps"],
        slicer_resolve_ps=done["slicer"]["resolve_ps"],
        term_up_ohm=sweep["up"], term_dn_ohm=sweep["dn"],
        reference_ohm=done["replica"]["reference_ohm"],
        replica_pin_v=done["replica"]["replica_pin_v"],
        replica_node_v=done["replica"]["replica_node_v"],
        replica_vref_v=done["replica"]["replica_vref_v"],
        demux_latency_ps=done["demux"]["latency_ps"][NEWEST_SAMPLE],
        rtl_latency_ps=done["rtl_ps"],
    ).check()
    corner.save(folder / "corner.json")
    extras = {"sweep": sweep, "clock": clock, "clock_settled": settled, "table": table,
              "pulse": pulses, "replica": done["replica"], "slicer": done["slicer"]}
    return corner, extras


def pi_delay_ps(table):
    """The PI's delay in the loop (t_PI), from the table's runs."""
    try:
        value = float(table["t_pi_ps"])
    except (KeyError, TypeError, ValueError) as error:
        raise pi_table.SimulationError(
            f"the PI table gives no delay from code to phase: {error!r}") from None
    if not 0 < value < loop.WORD_PERIOD_PS:
        raise pi_table.SimulationError(f"the PI's delay from code to phase of {value} ps")
    return value


def print_blocks(corner, extras):
    say("drive_legs", corner.drive_legs)
    say("drive_ohm", corner.drive_ohm)
    say("sweep_up_code", extras["sweep"]["up_code"])
    say("sweep_dn_code", extras["sweep"]["dn_code"])
    table = extras["table"]
    say("pi_table_monotonic", int(table["monotonic"]))
    say("pi_table_step_min_ps", table["worst_step_min_ps"])
    say("pi_table_step_max_ps", table["worst_step_max_ps"])
    say("pi_delay_ps", corner.t_pi_ps)
    say("pi_table_own_delay_ps", table["pi_delay_ps"])
    say("pi_table_register_delay_ps", table["register_delay_ps"])
    say("pi_table_overlap_ps", table["overlap_ps"])
    clock = extras["clock"]
    say("clock_settled", int(extras["clock_settled"]))
    if extras["clock_settled"]:
        say("clock_settle_ns", clock["settle_ns"])
    for output in OUTPUTS:
        say(f"{output}_delay_ps", clock["rising_ps"][output])
        say(f"{output}_duty_pct", clock["duty_pct"][output])
    say("pulse_rebuild_error_mv", extras["pulse"]["rebuild_pair_error_mv"])
    for key, value in replica.summary(extras["replica"]).items():
        say(key, value)
    say("slicer_instant_ps", corner.slicer_instant_ps)
    say("slicer_resolve_ps", corner.slicer_resolve_ps)
    say("demux_latency_ps", corner.demux_latency_ps)
    say("rtl_latency_ps", corner.rtl_latency_ps)


# The model and the logic on it

def model_figures(corner):
    """The loop at the corner with the logic's reset gains, the eye and the budgets."""
    figures = loop.corner_loop(corner, gains.reset_gains())
    worst = eye.peak_distortion(corner)
    figures["eye"] = worst
    figures["budget"] = budget.margins(corner, dither_ui=figures["dither_ui"], worst_eye=worst)
    return figures


def print_model(figures):
    say("latency_word_clocks", figures["latency_word_clocks"])
    for name in ("delay_word_clocks", "step_ratio", "zeta", "wnT", "kp", "ki",
                 "phase_margin_ct_deg", "phase_margin_dt_deg", "dither_ui"):
        say(f"loop_{name}", figures[name])
    say("phase_margin_deg", figures["phase_margin_deg"])
    say("tracking_error_ui", figures["tracking_error_ui"])
    say("model_eye_height_mv", figures["eye"]["height_mv"])
    say("model_eye_width_ui", figures["eye"]["width_ui"])
    say("voltage_budget_margin_mv", figures["budget"]["voltage_budget_margin_mv"])
    say("timing_budget_margin_ui", figures["budget"]["timing_budget_margin_ui"])


def train(corner, folder):
    """The logic from reset on the corner's model, at its reset gains."""
    result = logic_on_model.train(corner, folder / "logic")
    trained = bool(result["trained"]) and not result["cal_fail"] and result["lock"] == 0xFFFF
    say("training_done", int(trained))
    say("training_cal_fail", int(bool(result["cal_fail"])))
    say("training_wires_locked", bin(int(result["lock"])).count("1"))
    if result["train_us"] is not None:
        say("training_end_us", result["train_us"])
    if not trained:
        print("slice_bench: training did not calibrate and lock every wire, so the logic found no "
              "codes; training_us and the rows at the logic's codes are not printed", flush=True)
        return None
    say("training_us", result["train_us"])
    say("term_up_code", result["term_up"])
    say("term_dn_code", result["term_dn"])
    say("lane_pi_code", result["wire0_code"])
    say("lane_pi_code_at_done", result["wire0_code_at_done"])
    return result


def blocks(header, cells, folder, vdd, name, temp):
    corner, extras = measure_corner(header, cells, folder, vdd, name, temp)
    print_blocks(corner, extras)

    # the references that calibrate at this corner with the comparator offset at +-3 sigma
    reach = plant.calibration_range(corner)
    say("cal_range_low_ohm", reach.low_ohm)
    say("cal_range_high_ohm", reach.high_ohm)
    figures = model_figures(corner)
    print_model(figures)
    codes = train(corner, folder)
    if codes is None:
        return

    # termination and return loss at the logic's codes
    pad = term.term_at(header, cells, folder / "term_at", codes["term_up"], codes["term_dn"])
    say("term_ohm", pad["term_ohm"])
    say("return_loss_db", pad["return_loss_db"])
    say("vref_error_mv", pad["vref_error_mv"])


def run_lane(header, cells, folder, vdd, name, temp):
    corner, extras = measure_corner(header, cells, folder, vdd, name, temp)
    say("latency_word_clocks", loop.latency_word_clocks(corner.demux_latency_ps, corner.rtl_latency_ps))
    codes = train(corner, folder)
    if codes is None:
        raise SystemExit("slice_bench: the logic found no codes on the model, so the lane cannot run")

    # the lane waits for its clock path by the time that the same path took from rest at this
    # corner, with a margin; the lane's own settle rule still judges it
    clock = extras["clock"]
    settle = lane.planned_settle(clock.get("settle_ns") if extras["clock_settled"] else None)
    setup = lane.LaneSetup(vdd=vdd, legs=corner.drive_legs, term_up=codes["term_up"],
                           term_dn=codes["term_dn"], pi_code=codes["wire0_code"], settle=settle)
    say("drive_legs", setup.legs)
    say("clock_path_settle_ns", clock["settle_ns"])
    result = lane.run_lane(setup, header, cells, folder / "lane")
    for key, value in result["figures"].items():
        say(key, value)

    # the model's eye for the exact bits of the run
    model = eye.lane_eye(corner, result["victim_bits"], result["neighbour_bits"], lane.UNIT,
                         result["first_bit"], result["last_bit"])
    say("model_lane_eye_height_mv", model["height_mv"])
    say("model_lane_eye_width_ui", model["width_ui"])
    say("eye_height_error_pct", eye.error_pct(model["height_mv"], result["figures"]["eye_height_mv"]))
    say("eye_width_error_pct", eye.error_pct(model["width_ui"], result["figures"]["eye_width_ui"]))


MODES = {"blocks": blocks, "lane": run_lane}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        raise SystemExit(f"usage: python -m benches.slice_bench {'|'.join(MODES)}")
    MODES[argv[1]](*environment())


if __name__ == "__main__":
    main(sys.argv)
