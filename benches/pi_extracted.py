"""The second PI's bench (benches/pi2.sp) on its extraction, at the three corners, outside CI.

The netlist is the one that `signoff extract signoff/pi.toml pi` writes to build/extracted/pi.spice;
the clock receiver, pad and termination in front of it run on their schematics, as in the bench's
own runs. Prints each corner's table figures against the specification's pi_monotonic,
pi_step_min and pi_step_max, and the architecture's 20 ps for the loop, and exits non-zero when
a row is missed.
"""

import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import pi_table, pi_wires

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "pi.spice"
STEP_MIN_PS = 6.0
STEP_MAX_PS = 30.0
DUTY = re.compile(r"^duty_worst_pct\s*=\s*(\S+)", re.M)
EARLY = re.compile(r"^pi_early\s+(.*)$", re.M)


def static_duty(folder):
    """The bench's static duty (codes 0 and 16 before the walk), from its log."""
    found = DUTY.findall((folder / "pi.log").read_text())
    if len(found) != 1:
        raise pi_table.SimulationError(f"no single duty_worst_pct in {folder / 'pi.log'}")
    return float(found[0])


def transient(folder, result):
    """Largest distance, over codes and outputs, of the phase 1 ns after a change from the settled phase."""
    rows = EARLY.findall((folder / "pi.log").read_text())
    if len(rows) != pi_table.CODES:
        raise pi_table.SimulationError(f"{len(rows)} pi_early rows in {folder / 'pi.log'}, not {pi_table.CODES}")
    largest = 0.0
    for row in rows:
        fields = row.split()
        code, values = int(fields[0]), [float(field) for field in fields[1:]]
        for output, early in zip(pi_table.OUTPUTS, values):
            settled = result["phase_ps"][output][code]
            largest = max(largest, abs((early - settled + 500) % 1000 - 500))
    return largest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(EXTRACTED))
    parser.add_argument("--corners", default=",".join(pi_wires.CORNERS))
    parser.add_argument("--out", default=str(ROOT / "build" / "pi_extracted"))
    args = parser.parse_args(argv)
    corners = pi_wires.corner_list(parser, args.corners)
    netlist = Path(args.netlist)
    if not netlist.is_file():
        print(f"no extracted netlist at {netlist}: run signoff extract signoff/pi.toml pi", file=sys.stderr)
        return 1
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)

    # one ngspice run a corner, side by side
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        done = dict(zip(corners, pool.map(lambda corner: pi_wires.run_corner(corner, netlist, folder),
                                          corners)))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    lines, passed = [], True
    for corner in corners:
        result = done[corner]
        duty = static_duty(folder / corner)
        moved = transient(folder / corner, result)
        met = (result["monotonic"] and result["worst_step_min_ps"] >= STEP_MIN_PS
               and result["worst_step_max_ps"] <= STEP_MAX_PS)
        passed = passed and met
        lines.append(f"{pi_wires.table_line(corner, result)}, "
                     f"static duty {duty:.2f} %, phase 1 ns after a change up to {moved:.1f} ps off its settled "
                     f"value, largest step within the loop's 20 ps: "
                     f"{'yes' if result['worst_step_max_ps'] <= pi_wires.STEP_MAX_PS else 'no'}, "
                     f"{'met' if met else 'MISSED'}")
    lines.append(f"pi_monotonic, pi_step_min (at least {STEP_MIN_PS:g} ps) and pi_step_max (at most "
                 f"{STEP_MAX_PS:g} ps) on the extraction: {'met' if passed else 'MISSED'} "
                 f"({cpu.ru_utime + cpu.ru_stime:.0f} CPU-s)")
    pi_wires.report(folder, lines)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
