"""Driver impedance, termination and reference measurements in ngspice."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CORNERS = {
    "tt": ("tt_025C_1v80", "tt", 25, 1.80, "nom", "typical"),
    "ss": ("ss_125C_1v71", "ss", 125, 1.71, "high", "high"),
    "ff": ("ff_n40C_1v89", "ff", -40, 1.89, "low", "low"),
}

LEG_COUNT = 10
CODES = 64
TARGET_HALF_OHM = 100.0
TARGET_DRIVE_OHM = 50.0
PORT_OHM = 50.0
STEP_VOLT = 0.05
SLICERS_ON_PAD = 4

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasureError(RuntimeError):
    """A simulation failed or did not print a figure it owes."""


# ngspice runs

def run_deck(text, folder, name):
    """Run one deck in batch mode and return its stdout."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder, capture_output=True, text=True,
    )
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck} (exit {result.returncode})")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered:
            raise MeasureError(f"ngspice error in {deck}: {line.strip()}")
    return result.stdout


def parse_figures(output, names):
    """Pick `name = number` lines out of ngspice output.

    Every name asked for must appear with a finite number, otherwise the
    run is treated as failed.
    """
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"garbled figure: {line.strip()}") from None
            if not math.isfinite(value):
                raise MeasureError(f"figure is not finite: {line.strip()}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"missing figures: {', '.join(missing)}")
    return found


def read_table(path, columns):
    """Read a wrdata file with the given number of value columns."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"no data written to {path}")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"garbled data in {path}: {line.strip()}") from None
        if len(values) != columns or not all(math.isfinite(v) for v in values):
            raise MeasureError(f"garbled data in {path}: {line.strip()}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"empty data in {path}")
    return rows


# pure helpers

def nearest(values, target):
    """Index of the value nearest the target; the lower index wins a tie."""
    if not values:
        raise MeasureError("nothing to choose from")
    return min(range(len(values)), key=lambda i: (abs(values[i] - target), i))


def worst_deviation(values, target):
    """The value farthest from the target."""
    if not values:
        raise MeasureError("nothing to choose from")
    return max(values, key=lambda v: abs(v - target))


def return_loss_db(impedance, reference=PORT_OHM):
    """Return loss in dB of a complex impedance against a real reference."""
    gamma = abs((impedance - reference) / (impedance + reference))
    if gamma == 0:
        return math.inf
    return -20 * math.log10(gamma)


def worst_return_loss(impedances, reference=PORT_OHM):
    """Smallest return loss over a sweep."""
    if not impedances:
        raise MeasureError("empty sweep")
    return min(return_loss_db(z, reference) for z in impedances)


def has_subckt(cells, name):
    text = Path(cells).read_text()
    return re.search(rf"^\s*\.subckt\s+{name}\s", text, re.IGNORECASE | re.MULTILINE) is not None


def require_cells(cells, names):
    """Raise unless the cells file defines every subcircuit named."""
    cells = Path(cells)
    if not cells.is_file():
        raise MeasureError(f"cells file {cells} does not exist")
    missing = [name for name in names if not has_subckt(cells, name)]
    if missing:
        raise MeasureError(f"{cells} lacks the block(s) {', '.join(missing)}; no figure without them")


def deck_head(title, header, cells):
    return f"{title}\n.include {Path(header).resolve()}\n.include {Path(cells).resolve()}\n"


def code_bits(code, high, low):
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} out of range")
    return " ".join(high if (code >> bit) & 1 else low for bit in range(6))


# driver

def driver_table(header, cells, folder, counts):
    """Pull-up and pull-down impedance at the pad for each number of legs on.

    One instance drives high and one low, each against its own pad source.
    The enables are sources that the control block sets for every count,
    so the whole table costs one netlist expansion. The pull-up is probed
    around 3/4 of vdd and the pull-down around 1/4, where a driver into a
    line terminated at VDD/2 sits, as the slope over a 100 mV step.
    """
    for count in counts:
        if not 1 <= count <= LEG_COUNT:
            raise ValueError(f"leg count {count} out of range")
    require_cells(cells, ["tx_sst"])
    enables = " ".join(f"en{leg}" for leg in range(LEG_COUNT))
    lines = [deck_head("tx_sst output impedance", header, cells)]
    lines.append("vsupply vdd 0 {vdd}\nvground vss 0 0\nvhigh high 0 {vdd}\nvstep step 0 0")
    lines += [f"venable{leg} en{leg} 0 {{vdd}}" for leg in range(LEG_COUNT)]
    lines.append(f"xdrvup high pup {enables} vdd vss tx_sst")
    lines.append(f"xdrvdn vss pdn {enables} vdd vss tx_sst")
    lines.append("vpadup pup step {0.75*vdd}")
    lines.append("vpaddn pdn step {0.25*vdd}")
    control = [".control", "op", "let level = v(high)", "set level = \"$&level\""]
    for count in counts:
        control += [
            f"alter venable{leg} dc = {'$level' if leg < count else '0'}" for leg in range(LEG_COUNT)
        ]
        control.append(f"dc vstep {-STEP_VOLT} {STEP_VOLT} {2 * STEP_VOLT}")
        for side in ("up", "dn"):
            control.append(
                f"let r_{side}{count} = {2 * STEP_VOLT}/abs(i(vpad{side})[1] - i(vpad{side})[0])"
            )
            control.append(f'echo "r_{side}{count} = $&r_{side}{count}"')
    control += [".endc", ".end"]
    output = run_deck("\n".join(lines + control) + "\n", folder, "driver")
    names = [f"r_{side}{count}" for count in counts for side in ("up", "dn")]
    figures = parse_figures(output, names)
    return {count: (figures[f"r_up{count}"], figures[f"r_dn{count}"]) for count in counts}


def driver_impedance(header, cells, folder, legs):
    """Pull-up and pull-down ohm at the pad with `legs` legs on."""
    up, down = driver_table(header, cells, folder, [legs])[legs]
    return {"up": up, "down": down}


def pick_legs(table):
    """Leg count whose worse half is nearest 50 ohm, and that worse half."""
    counts = sorted(table)
    worst = [worst_deviation(table[count], TARGET_DRIVE_OHM) for count in counts]
    index = nearest(worst, TARGET_DRIVE_OHM)
    return counts[index], worst[index]


def legs_for_corner(header, cells, folder):
    """Leg count for this corner and the driver's worse half in ohm with it."""
    table = driver_table(header, cells, folder, list(range(1, LEG_COUNT + 1)))
    return pick_legs(table)


# termination

def term_sweep(header, cells, folder):
    """R(code) of each half at VDD/2, and the codes nearest 100 ohm.

    Both halves of one rx_term instance take the same code, with the pad
    held at VDD/2. The pull-up current is read at the instance's vdd
    source and the pull-down current at its vss source, so each half is
    measured alone. The code pins are sources that the control block sets
    for each of the 64 codes in turn.
    """
    require_cells(cells, ["rx_term"])
    up_pins = " ".join(f"u{bit}" for bit in range(6))
    dn_pins = " ".join(f"d{bit}" for bit in range(6))
    lines = [deck_head("rx_term code sweep", header, cells)]
    lines.append("vsupply vdd 0 {vdd}\nvground vss 0 0\nvmid mid 0 {vdd/2}")
    lines += [f"vup{bit} u{bit} 0 0\nvdn{bit} d{bit} 0 0" for bit in range(6)]
    lines.append(f"xterm mid {up_pins} {dn_pins} vdd vss rx_term")
    control = [".control", "op", "let level = v(vdd)", "set level = \"$&level\""]
    for code in range(CODES):
        for bit in range(6):
            level = "$level" if (code >> bit) & 1 else "0"
            control.append(f"alter vup{bit} dc = {level}")
            control.append(f"alter vdn{bit} dc = {level}")
        control.append("op")
        control.append(f"let up_{code} = (v(vdd) - v(mid))/(-i(vsupply))")
        control.append(f"let dn_{code} = v(mid)/i(vground)")
        control.append(f'echo "up_{code} = $&up_{code}"')
        control.append(f'echo "dn_{code} = $&dn_{code}"')
    control += [".endc", ".end"]
    output = run_deck("\n".join(lines + control) + "\n", folder, "term_sweep")
    names = [f"{half}_{code}" for half in ("up", "dn") for code in range(CODES)]
    figures = parse_figures(output, names)
    up = [figures[f"up_{code}"] for code in range(CODES)]
    down = [figures[f"dn_{code}"] for code in range(CODES)]
    for half, values in (("up", up), ("dn", down)):
        if min(values) <= 0:
            raise MeasureError(f"{half} half has a non-positive resistance")
    return {
        "up": up,
        "dn": down,
        "up_code": nearest(up, TARGET_HALF_OHM),
        "dn_code": nearest(down, TARGET_HALF_OHM),
    }


def term_at(header, cells, folder, up, dn):
    """Pad resistance, worst return loss and pad against vref at the codes given.

    The caller passes the codes that the logic found. The pad carries
    pad_esd, rx_term, vref_div and the four slicers' inputs, and each of
    them must be in the cells file. The resistance is the incremental one
    at the pad's operating point, read from a 1 kHz AC run: an AC current
    of 1 A into the pad gives the impedance directly without moving the
    operating point.
    """
    folder = Path(folder)
    up_bits = code_bits(up, "high", "vss")
    dn_bits = code_bits(dn, "high", "vss")
    require_cells(cells, ["pad_esd", "rx_term", "vref_div", "slicer"])
    lines = [deck_head("rx_term at the receive pad", header, cells)]
    lines.append("vsupply vdd 0 {vdd}\nvground vss 0 0\nvhigh high 0 {vdd}")
    lines.append("xpad pad vdd vss pad_esd")
    lines.append(f"xterm pad {up_bits} {dn_bits} vdd vss rx_term")
    lines.append("xvref vref vdd vss vref_div")
    for index in range(SLICERS_ON_PAD):
        lines.append(f"xslicer{index} pad vref vss out{index} outb{index} vdd vss slicer")
    lines.append("iprobe vss pad dc 0 ac 1")
    table = folder / "term_at_zin.txt"
    if table.exists():
        table.unlink()
    control = [
        ".control",
        "op",
        "let pad_v = v(pad)",
        "let vref_v = v(vref)",
        'echo "pad_v = $&pad_v"',
        'echo "vref_v = $&vref_v"',
        "ac lin 1 1e3 1e3",
        "let r_incremental = real(v(pad))",
        'echo "r_incremental = $&r_incremental"',
        "ac dec 50 50e6 2e9",
        "let zr = real(v(pad))",
        "let zi = imag(v(pad))",
        "set wr_singlescale",
        f"wrdata {table.name} zr zi",
        ".endc",
        ".end",
    ]
    output = run_deck("\n".join(lines + control) + "\n", folder, "term_at")
    figures = parse_figures(output, ["pad_v", "vref_v", "r_incremental"])
    rows = read_table(table, 3)
    impedances = [complex(real, imag) for _, real, imag in rows]
    if rows[0][0] > 50.1e6 or rows[-1][0] < 1.99e9:
        raise MeasureError("AC sweep does not cover 50 MHz to 2 GHz")
    return {
        "term_ohm": figures["r_incremental"],
        "return_loss_db": worst_return_loss(impedances),
        "vref_error_mv": abs(figures["pad_v"] - figures["vref_v"]) * 1e3,
        "pad_v": figures["pad_v"],
        "vref_v": figures["vref_v"],
    }


# standalone run on the blocks/ files

def kit_root():
    """The kit's combined model folder, from $PDK_ROOT and $PDK."""
    root, kit = os.environ.get("PDK_ROOT"), os.environ.get("PDK")
    if not root or not kit:
        raise MeasureError("PDK_ROOT and PDK must be set to find the kit's models")
    folder = Path(root) / kit / "libs.tech" / "combined"
    if not folder.is_dir():
        raise MeasureError(f"no kit models at {folder}")
    return folder


def kit_header(corner):
    return models_header(*CORNERS[corner])


def models_header(name, process, temp, vdd, res, rescap):
    """The kit's models for a process, temperature and supply, with R and C at res and rescap."""
    kit = kit_root()
    lines = [f"* {name}"]
    lines += [f".param {p}=1" for p in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0"]
    for part in (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{res}",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {kit}/continuous/{part}.spice")
    lines.append(f".include {kit}/corners/{process}.spice")
    lines.append(f".include {kit}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {kit}/rescap/res_{rescap}__cap_{rescap}.spice")
    lines.append(f".include {kit}/rescap/res_{rescap}__cap_{rescap}__lin.spice")
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd}")
    return "\n".join(lines) + "\n"


def block_cells(folder, names=("tx_sst", "rx_term", "vref_div", "pad_esd", "slicer")):
    """Gather the named cells from blocks/ into one file."""
    parts = []
    for cell in names:
        path = ROOT / "blocks" / f"{cell}.sp"
        if not path.is_file():
            raise MeasureError(f"block {cell} is missing ({path})")
        parts.append(path.read_text())
    target = Path(folder) / "cells.sp"
    target.write_text("\n".join(parts))
    return target


def measure_all(header, cells, folder, codes=None):
    """Driver and termination figures, and the pad at `codes` (up, dn) when given."""
    folder = Path(folder)
    table = driver_table(header, cells, folder / "driver", list(range(1, LEG_COUNT + 1)))
    legs, drive = pick_legs(table)
    sweep = term_sweep(header, cells, folder / "sweep")
    up, down = table[legs]
    figures = {
        "drive_legs": legs,
        "drive_up_ohm": up,
        "drive_dn_ohm": down,
        "drive_ohm": drive,
        "sweep_up_code": sweep["up_code"],
        "sweep_dn_code": sweep["dn_code"],
    }
    if codes is not None:
        pad = term_at(header, cells, folder / "pad", *codes)
        figures.update({
            "term_up_code": codes[0],
            "term_dn_code": codes[1],
            "term_ohm": pad["term_ohm"],
            "return_loss_db": pad["return_loss_db"],
            "vref_error_mv": pad["vref_error_mv"],
        })
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--folder", help="run folder (default: a temporary one)")
    parser.add_argument("--codes", type=int, nargs=2, metavar=("UP", "DN"),
                        help="termination codes for the pad figures, as the logic found them")
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory(prefix="term-") as scratch:
        folder = Path(args.folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.sp"
        header.write_text(kit_header(args.corner))
        cells = block_cells(folder)
        figures = measure_all(header, cells, folder, args.codes)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
