"""Command bench for sign-off: the PI's phase table, settling, duty, delay in the loop and power at one corner.

Run by signoff from the project root as `python -m benches.pi_bench`, with SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR set. Figures are printed as `name = number`. A simulation that
fails, or a table that must be withheld, exits non-zero.
"""

import os
import sys
from pathlib import Path

from benches import pi_table
from benches.pi_table import OUTPUTS, SimulationError


def environment():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SystemExit(f"pi_bench: {missing} is not set; run it through signoff")
    for path in (header, cells):
        if not path.is_file():
            raise SystemExit(f"pi_bench: {path} does not exist")
    return header, cells, folder


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def report(result):
    """Print the figures of a table's result; the table's own figures only when it stands."""
    say("settle_ps", result["settle_ps"])
    say("settle_up_ps", result["settle_up_ps"])
    say("settle_down_ps", result["settle_down_ps"])
    say("unsettled_holds", result["unsettled_holds"])
    say("hold_drift_ps", result["hold_drift_ps"])
    say("overlap_ps", result["overlap_ps"])
    for output in OUTPUTS:
        say(f"duty_ten_pct_{output}", result["duty_ten_pct"][output])
    say("duty_ten_pct", pi_table.farthest_from_half(result["duty_ten_pct"].values()))
    say("t_pi_ps", result["t_pi_ps"])
    say("pi_delay_ps", result["pi_delay_ps"])
    say("register_delay_ps", result["register_delay_ps"])
    say("register_rise_ps", result["register_rise_ps"])
    say("register_fall_ps", result["register_fall_ps"])
    say("power_mw", result["power_mw"])
    if result["withheld"]:
        for reason in result["withheld"]:
            print(f"pi_bench: {reason}; it prints no table figure", flush=True)
        return
    for output in OUTPUTS:
        say(f"step_min_ps_{output}", result["step_min_ps"][output])
        say(f"step_max_ps_{output}", result["step_max_ps"][output])
        say(f"duty_pct_{output}", result["duty_pct"][output])
    say("monotonic", int(result["monotonic"]))
    say("step_min_ps", result["worst_step_min_ps"])
    say("step_max_ps", result["worst_step_max_ps"])
    say("duty_pct", pi_table.farthest_from_half(result["duty_pct"].values()))


def main():
    header, cells, folder = environment()
    try:
        result = pi_table.measure(header, cells, folder, settle=True)
    except SimulationError as error:
        print(f"pi_bench: {error}", flush=True)
        return 1
    report(result)
    return 1 if result["withheld"] else 0


if __name__ == "__main__":
    sys.exit(main())
