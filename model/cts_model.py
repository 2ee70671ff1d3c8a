"""Real-number model of the critical temperature switch: VB against temperature, code and time."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gen_core  # noqa: E402

BOLTZMANN_Q = 8.617333e-5     # k/q, V/K
KELVIN = 273.15
SOAK_C = 85.0

# K array as scripts/gen_core.py types it: M6 units over the M5 units that are on, group n on while
# CODEn is low; an array unit carries UNIT_SERIES / ARRAY_UNIT_SERIES of a base unit
M6_UNITS = gen_core.M6_DEVICES * gen_core.M6_FINGERS
M5_BASE_UNITS = gen_core.BASE_UNITS
ARRAY_UNIT_WEIGHT = gen_core.UNIT_SERIES / gen_core.ARRAY_UNIT_SERIES
GROUP_UNITS = (1, 2, 4, 8)


# Eq. 10 and the chip law

def k_ratio(code, unit_weights=None):
    """K of a code: M6 over M5, in units. unit_weights holds the 15 array units' own sizes."""
    if not 0 <= code <= 15:
        raise ValueError(f"code {code} out of range")
    weights = np.ones(15) if unit_weights is None else np.asarray(unit_weights, float)
    if weights.shape != (15,):
        raise ValueError("the array has 15 units")
    on, first = 0.0, 0
    for bit, units in enumerate(GROUP_UNITS):
        if not (code >> bit) & 1:
            on += weights[first:first + units].sum()
        first += units
    return M6_UNITS / (M5_BASE_UNITS + ARRAY_UNIT_WEIGHT * on)


def critical_temperature_c(k, vth0, eta, kappa, multiplier):
    """Eq. 10: the temperature at which points A and B meet."""
    x = 2 * multiplier * eta ** 2 / (eta - 1) * math.log(k)
    if x <= 0:
        raise ValueError(f"K = {k} gives no critical temperature")
    return vth0 / (2 * eta * BOLTZMANN_Q * (1 - math.log(x)) + kappa) - KELVIN


# Effective Eq. 10 parameters of the typical chip: they put codes 0, 8 and 15 within 0.5 C of the
# model bench's reset-and-sample trips at tt (66, 79 and 92 C, dev run of 2026-12-25 on the guarded
# core). The guarded core's K spans only ln 1.45, so the fit takes a high eta; the figures only shape
# the chips that test the trim logic, and the model bench takes its own from block simulations.
TYPICAL = {"vth0": 0.225, "eta": 1.75, "kappa": 5.0e-4, "multiplier": 0.0864}


def chip_trips(rng, vth0_sigma=0.012, unit_sigma=0.05, **overrides):
    """One model chip: the trip of each code, from Eq. 10 with its Vth0 and its array units drawn.
    vth0_sigma is relative and spans corners and mismatch (0.012 is about 4 C); unit_sigma is each
    unit's relative size error, which can reverse a step."""
    params = dict(TYPICAL, **overrides)
    params["vth0"] *= 1 + vth0_sigma * rng.standard_normal()
    weights = 1 + unit_sigma * rng.standard_normal(15)
    return [critical_temperature_c(k_ratio(code, weights), **params) for code in range(16)]


def draw_chips(count, seed, **law):
    rng = np.random.default_rng(seed)
    return [chip_trips(rng, **law) for _ in range(count)]


# trim rules

def exhaustive_code(hot_by_code):
    """The highest code still reading hot at the soak, or code 0 if none does."""
    hot = [code for code, reads in enumerate(hot_by_code) if reads]
    return max(hot) if hot else 0


def search_code(reads_hot):
    """cts_trim's successive approximation: from the top bit down, a bit is kept if its trial reads hot."""
    code = 0
    for bit in (8, 4, 2, 1):
        if reads_hot(code | bit):
            code |= bit
    return code


# Fig. 2: the loop's transfer curves, from forced-VB sweeps of the core

class Curves:
    """I1 (the M3/M5 stack) and I2 (into VB from M1) against VB on one grid, at each temperature of
    a grid, with VP. The net current into VB is I2 - I1: negative between the collapsed state and
    B and above A, positive between B and A."""

    def __init__(self, temps, vb, i1, i2, vp):
        self.temps = np.asarray(temps, float)
        self.vb = np.asarray(vb, float)
        self.i1, self.i2, self.vp = (np.asarray(table, float) for table in (i1, i2, vp))
        shape = (len(self.temps), len(self.vb))
        if any(table.shape != shape for table in (self.i1, self.i2, self.vp)):
            raise ValueError(f"transfer curves are not {shape}")
        if len(self.temps) > 1 and np.any(np.diff(self.temps) <= 0):
            raise ValueError("temperatures must rise")
        if np.any(np.diff(self.vb) <= 0):
            raise ValueError("VB must rise")
        if not all(np.all(np.isfinite(table)) for table in (self.temps, self.vb, self.i1, self.i2, self.vp)):
            raise ValueError("a transfer curve holds a value that is not a number")
        if np.any(self.i1 <= 0) or np.any(self.i2 <= 0):
            raise ValueError("a branch current is not positive")

    def at(self, temp):
        """The curves at one temperature: currents interpolated in log, since they are exponential in T."""
        if not self.temps[0] <= temp <= self.temps[-1]:
            raise ValueError(f"{temp} C is outside the curves' {self.temps[0]} to {self.temps[-1]} C")
        upper = min(int(np.searchsorted(self.temps, temp)), len(self.temps) - 1)
        lower = max(upper - 1, 0)
        share = 0.0 if upper == lower else (temp - self.temps[lower]) / (self.temps[upper] - self.temps[lower])

        def blend(table, log=False):
            low, high = (np.log(table[lower]), np.log(table[upper])) if log else (table[lower], table[upper])
            mixed = low + share * (high - low)
            return np.exp(mixed) if log else mixed

        return blend(self.i1, True), blend(self.i2, True), blend(self.vp)


def crossings(vb, net):
    """Points B (net current rising through zero) and A (falling through zero) on the VB grid."""
    # a zero on the grid counts as positive, so that it is found once
    sign = np.where(np.asarray(net) >= 0, 1, -1)
    points_b, points_a = [], []
    for index in np.nonzero(sign[:-1] * sign[1:] < 0)[0]:
        volts = vb[index] - net[index] * (vb[index + 1] - vb[index]) / (net[index + 1] - net[index])
        (points_b if net[index] < 0 else points_a).append(float(volts))
    return points_b, points_a


# The loop counts as alive where it carries more than COLLAPSED_FACTOR times its current at the top of
# the curves, where it must have collapsed: hot, leakage holds a collapsed state a little above 0 V
# (the transistor benches read the fold the same way).
COLLAPSED_FACTOR = 2


# Point A lies 0.3 V or more above the collapsed loop. At ss_cold a DC sweep near 0 V once split the
# collapsed loop into two stable points at 9 and 22 mV, both under 0.1 nA, with an unstable one
# between (planted K-array fault, CI run of 1af1281): stable points within COLLAPSED_SPAN_V of the
# lowest are one collapsed state.
COLLAPSED_SPAN_V = 0.05


def merge_collapsed(points_b, points):
    """Stable points (VB, current) within COLLAPSED_SPAN_V of the lowest taken as one, the one that
    carries most, and the unstable points among them dropped."""
    if len(points) < 2:
        return points_b, points
    lowest = min(volts for volts, _ in points)
    near = [point for point in points if point[0] - lowest <= COLLAPSED_SPAN_V]
    if len(near) < 2:
        return points_b, points
    top = max(volts for volts, _ in near)
    kept = max(near, key=lambda point: point[1])
    return ([volts for volts in points_b if volts > top],
            sorted([kept] + [point for point in points if point[0] - lowest > COLLAPSED_SPAN_V]))


def stable_points(curves, temp):
    """Falling crossings of the net current, with the loop current at each; unstable crossings first."""
    i1, i2, _ = curves.at(temp)
    points_b, points_a = crossings(curves.vb, i2 - i1)
    return merge_collapsed(points_b, [(volts, float(np.interp(volts, curves.vb, i1))) for volts in points_a])


def collapsed_current(curves):
    _, points = stable_points(curves, curves.temps[-1])
    if len(points) != 1:
        raise ValueError(f"{len(points)} stable points at {curves.temps[-1]} C, not one collapsed state")
    return points[0][1]


def operating_points(curves, temp):
    """Point A (stable, alive) and point B (unstable, below A) at a temperature, or None for each that
    does not exist. Cold, B can merge with the collapsed state, and the loop starts by itself."""
    points_b, points = stable_points(curves, temp)
    limit = COLLAPSED_FACTOR * collapsed_current(curves)
    alive = [volts for volts, current in points if current > limit]
    point_a = max(alive) if alive else None
    below_a = [volts for volts in points_b if point_a is not None and volts < point_a]
    return point_a, (max(below_a) if below_a else None)


def collapsed_point(curves, temp, absent=0.0):
    """The collapsed loop's VB: its stable point below the alive current, else absent (cold, where
    the loop starts by itself, the state does not exist)."""
    _, points = stable_points(curves, temp)
    limit = COLLAPSED_FACTOR * collapsed_current(curves)
    low = [volts for volts, current in points if current <= limit]
    return min(low) if low else absent


def dc_fold(curves, step=0.05):
    """The least temperature without point A, bisected to step: the fold lies within step below it.
    The curves' temperatures are scanned upward for the first without point A, and only that
    interval is bisected: a stray stable point above the fold (a leakage-held crossing at low VB,
    seen at ss_cold and 1.08 V) must not move the fold up."""
    temps = list(curves.temps)
    if operating_points(curves, temps[0])[0] is None:
        raise ValueError(f"no point A at {temps[0]} C")
    gone = next((index for index, temp in enumerate(temps) if operating_points(curves, temp)[0] is None), None)
    if gone is None:
        raise ValueError(f"point A still exists at {temps[-1]} C")
    low, high = temps[gone - 1], temps[gone]
    while high - low > step:
        middle = (low + high) / 2
        if operating_points(curves, middle)[0] is None:
            high = middle
        else:
            low = middle
    return high


# reset, settle and sample

class Period:
    """The timing of one clock period and the charge paths into VB outside the loop: the reset current
    during the RST pulse (a current source, well inside its compliance), and the effective capacitance
    of VB with VN riding on it."""

    def __init__(self, period_us, reset_start_us, reset_us, reset_current, cap_vb, cap):
        self.period = period_us * 1e-6
        self.reset_start = reset_start_us * 1e-6
        self.reset_end = (reset_start_us + reset_us) * 1e-6
        self.reset_current = float(reset_current)
        self.cap_vb, self.cap = np.asarray(cap_vb, float), np.asarray(cap, float)
        if not 0 <= self.reset_start < self.reset_end < self.period:
            raise ValueError("the reset pulse must lie inside the period")
        if not self.reset_current > 0:
            raise ValueError("the reset drives no current into VB")
        if not (np.all(np.isfinite(self.cap)) and np.all(np.isfinite(self.cap_vb)) and math.isfinite(self.reset_current)):
            raise ValueError("the period holds a value that is not a number")
        if np.any(self.cap <= 0):
            raise ValueError("a capacitance is not positive")


def settle(curves, period, temps, start_vb, periods=2, step_us=0.05, trace=None):
    """VB through reset and settle, at every temperature at once; returns VB at the end of the last sample.

    C dVB/dt = I2 - I1 + Ireset, integrated by Heun's method on a fixed step. Above the fold the
    net current stays small near the lost point A, so VB lingers there before it collapses.
    A list given as trace gets (time, VB) every microsecond.
    """
    temps = np.atleast_1d(np.asarray(temps, float))
    tables = [curves.at(temp) for temp in temps]
    net = np.array([i2 - i1 for i1, i2, _ in tables])
    rows = np.arange(len(temps))
    grid = curves.vb
    vb = np.broadcast_to(np.asarray(start_vb, float), temps.shape).copy()
    step = step_us * 1e-6

    per_period = int(round(period.period / step))
    reset = range(int(round(period.reset_start / step)), int(round(period.reset_end / step)))

    # C is held at its end values outside the ramp's range (below 0.1 V only the collapsed loop)
    def slope(volts, pumped):
        if np.any(volts > grid[-1]):
            raise ValueError(f"VB reached {float(np.max(volts)):.3f} V, above the curves' {grid[-1]:.3f} V")
        place = np.clip((volts - grid[0]) / (grid[1] - grid[0]), 0, len(grid) - 1.000001)
        index = place.astype(int)
        share = place - index
        current = net[rows, index] * (1 - share) + net[rows, index + 1] * share
        if pumped:
            current = current + period.reset_current
        return current / np.interp(volts, period.cap_vb, period.cap)

    # the last sample holds VCMP until SMP ends, a few ns before RST starts
    for count in range(periods * per_period + reset.start):
        pumped = count % per_period in reset
        first = slope(vb, pumped)
        guess = np.maximum(vb + step * first, 0.0)
        vb = np.maximum(vb + step * (first + slope(guess, pumped)) / 2, 0.0)
        if trace is not None and (count + 1) % int(round(1e-6 / step)) == 0:
            trace.append(((count + 1) * step, vb.copy()))
    return vb


def reads_hot(curves, period, temps, vp_threshold, start_vb, periods=2):
    """HOTR after the last sample: the copies of M2 read hot while VP lies above the comparator's
    threshold, that is while the loop current is below the sink."""
    temps = np.atleast_1d(np.asarray(temps, float))
    vb = settle(curves, period, temps, start_vb, periods)
    vp = np.array([np.interp(volts, curves.vb, curves.at(temp)[2]) for volts, temp in zip(vb, temps)])
    return vp > np.asarray(vp_threshold, float), vb


def start_points(curves, temps):
    """Where the transistor run starts each temperature: point A where it exists, else collapsed."""
    starts = []
    for temp in np.atleast_1d(temps):
        point_a, _ = operating_points(curves, temp)
        starts.append(point_a if point_a is not None else collapsed_point(curves, temp))
    return np.array(starts)


def model_trip(curves, period, vp_threshold, temps):
    """The least temperature of temps (rising, 1 C apart) that reads hot after reset and sample,
    or None if none does. It fails where the lowest reads hot, since the trip may lie below it, and
    where a run reads cool above a hot one, since the trip must be one edge."""
    temps = np.asarray(temps, float)
    hot, _ = reads_hot(curves, period, temps, vp_threshold(temps), start_points(curves, temps))
    if not hot.any():
        return None
    first = int(np.argmax(hot))
    if first == 0:
        raise ValueError(f"the model reads hot at {temps[0]} C, the bottom of its range")
    if not hot[first:].all():
        raise ValueError(f"the model reads cool at {temps[first:][~hot[first:]][0]} C above a hot {temps[first]} C")
    return float(temps[first])
