"""Eye at the receive pad from a lane run folder, as a small PNG.

python -m benches.eye_plot RUN_FOLDER OUTPUT.png [TITLE]
RUN_FOLDER holds the lane's lane.sp and lane.txt (signoff keeps them under
build/signoff/.../lane/CORNER/lane).
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import lane, measure


def setup_of(deck):
    """Bit count and start time of the run, read back from its deck."""
    text = Path(deck).read_text()
    match = re.search(r"^vsdata sdata 0 pwl\((.*)\)$", text, re.M)
    if not match:
        raise measure.MeasureError(f"{deck}: no data source")
    values = [float(v) for v in match.group(1).split()]
    times = values[0::2]
    stop = float(re.search(r"^\.tran \S+ (\S+)", text, re.M).group(1))
    vdd = float(re.search(r"^vtx vtx 0 (\S+)", text, re.M).group(1))
    return times, stop, vdd


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    folder, output = Path(argv[1]), Path(argv[2])
    title = argv[3] if len(argv) > 3 else "eye at the receive pad"
    table = lane.read_table_single(folder / "lane.txt")
    _, stop, vdd = setup_of(folder / "lane.sp")
    setup = lane.LaneSetup(vdd=vdd)
    bits = int(round((stop - setup.start - 2e-9) / lane.UNIT))
    sent = measure.prbs7(bits)
    time, volts = table["time"], table["v(drx)"]
    threshold = float(np.mean(table["v(vref)"][time > setup.settle]))
    delay = measure.nrz_delay(time, volts, sent, lane.UNIT, setup.start, threshold, 2e-9)
    first = int(np.ceil((setup.settle - setup.start - delay) / lane.UNIT))
    shape = measure.eye(time, volts, sent, lane.UNIT, setup.start, threshold, delay,
                        first, first + 127)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    span = np.linspace(-0.5, 1.5, 400)
    for n in range(first, first + 127):
        t = setup.start + delay + (n + span) * lane.UNIT
        axes.plot(span, np.interp(t, time, volts), color="tab:blue", alpha=0.15, lw=0.8)
    axes.axhline(threshold, color="gray", lw=0.6)
    axes.set_xlabel("UI")
    axes.set_ylabel("receive pad (V)")
    axes.set_title(f"{title}: {1e3 * shape['height']:.0f} mV, {shape['width']:.2f} UI",
                   fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv)
