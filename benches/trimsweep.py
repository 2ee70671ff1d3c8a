#!/usr/bin/env python3
"""Trim sweep: each code's DC fold and its reset-and-sample trip on the real-number model, with the
transistors' trip at codes 0, 7, 8 and 15 at a nominal corner."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import cts_model  # noqa: E402
import macro  # noqa: E402
import model  # noqa: E402
from macro import PERIOD_US, SimulationError, trip_in_range  # noqa: E402

CODES = tuple(range(16))
# on transistors too at a nominal corner; the model's codes in a mismatch sample
CHECKED = (0, 7, 8, 15)
# ends = 1: the span's ends alone
ENDS = (0, 15)
CARRY = (7, 8)

# The curves lie on a 2.5 C lattice, only about each code's fold and trip: a window grows one
# lattice point at a time until it brackets them, within LOWEST_C to HIGHEST_C. On the model bench's
# 5 C grid the interpolation between grid points moved one code's edge by 0.7 C at ss_cold (code 6,
# 89.9 C against 89.2 C on 2.5 C and on 1.25 C lattices; dev run of 2026-12-25).
LATTICE_C = 2.5
LOWEST_C, HIGHEST_C = -40.0, 150.0
# First guesses, for the first code; later codes are guessed from those done. Code 0 folds at 60 to
# 64 C and code 15 at 86 to 90 C (trim sweep, CI run of dbc0f51), and with five readout copies the
# model's trip lies 6.5 to 6.8 C above the fold (ff_hot, run of 2026-12-26). A guess off by 20 C
# cost 20 of a sample's 29 decks, one lattice point a deck.
FOLD_GUESS_C, OFFSET_GUESS_C, STEP_GUESS_C = 61.0, 6.6, 1.8
# The comparator's threshold moves 0.7 mV a degree and bends by 0.04 mV over 5 C (tt), within 0.2 mV
# of a straight line over 20 C; the whole deck takes 8 s a temperature.
THRESHOLD_C = 20.0

# Point A carries 20 nA or more (row loop_floor), the collapsed loop well under 1 nA (0.4 nA at 110 C, tt)
ALIVE_A = 3e-9

# model edges: bisected within the 1 C trip, finer at the carry so that a small step is not read as 0
EDGE_STEP_C, CARRY_STEP_C = 0.05, 0.006

# C of VB is read at codes 0, 7, 8 and 15, at the expected trip, and again where the trip lands further
# away. It moves 15% from code 0 to 15 and 0.3% from 69 to 73 C (code 0, tt; dev runs of 2026-12-25).
RAMP_RETRY_C = 8.0

# RST ends 6 us after the start at tt (CLK at 1 us, 2.3 us on, 2.5 us wide), 2.8 us wide at ss_cold
RESET_STOP_US = 9

# the transistors' search range; only its ends are checked
TRIP_LOW, TRIP_HIGH = -40, 150


def lattice_floor(temp):
    return LATTICE_C * math.floor(temp / LATTICE_C + 1e-9)


def lattice(low, high):
    """Lattice temperatures from low to high, both on it."""
    return [float(temp) for temp in np.arange(low, high + LATTICE_C / 2, LATTICE_C)]


def fold_side(below, above):
    """Where a fold lies against two lattice points, from their stable points (VB, loop current):
    0 between them, 1 above, -1 below. A lone point above two is the collapsed loop if it carries
    less than their geometric mean; a lone point at each is point A of a loop that starts by itself
    (cold) if it carries more than ALIVE_A, else the collapsed loop."""
    below, above = cts_model.merge_collapsed([], below)[1], cts_model.merge_collapsed([], above)[1]
    if not below or not above:
        raise SimulationError("a lattice point without a stable point")
    if len(above) > 1:
        return 1
    if len(below) > 1:
        currents = [current for _, current in below]
        return 0 if above[0][1] < math.sqrt(min(currents) * max(currents)) else 1
    return 1 if above[0][1] > ALIVE_A else -1


def interpolated(read, code):
    """C against VB for a code, linear in code between the nearest codes read below and above it, or
    the nearest read on one side. K moves smoothly with the code (15 - code array units in), and
    dVN/dVB with it."""
    if not read:
        raise SimulationError("no capacitance read")
    lower = [other for other in read if other <= code]
    upper = [other for other in read if other >= code]
    below = max(lower) if lower else min(upper)
    above = min(upper) if upper else max(lower)
    (grid, low), (other, high) = read[below], read[above]
    if not np.array_equal(grid, other):
        raise SimulationError("the capacitance grids differ")
    share = 0.0 if above == below else (code - below) / (above - below)
    return grid, low + share * (high - low)


def grid_edge(reads_hot, low, high, step):
    """The least temperature of the grid low + n step (n = 1, 2, ...; high the last) that reads hot,
    by bisection, with low read cool and high hot beforehand."""
    if not high > low or not step > 0:
        raise ValueError(f"no grid to bisect: ({low}, {high}] by {step}")
    count = math.ceil((high - low) / step - 1e-9)

    def temp(index):
        return min(round(low + index * step, 9), high)

    cool, hot = 0, count
    while hot - cool > 1:
        middle = (cool + hot) // 2
        if reads_hot(temp(middle)):
            hot = middle
        else:
            cool = middle
    return temp(hot)


def first_hot(temps, hot):
    """The first temperature that reads hot, or None; a cool one above it fails, as the trip must be
    one edge."""
    hot = [bool(value) for value in hot]
    if len(hot) != len(temps):
        raise ValueError("a reading for each temperature")
    if not any(hot):
        return None
    first = hot.index(True)
    if not all(hot[first:]):
        raise SimulationError(f"reads cool at {temps[first + hot[first:].index(False)]} C above a hot {temps[first]} C")
    return temps[first]


def steps(trips):
    """Each step between adjacent codes among those given, as (lower code, step)."""
    codes = sorted(trips)
    return [(code, trips[code + 1] - trips[code]) for code in codes if code + 1 in trips]


def guess(known, code, default, step=0.0):
    """A figure of a code from the codes known: straight in ln K through the two nearest, or the
    nearest plus step a code, or the default."""
    if not known:
        return default
    near = sorted(known, key=lambda other: (abs(other - code), other))
    if len(near) == 1:
        return known[near[0]] + step * (code - near[0])
    first, second = near[:2]
    logs = {each: math.log(cts_model.k_ratio(each)) for each in (first, second, code)}
    return known[first] + (known[second] - known[first]) * (logs[code] - logs[first]) / (logs[second] - logs[first])


def figures(folds, edges, grid_trips, transistors):
    """The bench's figures as (name, value, source). folds and edges (the model's, on its fine grid)
    and grid_trips (the model's on the 1 C grid) hold the codes run; transistors holds the codes also
    run on transistors, or nothing in a sample. The span comes from the transistors where they ran,
    steps and the middle code from the model."""
    if not edges or set(edges) != set(folds) or set(edges) != set(grid_trips):
        raise SimulationError("a fold, an edge and a 1 C trip for each code")
    if not set(transistors) <= set(edges):
        raise SimulationError("a transistor trip for a code the model has not run")
    for table in (folds, edges, grid_trips, transistors):
        for code, value in table.items():
            if value is None or not math.isfinite(value):
                raise SimulationError(f"no figure for code {code}")
    rows = []
    for code in sorted(edges):
        rows.append((f"fold_code{code}_c", folds[code], "DC fold, model"))
        rows.append((f"model_code{code}_c", edges[code], "model"))
        if code in transistors:
            rows.append((f"transistor_code{code}_c", transistors[code], "transistors, 1 C grid"))
            rows.append((f"model_error_code{code}_c", transistors[code] - grid_trips[code],
                         f"transistors less the model's {grid_trips[code]:.0f} C on the 1 C grid"))
    span, source = (transistors, "transistors") if transistors else (edges, "model")
    low = min(span, key=lambda code: (span[code], code))
    high = max(span, key=lambda code: (span[code], -code))
    rows.append(("low_code_c", span[low], f"{source}, code {low}"))
    rows.append(("high_code_c", span[high], f"{source}, code {high}"))
    for end in ENDS:
        if end in span:
            rows.append((f"code{end}_c", span[end], source))
    adjacent = steps(edges)
    if adjacent:
        largest = max(adjacent, key=lambda item: (abs(item[1]), -item[0]))
        least = min(adjacent, key=lambda item: (item[1], item[0]))
        rows.append(("max_step_c", abs(largest[1]), f"model, codes {largest[0]} to {largest[0] + 1}"))
        rows.append(("min_step_c", least[1], f"model, codes {least[0]} to {least[0] + 1}"))
    if 8 in edges:
        rows.append(("mid_code_c", edges[8], "model, code 8"))
    if transistors:
        errors = {code: transistors[code] - grid_trips[code] for code in transistors}
        worst = max(errors, key=lambda code: (abs(errors[code]), -code))
        rows.append(("model_error_c", abs(errors[worst]),
                     f"model against transistors, code {worst}, largest of codes {', '.join(map(str, sorted(errors)))}"))
    return rows


def lines(rows):
    """'name = number source' lines: signoff judges the number, and the words say where it came from."""
    out = []
    for name, value, source in rows:
        if not name.isidentifier() or not source or "=" in source:
            raise SimulationError(f"figure {name!r} with source {source!r} would not parse")
        if value is None or not math.isfinite(value):
            raise SimulationError(f"no value for {name}")
        out.append(f"{name} = {value:.3f} {source}")
    return out


class Sweep:
    """The model, fitted on windows of each code's curves. In a sample every deck holds the same
    instances in the same order (model.held: clock buffer, bias, core, sample, readout, then the
    code buffers) under the one header and seed, so each draws the same mismatch for the core; the
    comparator is read on that deck too, with VP forced, and not on the readout alone. (The core's
    delvto read alike in the curves, comparator and macro trip decks, seed 3 at tt, 2026-12-25.)"""

    def __init__(self, bench):
        self.bench = bench
        self.reset = model.reset_pulse(bench, stop_us=RESET_STOP_US)
        self.rows = {code: {} for code in CODES}
        self.vb = None
        self.thresholds = {}
        self.caps = {}
        self.read = {}
        self.decks = 0

    def curves(self, code, temps):
        """The code's curves at lattice temperatures, each simulated once."""
        temps = sorted({float(temp) for temp in temps})
        for temp in temps:
            if temp != lattice_floor(temp) or not LOWEST_C <= temp <= HIGHEST_C:
                raise SimulationError(f"{temp} C is not a lattice point from {LOWEST_C} to {HIGHEST_C} C")
        missing = [temp for temp in temps if temp not in self.rows[code]]
        if missing:
            self.decks += 1
            found = model.transfer_curves(self.bench, code, missing, f"_{code}_{self.decks}")
            if self.vb is not None and not np.array_equal(found.vb, self.vb):
                raise SimulationError("the curves' VB grids differ")
            self.vb = found.vb
            for index, temp in enumerate(missing):
                self.rows[code][temp] = (found.i1[index], found.i2[index], found.vp[index])
        tables = [np.array([self.rows[code][temp][column] for temp in temps]) for column in range(3)]
        return cts_model.Curves(temps, self.vb, *tables)

    def threshold(self, temps):
        """The comparator's threshold, read every THRESHOLD_C about each temperature."""
        temps = np.atleast_1d(np.asarray(temps, float))
        needed = {THRESHOLD_C * math.floor(temp / THRESHOLD_C + 1e-9) for temp in temps}
        needed |= {THRESHOLD_C * math.ceil(temp / THRESHOLD_C - 1e-9) for temp in temps}
        missing = sorted(temp for temp in needed if temp not in self.thresholds)
        if missing:
            self.decks += 1
            found = model.comparator_threshold(self.bench, missing, whole=True, tag=f"_{self.decks}")
            self.thresholds.update(zip(missing, (float(value) for value in found)))
        known = sorted(self.thresholds)
        return np.interp(temps, known, [self.thresholds[temp] for temp in known])

    def period(self, code, temp=None):
        """Reset and C of VB for a code: C read at the code and a temperature, or for a code not
        read, interpolated in code between the nearest codes read on either side."""
        start, width, current = self.reset
        if temp is not None:
            temp = float(round(temp))
            if (code, temp) not in self.caps:
                self.caps[code, temp] = model.capacitance(self.bench, code, tag=f"_{code}_{temp:.0f}", temp=temp,
                                                          step_us=model.RAMP_STEP_US)
            self.read[code] = self.caps[code, temp]
            cap_vb, cap = self.read[code]
        else:
            cap_vb, cap = interpolated(self.read, code)
        return cts_model.Period(PERIOD_US, start, width, current, cap_vb, cap)

    def fold(self, code, near):
        """The DC fold, bracketed by two lattice points: point A at the lower, the collapsed loop
        alone at the upper."""
        low, tried = lattice_floor(near), set()
        while LOWEST_C <= low < HIGHEST_C and low not in tried:
            tried.add(low)
            curves = self.curves(code, [low, low + LATTICE_C])
            side = fold_side(*(cts_model.stable_points(curves, temp)[1] for temp in (low, low + LATTICE_C)))
            if side == 0:
                return cts_model.dc_fold(curves)
            low += side * LATTICE_C
        raise SimulationError(f"code {code}: no DC fold found from {LOWEST_C} to {HIGHEST_C} C")

    def reads_hot(self, curves, period, temps):
        temps = np.atleast_1d(np.asarray(temps, float))
        hot, _ = cts_model.reads_hot(curves, period, temps, self.threshold(temps), cts_model.start_points(curves, temps))
        return hot

    def trip(self, code, near, period):
        """The model's trip on the 1 C grid, on curves from a lattice point below a whole degree
        that reads cool to one above the trip; returns it and those curves."""
        low = lattice_floor(near)
        high = low + LATTICE_C
        while LOWEST_C <= low and high <= HIGHEST_C:
            curves = self.curves(code, lattice(low, high))
            temps = [float(temp) for temp in range(math.ceil(low), math.floor(high) + 1)]
            try:
                hot = self.reads_hot(curves, period, temps)
            except ValueError as error:
                # the window's top still holds point A, so it cannot name the collapsed state
                if "not one collapsed state" not in str(error):
                    raise
                high += LATTICE_C
                continue
            if hot[0]:
                low -= LATTICE_C
                continue
            trip = first_hot(temps, hot)
            if trip is None:
                high += LATTICE_C
                continue
            return trip, curves
        raise SimulationError(f"code {code}: the model has no trip from {LOWEST_C} to {HIGHEST_C} C")

    def edge(self, code, near, step):
        """The model's trip of a code on the 1 C grid and its edge on a grid of step. C is read at
        codes 0, 7, 8 and 15, at the trip (again if it lands far from where C was read), and
        interpolated for the others."""
        if code in CHECKED:
            period = self.period(code, near)
            trip, curves = self.trip(code, near, period)
            if abs(trip - round(near)) > RAMP_RETRY_C:
                period = self.period(code, trip)
                trip, curves = self.trip(code, trip, period)
        else:
            period = self.period(code)
            trip, curves = self.trip(code, near, period)
        edge = grid_edge(lambda temp: bool(self.reads_hot(curves, period, [temp])[0]), trip - 1, trip, step)
        return trip, edge


def sweep(bench, ends, sample):
    """Folds, model trips and edges of the codes that a run needs; transistor trips at a nominal corner."""
    codes = ENDS if ends else (CHECKED if sample else CODES)
    # the codes whose C is read first, so that the others interpolate it
    order = sorted(codes, key=lambda code: (code not in ENDS, code not in CHECKED, code))
    model_run = Sweep(bench)
    folds, offsets, edges, grid_trips = {}, {}, {}, {}
    for code in order:
        folds[code] = model_run.fold(code, guess(folds, code, FOLD_GUESS_C, STEP_GUESS_C))
        near = folds[code] + guess(offsets, code, OFFSET_GUESS_C)
        step = CARRY_STEP_C if code in CARRY else EDGE_STEP_C
        grid_trips[code], edges[code] = model_run.edge(code, near, step)
        offsets[code] = grid_trips[code] - folds[code]
    transistors = {}
    if not sample:
        for code in (ENDS if ends else CHECKED):
            def reads_hot(temp, code=code):
                return bench.static(f"trip_{code}_{temp}", code, temp)["hot"]
            transistors[code] = trip_in_range(reads_hot, int(grid_trips[code]), TRIP_LOW, TRIP_HIGH)
    return folds, edges, grid_trips, transistors


def ends_only(text):
    """The parameter ends, as signoff gives it (1, 1.0): True for 1, False for 0 or none."""
    try:
        value = float(text or 0)
    except ValueError:
        value = None
    if value not in (0.0, 1.0):
        raise SimulationError(f"ends = {text}, not 0 or 1")
    return value == 1.0


def run(bench):
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    folds, edges, grid_trips, transistors = sweep(bench, ends_only(os.environ.get("SIGNOFF_ENDS")), sample)
    print("\n".join(lines(figures(folds, edges, grid_trips, transistors))))


BENCHES = {"sweep": run}


if __name__ == "__main__":
    sys.exit(macro.main(sys.argv, BENCHES, "trimsweep.py", (SimulationError, ValueError)))
