#!/usr/bin/env python3
"""Datasheet plots from the model bench's run folders: the loop's bistability, one period near the
trip (model beside transistors), and the trim-yield histogram.

Usage: plot_model.py bistability OUT.png RUN_FOLDER
       plot_model.py period OUT.png RUN_FOLDER
       plot_model.py yield OUT.png RUN_FOLDER...
A RUN_FOLDER is one run of the model bench (build/signoff/cts/spec/model/tt_vdd_1.2, say). A file or
figure that the plot needs and the folder lacks stops the script.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
PERIOD_US = 100.0
CLOCK_US = 1.0


def figures(folder):
    """The name = number lines that the bench printed (its command.log)."""
    log = Path(folder) / "command.log"
    if not log.exists():
        raise SystemExit(f"{log}: missing")
    found = {}
    for line in log.read_text().splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def need(found, name, folder):
    if name not in found:
        raise SystemExit(f"{folder}: the bench printed no {name}")
    return found[name]


def label(folder):
    return Path(folder).name.split("_vdd")[0]


def bistability(out, folder):
    found = figures(folder)
    rows = np.loadtxt(Path(folder) / "bistability.txt", ndmin=2)
    code = int(need(found, "code", folder))
    fold = rows[~np.isnan(rows[:, 1]), 0].max()
    trip = need(found, "transistor_trip_c", folder)
    model = need(found, "model_trip_c", folder)
    fig, axis = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    axis.plot(rows[:, 0], rows[:, 1], color="tab:blue", label="point A (stable)")
    axis.plot(rows[:, 0], rows[:, 2], color="tab:blue", linestyle="--", label="point B (unstable)")
    axis.plot(rows[:, 0], rows[:, 3], color="tab:gray", label="collapsed loop")
    axis.axvline(fold, color="tab:blue", linewidth=0.8, linestyle=":", label=f"last whole degree with A ({fold:.0f} C)")
    axis.axvline(model, color="tab:orange", linewidth=1.0, label=f"trip, model ({model:.0f} C)")
    axis.axvline(trip, color="tab:red", linewidth=1.0, linestyle="--", label=f"trip, transistors ({trip:.0f} C)")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VB (V)")
    axis.set_title(f"Operating points of the loop, code {code}, {label(folder)}", fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def period(out, folder):
    found = figures(folder)
    trip = int(need(found, "transistor_trip_c", folder))
    model = np.loadtxt(Path(folder) / "model_wave.txt", ndmin=2)
    fig, axes = plt.subplots(3, 1, figsize=(5.0, 5.2), dpi=110, sharex=True)
    for temp, color in ((trip - 1, "tab:blue"), (trip, "tab:red")):
        wave = Path(folder) / f"wave_{temp}.txt"
        if not wave.exists():
            raise SystemExit(f"{wave}: missing")
        data = np.loadtxt(wave, ndmin=2)
        time = (data[:, 0] * 1e6) - CLOCK_US - PERIOD_US
        last = time >= 0
        axes[0].plot(time[last], data[last, 1], color=color, label=f"transistors, {temp} C")
        axes[1].plot(time[last], data[last, 3], color=color, label=f"VCMP, {temp} C")
        axes[1].plot(time[last], data[last, 5], color=color, linestyle="--", label=f"VHOLD, {temp} C")
        axes[2].plot(time[last], data[last, 7], color=color, label=f"HOTR, {temp} C")
    header = (Path(folder) / "model_wave.txt").read_text().splitlines()[0].split()[2:]
    for column, name in enumerate(header, start=1):
        temp = int(name.removeprefix("vb_").removesuffix("c"))
        time = model[:, 0] * 1e6 - PERIOD_US
        last = time >= 0
        color = "tab:red" if temp == trip else "tab:blue"
        axes[0].plot(time[last], model[last, column], color=color, linestyle=":", label=f"model, {temp} C")
    axes[0].set_ylabel("VB (V)")
    axes[1].set_ylabel("V")
    axes[2].set_ylabel("HOTR (V)")
    axes[2].set_xlabel("time from the second CLK edge (us)")
    axes[0].set_title(f"Second period near the trip ({trip} C), {label(folder)}", fontsize=9)
    for axis in axes:
        axis.legend(fontsize=6, loc="upper right")
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def yields(out, folders):
    fig, axis = plt.subplots(figsize=(5.0, 3.2), dpi=110)
    bins = np.arange(60.5, 105.5, 1.0)
    for folder in folders:
        found = figures(folder)
        trips = np.loadtxt(Path(folder) / "yield_trips.txt", ndmin=1)
        share = need(found, "trim_yield_pct", folder)
        axis.hist(trips, bins=bins, histtype="step", label=f"{label(folder)}: {len(trips)} chips, {share:.1f}% in 80 to 90 C")
    axis.axvspan(80, 90, color="tab:green", alpha=0.1)
    axis.set_xlabel("trimmed trip (C)")
    axis.set_ylabel("model chips")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def main(argv):
    if len(argv) < 4 or argv[1] not in ("bistability", "period", "yield"):
        print(__doc__, file=sys.stderr)
        return 2
    kind, out, folders = argv[1], argv[2], argv[3:]
    if kind == "yield":
        yields(out, folders)
    elif len(folders) != 1:
        print(f"{kind} takes one run folder", file=sys.stderr)
        return 2
    elif kind == "bistability":
        bistability(out, folders[0])
    else:
        period(out, folders[0])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
