#!/usr/bin/env python3
"""Trip against code from the trimsweep bench's run folders, as a PNG for the datasheet.

Usage: plot_trim_span.py OUT.png RUN_FOLDER...
Each RUN_FOLDER holds the run.log of one trimsweep run (a corner or a mismatch sample); its name
labels the curve. A log without the full table of 16 trips, or with a code that found no trip
(999), stops the script: the plot never leaves a code out.
"""

import re
import sys
from pathlib import Path

ROW = re.compile(r"^(\d+)\s+([-+0-9.eE]+)\s*$")
NOT_FOUND = 999


def read_trips(log):
    """The 16 trips of the table that follows 'Index   trips' in an ngspice log."""
    lines = Path(log).read_text().splitlines()
    for start, line in enumerate(lines):
        if line.split()[:2] == ["Index", "trips"]:
            break
    else:
        raise ValueError(f"{log}: no trips table")
    trips = {}
    for line in lines[start + 1:]:
        match = ROW.match(line)
        if match:
            trips[int(match[1])] = float(match[2])
        elif trips:
            break
    if sorted(trips) != list(range(16)):
        raise ValueError(f"{log}: {len(trips)} of 16 codes in the trips table")
    lost = [code for code, trip in trips.items() if trip >= NOT_FOUND]
    if lost:
        raise ValueError(f"{log}: no trip found for code {', '.join(map(str, lost))}")
    return [trips[code] for code in range(16)]


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    sample_label = "mismatch samples"
    for folder in argv[2:]:
        trips = read_trips(Path(folder) / "run.log")
        name = Path(folder).name.replace("_vdd_1.2", "")
        sample = "_sample_" in name
        axes.plot(range(16), trips,
                  color="0.6" if sample else None, linewidth=0.8 if sample else 1.6,
                  marker=None if sample else "o", markersize=3,
                  label=(sample_label if sample else name))
        if sample:
            sample_label = None
    axes.axhspan(80, 90, color="gold", alpha=0.2, label="80 to 90 C")
    axes.axhline(85, color="goldenrod", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("trip (C), DC solve")
    axes.set_xticks(range(0, 16, 3))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[1])


if __name__ == "__main__":
    main(sys.argv)
