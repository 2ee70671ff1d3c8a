#!/usr/bin/env python3
"""Trim logic in Icarus: cts_trim around model chips (bench), unknown outputs after reset (reset)."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import cts_model  # noqa: E402
import logic_chips  # noqa: E402

RTL = ROOT / "rtl" / "cts_trim.sv"
CHIPS_TB = ROOT / "rtl" / "tb" / "cts_trim_chips_tb.sv"
RESET_TB = ROOT / "rtl" / "tb" / "cts_trim_reset_tb.sv"

# Drawn chips: the Vth0 spread of 0.05 (about 17 C) reaches past both ends of the code range, so some
# chips read hot at every code and some at none; a unit error of 0.15 reverses a carry step in about
# one chip in thirty. A model code trips at or above every code whose bits it holds, so the search
# finds the full sweep's code on every drawn chip, reversed carries too; search_misses counts typed ones.
SEED = 8585
DRAWN = 400
LAW = {"vth0_sigma": 0.05, "unit_sigma": 0.15}
POWERUP_C = 75.0

# the testbench's own limit on the number of chips
MAX_CHIPS = 4096
# code failures printed; logic_code_failures.txt holds them all
SHOWN = 20

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
RESULT = re.compile(r"^result\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
RUNS = (1, 2, 3)


class BenchError(RuntimeError):
    pass


# chips

def checked_trips(name, trips):
    """A chip's 16 trips as floats; anything else fails."""
    try:
        trips = [float(trip) for trip in trips]
    except (TypeError, ValueError) as error:
        raise BenchError(f"chip {name}: {error}") from None
    if len(trips) != 16 or not all(math.isfinite(trip) for trip in trips):
        raise BenchError(f"chip {name}: needs 16 finite trips, has {trips}")
    return trips


def hot_word(trips, temp):
    """Bit c set where code c reads hot at temp."""
    return sum(1 << code for code, trip in enumerate(trips) if temp >= trip)


class Chip:
    def __init__(self, name, trips):
        self.name = name
        self.trips = checked_trips(name, trips)
        hot = [cts_model.SOAK_C >= trip for trip in self.trips]
        self.exhaustive = cts_model.exhaustive_code(hot)
        self.search = cts_model.search_code(lambda code: hot[code])
        self.positive = all(high > low for low, high in zip(self.trips, self.trips[1:]))
        self.all_hot = all(hot)
        self.none_hot = not any(hot)

    def line(self, index):
        """The testbench's four words: hot at 85 C, hot at 75 C, code_in while busy and while idle.
        The codes offered differ from the search's, so that a load shows."""
        busy_code = 15 - self.search
        idle_code = (self.search + 1 + index % 15) % 16
        return (f"{hot_word(self.trips, cts_model.SOAK_C):04x} {hot_word(self.trips, POWERUP_C):04x} "
                f"{busy_code:x} {idle_code:x}  // {self.name}\n")


def search_miss(search, exhaustive):
    """The search more than one code from the full sweep: a reversed step, not a logic failure."""
    return abs(search - exhaustive) > 1


def code_fails(code, chip):
    """The logic's code against the search rule on the chip's own pattern, and the full sweep where
    every step is positive."""
    return code is None or code != chip.search or (chip.positive and code != chip.exhaustive)


def all_chips():
    drawn = [Chip(f"drawn_{index}", trips) for index, trips in
             enumerate(cts_model.draw_chips(DRAWN, SEED, **LAW))]
    if not any(chip.all_hot for chip in drawn) or not any(chip.none_hot for chip in drawn):
        raise BenchError("the drawn chips need one that reads hot at every code and one at none")
    return drawn + [Chip(name, trips) for name, trips in logic_chips.CASES.items()]


# testbench output

def parse_figures(text, wanted):
    """The last 'name = integer' of each wanted name; a missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1] in wanted:
            try:
                found[match[1]] = int(match[2])
            except ValueError:
                raise BenchError(f"{match[1]} is not a count: {match[2]}") from None
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"no value printed for {', '.join(missing)}")
    return found


def parse_results(text, count):
    """The code of each search, by chip and run. A garbled, repeated or stray result fails."""
    results = {}
    for line in text.splitlines():
        if not line.startswith("result"):
            continue
        match = RESULT.match(line)
        try:
            chip, run, code = (int(match[field]) for field in (1, 2, 3)) if match else (None,) * 3
        except ValueError:
            chip = None
        if chip is None or not 0 <= chip < count or run not in RUNS or not 0 <= code <= 15:
            raise BenchError(f"garbled result: {line!r}")
        if (chip, run) in results:
            raise BenchError(f"result repeated: {line!r}")
        results[chip, run] = code
    return results


# runs

def run(command, folder, log):
    # the testbenches bound their own simulated time, so no wall-clock limit is set here
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exit code {done.returncode}; see {folder / log}")
    return text


def simulate(folder, testbench, name, plusargs=()):
    run(["iverilog", "-g2012", "-Wall", "-I", str(testbench.parent), "-o", f"{name}.vvp", str(RTL), str(testbench)],
        folder, f"{name}_build.log")
    return run(["vvp", "-n", f"{name}.vvp", *plusargs], folder, f"{name}.log")


def bench_logic(folder):
    chips = all_chips()
    if len(chips) > MAX_CHIPS:
        raise BenchError(f"{len(chips)} chips, the testbench holds {MAX_CHIPS}")
    (folder / "logic_chips.hex").write_text("".join(chip.line(index) for index, chip in enumerate(chips)))
    text = simulate(folder, CHIPS_TB, "logic_bench", ["+chips=logic_chips.hex", f"+count={len(chips)}"])
    figures = parse_figures(text, ["chips_run", "tb_failures"])
    if figures["chips_run"] != len(chips):
        raise BenchError(f"the testbench ran {figures['chips_run']} chips of {len(chips)}")
    results = parse_results(text, len(chips))
    misses = [f"FAIL {chip.name} search {search}: code {results.get((index, search))}, "
              f"search rule {chip.search}, full sweep {chip.exhaustive}\n"
              for index, chip in enumerate(chips) for search in RUNS
              if code_fails(results.get((index, search)), chip)]
    (folder / "logic_code_failures.txt").write_text("".join(misses))
    print("".join(misses[:SHOWN]), end="")
    return {
        "chips": len(chips),
        "searches": len(results),
        "all_hot_chips": sum(chip.all_hot for chip in chips),
        "none_hot_chips": sum(chip.none_hot for chip in chips),
        "powerup_cool_chips": sum(chip.trips[15] > POWERUP_C for chip in chips),
        "reversed_chips": sum(not chip.positive for chip in chips),
        "search_misses": sum(search_miss(chip.search, chip.exhaustive) for chip in chips),
        "protocol_failures": figures["tb_failures"],
        "code_failures": len(misses),
        "failures": figures["tb_failures"] + len(misses),
    }


def bench_reset(folder):
    text = simulate(folder, RESET_TB, "logic_reset")
    figures = parse_figures(text, ["edges", "unknown_outputs"])
    if figures["edges"] < 1:
        raise BenchError("the reset test checked no edge")
    return figures


BENCHES = {"bench": bench_logic, "reset": bench_reset}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: logic.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    if "SIGNOFF_DIR" not in os.environ:
        print("logic.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        figures = BENCHES[argv[1]](folder)
    except BenchError as error:
        print(f"logic.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
