"""Eye at the receive pad from a lane run folder, as a small PNG.

python -m benches.eye_plot RUN_FOLDER OUTPUT.png [TITLE]
RUN_FOLDER holds the lane's lane.txt and lane.json (signoff keeps them under
build/signoff/.../lane/CORNER/lane).
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import lane, measure


def run_record(folder):
    """Schedule and compare window of a finished run."""
    path = Path(folder) / "lane.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    if record.get("first") is None or record.get("pad_delay_s") is None:
        raise measure.MeasureError(f"{path}: the run has no compare window "
                                   "(its clock path did not settle)")
    return record


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    folder, output = Path(argv[1]), Path(argv[2])
    title = argv[3] if len(argv) > 3 else "eye at the receive pad"
    record = run_record(folder)
    table = lane.read_table_single(folder / "lane.txt", record["stop_s"])
    sent = measure.prbs7(record["bits"])
    time, volts = table["time"], table["v(drx)"]
    start, unit, delay = record["start_s"], record["unit_s"], record["pad_delay_s"]
    threshold = record["vref_v"]
    first, last = record["first"], record["last"]
    shape = measure.eye(time, volts, sent, unit, start, threshold, delay, first, last)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    span = np.linspace(-0.5, 1.5, 400)
    for n in range(first, last):
        t = start + delay + (n + span) * unit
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
