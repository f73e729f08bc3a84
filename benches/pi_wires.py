"""The second PI's bench on a copy of blocks/pi2.sp that carries the estimated wire loads, scaled."""

import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import pi_table, term
from benches.pi_table import SimulationError

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "blocks" / "pi2.sp"
BENCH = ROOT / "benches" / "pi2.sp"
FRONT_END = ("clk_rx", "pad_esd", "rx_term")
CORNERS = ("tt", "ss", "ff")
STEP_MAX_PS = 20.0

# Estimated wire loads of the schematic, in fF to vss, one row a net. The summing
# nodes, the axis buses and the shaped clocks run along all sixteen units of a mixer, and ia to
# qab reach both mixers.
WIRES = (
    ("pi", "ia", 20), ("pi", "iab", 20), ("pi", "qa", 20), ("pi", "qab", 20),
    ("pi", "ibias", 20), ("pi", "vref", 20),
    ("pi_mixer", "ibp", 20), ("pi_mixer", "ibn", 20), ("pi_mixer", "qbp", 20), ("pi_mixer", "qbn", 20),
    ("pi_mixer", "ip", 20), ("pi_mixer", "in", 20), ("pi_mixer", "qp", 20), ("pi_mixer", "qn", 20),
    ("pi_mixer", "outp", 20), ("pi_mixer", "outn", 20),
    ("pi_cmos", "mp", 5), ("pi_cmos", "mn", 5), ("pi_cmos", "kp", 5), ("pi_cmos", "kn", 5),
    ("pi_cmos", "lp", 5), ("pi_cmos", "ln", 5), ("pi_cmos", "zn", 5), ("pi_cmos", "zp", 5),
    ("pi_cmos", "hn", 5), ("pi_cmos", "hp", 5), ("pi_cmos", "wn", 5), ("pi_cmos", "wp", 5),
    ("pi_cmos", "ctl", 5), ("pi_cmos", "ctlb", 5),
    ("pi_duty", "a1", 2), ("pi_duty", "a2", 2),
)

SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*?)^\.ends\b[^\n]*\n", re.M | re.S | re.I)


def with_wires(text, factor, wires=WIRES):
    """The netlist with a capacitor from each listed net to vss, its value times factor.

    Every listed subcircuit must exist once and every listed net must be one of its ports or
    appear on one of its device lines, so a renamed net fails here instead of loading nothing.
    """
    if not factor > 0:
        raise ValueError(f"the wire factor must be positive, not {factor}")
    bodies = {}
    for match in SUBCKT.finditer(text):
        name = match[1].lower()
        if name in bodies:
            raise SimulationError(f"subcircuit {name} is defined twice")
        bodies[name] = match
    added = {}
    for cell, net, femto in wires:
        match = bodies.get(cell)
        if match is None:
            raise SimulationError(f"no subcircuit {cell} for the wire on {net}")
        nodes = set()
        for line in match[0].replace("\n+", " ").splitlines():
            words = line.split(";")[0].split()
            if words and not words[0].startswith("*"):
                nodes.update(word.lower() for word in words if "=" not in word)
        if net.lower() not in nodes:
            raise SimulationError(f"net {net} is not in subcircuit {cell}")
        if "vss" not in nodes:
            raise SimulationError(f"subcircuit {cell} has no vss")
        added.setdefault(cell, []).append(f"cw_{net} {net} vss {femto * factor:g}f")
    pieces, last = [], 0
    for cell, match in sorted(((cell, bodies[cell]) for cell in added), key=lambda item: item[1].start()):
        block = match[0]
        end = block.lower().rindex(".ends")
        pieces.append(text[last:match.start()])
        pieces.append(block[:end] + "\n".join(added[cell]) + "\n" + block[end:])
        last = match.end()
    pieces.append(text[last:])
    return "".join(pieces)


def verdict(results, limit=STEP_MAX_PS):
    """(pass, worst largest step, corner of it) over the corners' parsed tables."""
    if not results:
        raise SimulationError("no corner was run")
    worst = max(results, key=lambda corner: results[corner]["worst_step_max_ps"])
    largest = results[worst]["worst_step_max_ps"]
    passed = all(result["monotonic"] for result in results.values()) and largest <= limit
    return passed, largest, worst


def run_corner(corner, netlist, folder):
    header = folder / f"header_{corner}.sp"
    header.write_text(term.kit_header(corner))
    cells = folder / f"cells_{corner}.sp"
    parts = [netlist.read_text()]
    for name in FRONT_END:
        path = ROOT / "blocks" / f"{name}.sp"
        if not path.is_file():
            raise SimulationError(f"block {name} is missing ({path})")
        parts.append(path.read_text())
    cells.write_text("\n".join(parts))
    text = pi_table.run_ngspice(pi_table.deck(header, cells, path=BENCH), folder / corner, "pi")
    return pi_table.parse(text)


def corner_list(parser, text):
    """The corners named in text, separated by commas; an unknown one is a usage error."""
    corners = text.split(",")
    unknown = [corner for corner in corners if corner not in term.CORNERS]
    if unknown:
        parser.error(f"unknown corners: {', '.join(unknown)}")
    return corners


def table_line(corner, result):
    """One corner's table figures: monotonic, smallest and largest step, and each output's largest."""
    per_output = ", ".join(f"{output} {result['step_max_ps'][output]:.2f}" for output in pi_table.OUTPUTS)
    return (f"{term.CORNERS[corner][0]}: monotonic {int(result['monotonic'])}, step_min_ps "
            f"{result['worst_step_min_ps']:.2f}, step_max_ps {result['worst_step_max_ps']:.2f} ({per_output})")


def report(folder, lines):
    """Write the lines to results.txt in folder and print them."""
    (folder / "results.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--factor", type=float, default=2.0, help="scale of every wire estimate")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default=str(ROOT / "build" / "pi_wires"))
    args = parser.parse_args(argv)
    corners = corner_list(parser, args.corners)

    folder = Path(args.out) / f"x{args.factor:g}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "pi.sp"
    netlist.write_text(f"* blocks/pi2.sp with its wire estimates times {args.factor:g}, "
                       "written by benches/pi_wires.py\n" + with_wires(NETLIST.read_text(), args.factor))

    # two ngspice runs at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = dict(zip(corners, pool.map(lambda corner: run_corner(corner, netlist, folder), corners)))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    lines = [table_line(corner, done[corner]) for corner in corners]
    passed, largest, worst = verdict(done)
    lines.append(f"wire factor {args.factor:g}: largest step {largest:.2f} ps at "
                 f"{term.CORNERS[worst][0]} against at most {STEP_MAX_PS:g} ps, "
                 f"{'met' if passed else 'MISSED'} ({cpu.ru_utime + cpu.ru_stime:.0f} CPU-s)")
    report(folder, lines)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
