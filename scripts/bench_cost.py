#!/usr/bin/env python3
"""Run count and CPU time of each bench of a signoff run, from the run folders it leaves.

Command benches (benches/macro.py) print runs and cpu_s, the CPU time of their ngspice children.
Deck benches are one ngspice run per folder and print no CPU time, so for them the wall time from
the start of the deck to its log's last write is given instead, marked as such. The planted faults'
runs (faults/NAME/run/spec) are counted too, a row each, since CI pays for them as well.
"""

import re
import sys
from pathlib import Path

BUDGET_CORE_HOURS = 3.3
FIGURE = re.compile(r"^\s*(runs|retries|cpu_s)\s*=\s*([0-9.]+)\s*$", re.M)


def command_cost(folder):
    """(runs, retries, cpu seconds, wall seconds) from a command bench's log, the last 0 as its CPU
    time is counted; None where the bench printed none."""
    log = folder / "command.log"
    if not log.exists():
        return None
    found = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
    if "runs" not in found or "cpu_s" not in found:
        return None
    return int(found["runs"]), int(found.get("retries", 0)), found["cpu_s"], 0.0


def deck_wall(folder):
    start, log = folder / "run.log.cmd", folder / "run.log"
    if not start.exists() or not log.exists():
        return None
    return max(0.0, log.stat().st_mtime - start.stat().st_mtime)


def bench_costs(spec):
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = retries = 0
        cpu = wall = 0.0
        kind = None
        missing = []
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            if (folder / "command.log.cmd").exists():
                kind, cost = "command", command_cost(folder)
            elif (folder / "run.log.cmd").exists():
                seconds = deck_wall(folder)
                kind, cost = "deck", None if seconds is None else (1, 0, 0.0, seconds)
            else:
                continue
            if cost is None:
                missing.append(folder.name)
                continue
            runs += cost[0]
            retries += cost[1]
            cpu += cost[2]
            wall += cost[3]
        rows.append((bench.name, kind, runs, retries, cpu, wall, missing))
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: bench_cost.py build/signoff/NAME", file=sys.stderr)
        return 2
    spec = Path(argv[1]) / "spec"
    if not spec.is_dir():
        print(f"bench_cost.py: no bench folders in {spec}", file=sys.stderr)
        return 1
    rows = bench_costs(spec)
    faults = Path(argv[1]) / "faults"
    for fault in sorted(path for path in faults.iterdir() if path.is_dir()) if faults.is_dir() else []:
        runs = fault / "run" / "spec"
        if runs.is_dir():
            rows += [(f"{fault.name}/{row[0]}", *row[1:]) for row in bench_costs(runs)]
    width = max(12, *(len(row[0]) for row in rows))
    print(f"{'bench':<{width}} {'ngspice runs':>12} {'reruns':>7} {'time':>14}")
    for name, kind, runs, retries, cpu, wall, missing in rows:
        time = f"{cpu:9.0f} s CPU" if kind == "command" else f"{wall:8.0f} s wall"
        print(f"{name:<{width}} {runs:>12} {retries:>7} {time:>14}")
        for folder in missing:
            print(f"{'':<{width}} {folder}: no run count or time printed (it runs no ngspice, or it stopped early)")
    total_cpu = sum(row[4] for row in rows)
    total_wall = sum(row[5] for row in rows)
    print(f"{'all':<{width}} {sum(row[2] for row in rows):>12} {sum(row[3] for row in rows):>7} "
          f"{total_cpu:9.0f} s CPU in command benches, {total_wall:.0f} s wall in deck benches")
    print(f"{'':<{width}} {(total_cpu + total_wall) / 3600:.2f} core-hours in all, against a budget of "
          f"{BUDGET_CORE_HOURS} (two cores within CI's 120 minutes, with room for the rest)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
