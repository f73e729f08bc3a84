"""Voltage and timing budgets at 1e-12, turned into margins at one corner."""

import argparse
import math
import sys

import numpy as np
from scipy.special import erfcinv

from model import eye
from model.corner import Corner

ERROR_RATE = 1e-12
Q = math.sqrt(2) * erfcinv(2 * ERROR_RATE)

UI_PS = 500.0
CLOCK_PERIOD_PS = 1000.0

# Voltage at the slicer, mV each side of the threshold
SENSITIVITY_MV = 20.0

# VREF against the termination centre: calibration, half an LSB a half, divider error
VREF_MV = 20.0
NOISE_RMS_MV = 5.0

# Timing, UI each side of the sampling instant
JITTER_RMS_UI = 0.02
PI_MISMATCH_UI = 0.01
DITHER_UI = 0.03
APERTURE_UI = 0.02


class BudgetError(RuntimeError):
    pass


def _wrapped(values_ps):
    return values_ps - CLOCK_PERIOD_PS * np.round(values_ps / CLOCK_PERIOD_PS)


def _table(corner, output):
    table = np.asarray(corner.clock_rising_ps.get(output, []), dtype=float)
    if table.shape != (64,) or not np.all(np.isfinite(table)):
        raise BudgetError(f"corner {corner.name}: no whole {output} table")
    return table


def pi_spacing_ui(corner):
    """Worst departure of each edge output from half a UI after its data output, over the codes.

    The PI's systematic INL repeats every quadrant and the edge code is the data code plus one
    quadrant, so most of it cancels. What is left here moves the data sampler off the eye centre
    once the edge sampler sits on the crossing.
    """
    worst = 0.0
    for data, edge in (("clk_d", "clk_e"), ("clk_db", "clk_eb")):
        spacing = _wrapped(_table(corner, edge) - _table(corner, data) - UI_PS / 2)
        worst = max(worst, float(np.abs(spacing).max()))
    return worst / UI_PS


def clock_skew_ui(corner):
    """Worst shift of a sampling edge from its ideal place, by skew or by duty cycle.

    clk_db and clk_eb come from the same converters as clk_d and clk_e, so a duty error and a
    skew between the pair are the same shift seen two ways, and we take the larger.
    """
    skew = 0.0
    for first, second in (("clk_d", "clk_db"), ("clk_e", "clk_eb")):
        shift = _wrapped(_table(corner, second) - _table(corner, first) - UI_PS)
        skew = max(skew, float(np.abs(shift).max()))
    duties = [corner.clock_duty_pct.get(name) for name in ("clk_d", "clk_db", "clk_e", "clk_eb")]
    if any(duty is None or not math.isfinite(duty) for duty in duties):
        raise BudgetError(f"corner {corner.name}: duty cycles missing for the PI outputs")
    duty = max(abs(duty - 50.0) for duty in duties) / 100 * CLOCK_PERIOD_PS
    return max(skew, duty) / UI_PS


def margins(corner, dither_ui=DITHER_UI, worst_eye=None):
    """Budget items and margins at the corner, each item taken on both sides of the eye.

    The voltage margin counts from twice the smaller opening above or below the slicer threshold,
    so an offset of VREF against the eye is already in it. dither_ui is the locked dither, best
    taken from the loop model's run without a ramp.
    """
    found = eye.peak_distortion(corner) if worst_eye is None else worst_eye
    if not corner.slicer_offset_3sigma_mv > 0:
        raise BudgetError(f"corner {corner.name}: slicer offset of "
                          f"{corner.slicer_offset_3sigma_mv} mV")

    voltage = {
        "sensitivity_mv": SENSITIVITY_MV,
        "offset_mv": corner.slicer_offset_3sigma_mv,
        "vref_mv": VREF_MV,
        "noise_mv": Q * NOISE_RMS_MV,
    }
    timing = {
        "random_jitter_ui": Q * JITTER_RMS_UI,
        "pi_inl_ui": pi_spacing_ui(corner),
        "pi_mismatch_ui": PI_MISMATCH_UI,
        "duty_skew_ui": clock_skew_ui(corner),
        "dither_ui": dither_ui,
        "aperture_ui": APERTURE_UI,
    }
    opening_mv = 2 * min(found["above_mv"], found["below_mv"])
    return {
        "eye_height_mv": found["height_mv"],
        "eye_threshold_mv": opening_mv,
        **{f"budget_{name}": value for name, value in voltage.items()},
        "voltage_budget_margin_mv": opening_mv - 2 * sum(voltage.values()),
        "eye_width_ui": found["width_ui"],
        **{f"budget_{name}": value for name, value in timing.items()},
        "timing_budget_margin_ui": found["width_ui"] - 2 * sum(timing.values()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the budget margins of a saved corner.")
    parser.add_argument("corner", help="corner data written by Corner.save")
    parser.add_argument("--dither-ui", type=float, default=DITHER_UI)
    args = parser.parse_args(argv)
    for name, value in margins(Corner.load(args.corner), args.dither_ui).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
