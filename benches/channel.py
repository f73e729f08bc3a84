"""Channel testbench: S21, far-end crosstalk and pulse response between 50 ohm ports, pads included."""

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from benches import term
from model.waveform import pulse_from_response, pulse_spectrum  # noqa: F401  (the model owns them)

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "channel" / "channel.sp"
PAD = ROOT / "blocks" / "pad_esd.sp"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"

VDD = 1.8
BIAS = 0.9
PORT_OHM = 50.0
NYQUIST_HZ = 1e9

# pulse
UNIT_S = 500e-12
EDGE_S = 30e-12
PULSE_V = 0.9
PULSE_START_S = 100e-12
WINDOW_S = 10e-9
FFT_STOP_HZ = 60e9

# The FFT and the transient see the same linear network, so what separates them is the pad diodes'
# capacitance change over the 0.45 V pad swing (about 2 % of 200 fF), the transient's time step, and
# the truncation of the FFT at 60 GHz. Together these stay well under 1 % of the peak, so 3 % of the
# peak is a tolerance that still catches a wrong delay, a lost factor or a wrong DC gain.
PULSE_TOLERANCE_PCT = 3.0


class ChannelError(RuntimeError):
    pass


# Kit and ngspice

CORNER_FILES = {
    "tt": ("tt", "nom", "nom", "res_typical__cap_typical"),
    "ss": ("ss", "high", "high", "res_high__cap_high"),
    "ff": ("ff", "low", "low", "res_low__cap_low"),
}


def kit_lines(process="tt"):
    if process not in CORNER_FILES:
        raise ChannelError(f"unknown process corner {process!r}")
    fet, res, cap, rescap = CORNER_FILES[process]
    try:
        kit = term.kit_root()
    except term.MeasureError as error:
        raise ChannelError(str(error)) from error
    continuous = kit / "continuous"
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    names = [
        continuous / f"parameters_fet_{fet}.spice",
        continuous / f"parameters_res_{res}.spice",
        continuous / f"parameters_cap_{cap}.spice",
    ]
    names += [continuous / f"models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    names += [
        kit / "corners" / f"{fet}.spice",
        kit / "corners" / fet / "specialized_cells.spice",
        kit / "rescap" / f"{rescap}.spice",
        kit / "rescap" / f"{rescap}__lin.spice",
    ]
    return lines + [f".include {name}" for name in names]


def run_ngspice(deck, folder, name, outputs=()):
    """Run one deck in batch mode in folder; raise unless it ends cleanly and writes every output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ChannelError(f"ngspice did not run on {path}: {error}") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith("error") or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or bad:
        raise ChannelError(f"ngspice failed on {path} (exit {result.returncode}): {bad[:3]}")
    for output in outputs:
        if not (folder / output).is_file():
            raise ChannelError(f"ngspice wrote no {output} in {folder}")
    return log


def read_columns(path, count, min_rows=2):
    """Read a wrdata table with count columns of finite numbers and at least min_rows rows."""
    try:
        text = Path(path).read_text()
        if not text.strip():
            raise ValueError("empty file")
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ChannelError(f"cannot read {path}: {error}") from error
    if data.shape[0] < min_rows or data.shape[1] != count:
        raise ChannelError(f"{path}: expected {count} columns and {min_rows} rows or more, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ChannelError(f"{path}: non-finite values")
    return data


# Measurement helpers

def db(values):
    return 20 * np.log10(np.abs(values))


def value_at(freq, values, target):
    """Complex response at target, interpolated in log frequency on magnitude (dB) and unwrapped phase."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= target <= freq[-1]:
        raise ChannelError(f"{target:g} Hz outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    x = np.log(freq)
    magnitude = np.interp(np.log(target), x, db(values))
    phase = np.interp(np.log(target), x, np.unwrap(np.angle(values)))
    return 10 ** (magnitude / 20) * np.exp(1j * phase)


def worst(named):
    """Name and value of the largest figure, for crosstalk where higher is worse."""
    if not named:
        raise ChannelError("no figures to pick from")
    name = max(named, key=lambda key: named[key])
    return name, named[name]


def edge_delay(time, pulse, launch):
    """Time from launch to the first crossing of half the pulse's peak, linearly interpolated."""
    half = 0.5 * np.max(pulse)
    above = np.nonzero(pulse >= half)[0]
    if half <= 0 or above.size == 0 or above[0] == 0:
        raise ChannelError("pulse has no rising half-height crossing")
    k = above[0]
    t = time[k - 1] + (half - pulse[k - 1]) * (time[k] - time[k - 1]) / (pulse[k] - pulse[k - 1])
    return t - launch


def pulse_error_pct(reference, measured):
    """Largest difference between two sampled pulses, in percent of the reference's peak."""
    reference, measured = np.asarray(reference), np.asarray(measured)
    if reference.shape != measured.shape or reference.size == 0:
        raise ChannelError("pulses differ in length")
    peak = np.max(np.abs(reference))
    if peak <= 0:
        raise ChannelError("reference pulse is zero")
    return 100 * np.max(np.abs(measured - reference)) / peak


# Decks

def _ports(index, source):
    """One copy of the channel with 50 ohm ports biased at VDD/2; source drives line index."""
    lines = [f"* copy {index}: line {index} driven"]
    nodes = {}
    for line in (1, 2, 3):
        near, far = f"n{index}{line}", f"f{index}{line}"
        nodes[line] = (near, far)
        lines.append(f"xpn{index}{line} {near} vdd 0 pad_esd")
        lines.append(f"xpf{index}{line} {far} vdd 0 pad_esd")
        lines.append(f"rl{index}{line} {far} bias {PORT_OHM:g}")
        if line == index:
            lines.append(f"rs{index}{line} {near} s{index} {PORT_OHM:g}")
            lines.append(f"vs{index} s{index} 0 {source}")
        else:
            lines.append(f"rs{index}{line} {near} bias {PORT_OHM:g}")
    near = " ".join(nodes[k][0] for k in (1, 2, 3))
    far = " ".join(nodes[k][1] for k in (1, 2, 3))
    lines.append(f"xch{index} {near} {far} channel3")
    return lines


def build_deck(netlist=NETLIST, process="tt", fstart=50e6, fstop=10e9, points_per_decade=50):
    """AC sweeps for the plots and for the FFT, and the pulse transient, in one deck."""
    plain = f"dc {BIAS:g} ac 1"
    pulse = (f"dc {BIAS:g} ac 1 pulse({BIAS:g} {BIAS + PULSE_V:g} {PULSE_START_S:g} {EDGE_S:g} "
             f"{EDGE_S:g} {UNIT_S - EDGE_S:g} 1)")
    step_hz = 1 / WINDOW_S
    fft_points = int(round(FFT_STOP_HZ / step_hz))
    lines = [
        "MOIRL channel with pads between 50 ohm ports",
        "* Ideal supplies and plain 50 ohm ports stand for the neighbours outside the IP.",
        *kit_lines(process),
        f".include {PAD}",
        f".include {netlist}",
        f"vdd vdd 0 {VDD:g}",
        f"vbias bias 0 {BIAS:g}",
    ]
    lines += _ports(1, plain) + _ports(2, pulse) + _ports(3, plain)
    lines += [
        ".control",
        "set wr_singlescale",
        "option numdgt=10",
        f"ac dec {points_per_decade} {fstart:g} {fstop:g}",
        "let s21 = 2 * v(f22)",
        "let fext1 = 2 * v(f12)",
        "let fext3 = 2 * v(f32)",
        "let next1 = 2 * v(n12)",
        "wrdata sweep.txt s21 fext1 fext3 next1",
        f"ac lin {fft_points} {step_hz:g} {fft_points * step_hz:g}",
        "let h = v(f22)",
        "wrdata fft.txt h",
        "ac lin 1 1e3 1e3",
        "let h0 = v(f22)",
        "wrdata dc.txt h0",
        f"tran 0.5p {WINDOW_S:g} 0 1p",
        "let pulse = v(f22)",
        "wrdata pulse.txt pulse",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, netlist=NETLIST, process="tt"):
    """Run the deck and return its responses.

    s21, fext1, fext3 and next1 are S-parameters (twice the port voltage over the source's). h and h0
    are the far pad's voltage over the source's, on the FFT grid and at 1 kHz.
    """
    folder = Path(folder)
    run_ngspice(build_deck(netlist, process), folder, "channel",
                ("sweep.txt", "fft.txt", "dc.txt", "pulse.txt"))
    freq, sweep = read_ac(folder / "sweep.txt", ["s21", "fext1", "fext3", "next1"])
    fft_freq, fft = read_ac(folder / "fft.txt", ["h"])
    _, dc = read_ac(folder / "dc.txt", ["h0"], min_rows=1)
    table = read_columns(folder / "pulse.txt", 2)
    return {"freq": freq, **sweep, "fft_freq": fft_freq, "h": fft["h"], "h0": dc["h0"][0],
            "time": table[:, 0], "pulse": table[:, 1]}


def read_ac(path, names, min_rows=2):
    """An AC wrdata table written with wr_singlescale: frequency, then re and im of each vector."""
    data = read_columns(path, 1 + 2 * len(names), min_rows)
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ChannelError(f"{path}: frequencies not positive and increasing")
    return freq, {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(names)}


def pad_capacitance(folder, process="tt", bias=BIAS, vdd=VDD, temp=25):
    """Small-signal capacitance of pad_esd in farads, from the pad current at 100 MHz."""
    freq = 100e6
    deck = "\n".join([
        "pad_esd capacitance",
        *kit_lines(process),
        f".include {PAD}",
        f".temp {temp:g}",
        f"vdd vdd 0 {vdd:g}",
        f"vpad pad 0 dc {bias:g} ac 1",
        "xpad pad vdd 0 pad_esd",
        ".control",
        "set wr_singlescale",
        "option numdgt=10",
        f"ac lin 1 {freq:g} {freq:g}",
        "let y = -i(vpad)",
        "wrdata pad.txt y",
        ".endc",
        ".end",
        "",
    ])
    run_ngspice(deck, folder, "pad", ("pad.txt",))
    _, data = read_ac(Path(folder) / "pad.txt", ["y"], min_rows=1)
    y = data["y"][0]
    if abs(y.real) > 0.1 * abs(y.imag):
        raise ChannelError(f"pad admittance is not capacitive: {y}")
    return y.imag / (2 * np.pi * freq)


# Figures

def figures(result):
    freq = result["freq"]
    s21 = value_at(freq, result["s21"], NYQUIST_HZ)
    fext = {"fext1_db_1ghz": db(value_at(freq, result["fext1"], NYQUIST_HZ)),
            "fext3_db_1ghz": db(value_at(freq, result["fext3"], NYQUIST_HZ))}
    _, fext_worst = worst(fext)

    time = result["time"]
    measured = result["pulse"] - result["pulse"][0]
    fft_freq = result["fft_freq"]
    step_hz = fft_freq[0]
    if not np.allclose(fft_freq, step_hz * np.arange(1, len(fft_freq) + 1), rtol=1e-6):
        raise ChannelError("FFT sweep is not on a uniform grid from its first step")
    computed = pulse_from_response(step_hz, result["h"], result["h0"].real, time,
                                   PULSE_V, UNIT_S, EDGE_S, PULSE_START_S)
    peak = int(np.argmax(computed))
    cursors = {}
    for k in (-1, 0, 1, 2):
        t = time[peak] + k * UNIT_S
        cursors[k] = (np.interp(t, time, computed), np.interp(t, time, measured))

    return {
        "s21_db_1ghz": float(db(s21)),
        "s21_db_10ghz": float(db(value_at(freq, result["s21"], 10e9))),
        "fext_db_1ghz": float(fext_worst),
        **{name: float(value) for name, value in fext.items()},
        "next1_db_1ghz": float(db(value_at(freq, result["next1"], NYQUIST_HZ))),
        "s21_db_dc": float(db(2 * result["h0"])),
        "pulse_fft_error_pct": float(pulse_error_pct(computed, measured)),
        "pulse_peak_mv": float(1e3 * measured.max()),
        "delay_ps": float(1e12 * edge_delay(time, measured, PULSE_START_S + EDGE_S / 2)),
        "main_cursor_error_pct": float(100 * abs(cursors[0][1] - cursors[0][0]) / cursors[0][0]),
        "post_cursor_mv": float(1e3 * cursors[1][1]),
        "pre_cursor_mv": float(1e3 * cursors[-1][1]),
        "_computed": computed,
        "_measured": measured,
    }


def plot(result, numbers, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (left, right) = plt.subplots(1, 2, figsize=(6, 4), dpi=100)
    freq = result["freq"] / 1e9
    left.semilogx(freq, db(result["s21"]), label="S21")
    left.semilogx(freq, db(result["fext1"]), label="FEXT line 1")
    left.semilogx(freq, db(result["fext3"]), "--", label="FEXT line 3")
    left.axvline(1.0, color="grey", linewidth=0.5)
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("dB")
    left.set_ylim(-60, 2)
    left.grid(True, which="both", linewidth=0.3)
    left.legend(fontsize=7, loc="lower left")
    left.set_title(f"S21 {numbers['s21_db_1ghz']:.2f} dB at 1 GHz", fontsize=8)

    time = 1e12 * result["time"]
    right.plot(time, 1e3 * numbers["_measured"], label="transient")
    right.plot(time, 1e3 * numbers["_computed"], "--", label="FFT of S21")
    right.set_xlim(0, 2000)
    right.set_xlabel("time (ps)")
    right.set_ylabel("far pad (mV)")
    right.grid(True, linewidth=0.3)
    right.legend(fontsize=7)
    right.set_title(f"pulse, {numbers['pulse_fft_error_pct']:.2f} % apart", fontsize=8)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def measure(folder=None, netlist=NETLIST, process="tt", plot_path=None):
    """Simulate and return the printed figures; folder defaults to a fresh temporary directory."""
    if folder is None:
        folder = tempfile.mkdtemp(prefix="moirl_channel_")
    result = simulate(folder, netlist, process)
    numbers = figures(result)
    numbers["pad_cap_ff"] = 1e15 * pad_capacitance(folder, process)
    if plot_path is not None:
        plot(result, numbers, plot_path)
    return {name: value for name, value in numbers.items() if not name.startswith("_")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="run folder (default: a new temporary directory)")
    parser.add_argument("--plot", type=Path, default=PLOT)
    parser.add_argument("--no-plot", action="store_true")
    args = parser.parse_args(argv)
    try:
        numbers = measure(args.folder, plot_path=None if args.no_plot else args.plot)
    except ChannelError as error:
        print(f"channel bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in numbers.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
