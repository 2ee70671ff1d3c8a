#!/usr/bin/env python3
"""Trip against code from the trimsweep bench's run folders, as a PNG for the datasheet.

Usage: plot_trim_span.py OUT.png RUN_FOLDER...
Each RUN_FOLDER holds the command.log of one trimsweep run (a corner or a mismatch sample); its name
labels the curve. A corner's log must give the model's trip and the DC fold of all 16 codes, a
sample's those of codes 0, 7, 8 and 15; a missing or unparsed figure stops the script, so the plot
never leaves a code out. Transistor trips are marked where the log has them.
"""

import re
import sys
from pathlib import Path

LINE = re.compile(r"^(fold|model|transistor)_code(\d+)_c = (\S+)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
CORNER_CODES = list(range(16))
SAMPLE_CODES = [0, 7, 8, 15]


def read_sweep(log, sample):
    """{kind: {code: C}} for the kinds fold, model and transistor of one run's log."""
    found = {"fold": {}, "model": {}, "transistor": {}}
    for line in Path(log).read_text().splitlines():
        match = LINE.match(line)
        if match:
            if not NUMBER.fullmatch(match[3]):
                raise ValueError(f"{log}: {line!r} is not a number")
            found[match[1]][int(match[2])] = float(match[3])
    codes = SAMPLE_CODES if sample else CORNER_CODES
    for kind in ("fold", "model"):
        if sorted(found[kind]) != codes:
            raise ValueError(f"{log}: {kind} figures for codes {sorted(found[kind])}, not {codes}")
    return found


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    sample_label = "model, mismatch samples"
    for folder in argv[2:]:
        name = Path(folder).name.replace("_vdd_1.2", "")
        sample = "_sample_" in name
        sweep = read_sweep(Path(folder) / "command.log", sample)
        codes = sorted(sweep["model"])
        if sample:
            axes.plot(codes, [sweep["model"][code] for code in codes], color="0.6", linewidth=0.8, marker=".",
                      markersize=3, label=sample_label)
            sample_label = None
            continue
        line, = axes.plot(codes, [sweep["model"][code] for code in codes], linewidth=1.6, marker="o", markersize=3,
                          label=f"{name}, model")
        axes.plot(codes, [sweep["fold"][code] for code in codes], color=line.get_color(), linewidth=0.8,
                  linestyle="--")
        measured = sorted(sweep["transistor"])
        if measured:
            axes.plot(measured, [sweep["transistor"][code] for code in measured], color=line.get_color(),
                      linestyle="none", marker="s", markerfacecolor="none", markersize=6)
    axes.axhspan(80, 90, color="gold", alpha=0.2, label="80 to 90 C")
    axes.axhline(85, color="goldenrod", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("trip (C): reset and sample; dashed DC fold,\nsquares transistors", fontsize=8)
    axes.set_xticks(range(0, 16, 3))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(argv[1])


if __name__ == "__main__":
    main(sys.argv)
