#!/usr/bin/env python3
"""Model bench: block simulations fit the real-number model at the corner, the model trims at the soak,
and its trip is held against the transistors' reset-and-sample trip of the same code."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import cts_model  # noqa: E402
import macro  # noqa: E402
from macro import (PERIOD_US, SOAK_C, TRIP_HIGH, TRIP_LOW, SimulationError, code_bits,  # noqa: E402
                   trip_in_range)

# forced-VB sweeps: the grid of the transfer curves
VB_STEP = 0.01
VB_MARGIN = 0.15
CURVE_LOW_C, CURVE_HIGH_C, CURVE_STEP_C = 10.0, 110.0, 5.0

# The effective capacitance comes from a slow ramp of VB up and down: at code 8 and the soak for the
# search, then again at the trimmed code and its first trip, since dVN/dVB moves with the code.
RAMP_US, RAMP_HOLD_US = 300.0, 20.0
# a 1 us step reads C within 0.1% of a 0.1 us step at tt, in a fifth of the time (dev run of 2026-12-25)
RAMP_STEP_US = 1.0

PRINTED_CODES = (0, 8, 15)

# saved for the datasheet's plots (scripts/plot_model.py)
WAVES = ("v(xdut.vb)", "v(xdut.vcmp)", "v(xdut.vhold)", "v(hotr)")

# The reset's charge at the low supply against the charge that lifts VB, with VN on it, from the
# collapsed loop to point A one degree below the trimmed code's DC fold, where the hysteresis run
# starts; the architecture budgets twice that charge.
LOW_SUPPLY = 1.08

# Yield record: chips drawn about the corner's model trips with the untrimmed mismatch sigma of
# the middle code (2.66 C, 8 samples at tt, CI run of b67c623) and a size error of each array unit,
# which is assumed, not measured.
YIELD_CHIPS, YIELD_SEED = int(os.environ.get("MODEL_YIELD_CHIPS", "200")), 1
MISMATCH_SIGMA_C, UNIT_SIGMA = 2.66, 0.05
TRIP_WINDOW = (80.0, 90.0)

# supplies as in benches/lib/macro.inc
SUPPLIES = """vsupa supa 0 {vdd}
rsupa supa vdda 10
csupa vdda 0 1n
vsupd supd 0 {vdd}
rsupd supd vdd 10
csupd vdd 0 1n
"""

# The loop with the blocks on VB and VP, CLK held low (no reset, no sample) or clocked, the code from
# the params; VB or VP is forced by a source that each deck adds
HELD = "* loop and its neighbours\n" + SUPPLIES + """vclk clks 0 CLOCK
xbclk clk clks vdd 0 sg13g2_buf_1
xdut.xbias vdda 0 xdut.pbias cts_bias
xdut.xcore vdda 0 xdut.pbias xdut.vb xdut.vn xdut.vp code0 code1 code2 code3 cts_core
xdut.xsample vdda 0 clk xdut.pbias xdut.vb xdut.vcmp xdut.vhold cts_sample
OUTPUT"""

# The readout alone, VP forced, for the comparator's threshold
READOUT = "* readout on its bias\n" + SUPPLIES + """xdut.xbias vdda 0 xdut.pbias cts_bias
xdut.xoutput vdda vdd 0 xdut.pbias xdut.vp xdut.vcmp xdut.vhold xdut.hotr cts_output
vhold xdut.vhold 0 dc 0
"""


def held(bench, clock="0", output=False):
    """The loop deck; the readout joins it only where the macro's whole VP load matters."""
    name = ("held" if clock == "0" else "clocked") + ("_output" if output else "")
    path = bench.folder / f"{name}.inc"
    line = "xdut.xoutput vdda vdd 0 xdut.pbias xdut.vp xdut.vcmp xdut.vhold hotr cts_output\n" if output else ""
    path.write_text(HELD.replace("CLOCK", clock).replace("OUTPUT", line))
    return path


def read_columns(path, count):
    """The value columns of an ngspice wrdata file (scale and value in pairs)."""
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise SimulationError(f"{path.name} holds {data.shape} values, not {count} vectors")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not a number")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def stack_top(bench):
    """The M3 devices whose drain is VB: their current is I1 of the reference's Fig. 2."""
    names = re.findall(r"(?im)^(xm3\w*)\s+vb\s", macro.subckt_body(Path(bench.netlist).read_text(), "cts_core"))
    if not names:
        raise SimulationError("cts_core has no M3 device on VB")
    return [name.lower() for name in names]


def code_params(code):
    return {f"code{bit}": value for bit, value in enumerate(code_bits(code))}


def transfer_curves(bench, code, temps, tag, vdd=None):
    """I1, I2 and VP against forced VB at each temperature, one deck."""
    vdd = bench.vdd if vdd is None else vdd
    top = vdd - VB_MARGIN
    probes = [f"@n.xdut.xcore.{name}.nsg13_lv_nmos[ids]" for name in stack_top(bench)]
    control = f"save i(vforce) v(xdut.vp) {' '.join(probes)}\n"
    for index, temp in enumerate(temps):
        control += (f"option temp={temp}\ndc vforce 0 {top:.3f} {VB_STEP}\nlet stack_i1 = {' + '.join(probes)}\n"
                    f"wrdata curve{tag}_{index}.txt i(vforce) stack_i1 v(xdut.vp)\ndestroy all\n")
    control += f"let sweeps = {len(temps)}\nprint sweeps"
    bench.simulate(f"curves{tag}", {"include": [held(bench, output=True), "code"], "initial": "vforce xdut.vb 0 dc 0",
                                    **code_params(code)}, control, ["sweeps"], vdd=vdd)
    rows = [read_columns(bench.folder / f"curve{tag}_{index}.txt", 3) for index in range(len(temps))]
    vb = rows[0][0]
    net, i1, vp = (np.array([row[1][column] for row in rows]) for column in range(3))
    # the source takes in what the loop drives into VB, so its current is I2 - I1; both are floored at
    # 1 fA for their logarithm, which only the collapsed loop near 0 V reaches
    i1 = np.maximum(i1, 1e-15)
    return cts_model.Curves(temps, vb, i1, np.maximum(i1 + net, 1e-15), vp)


def capacitance(bench, code, vdd=None, tag="", temp=SOAK_C, step_us=RAMP_STEP_US):
    """C of VB with VN riding on it: the source current of a ramp up less that of the ramp down."""
    vdd = bench.vdd if vdd is None else vdd
    top = vdd - VB_MARGIN
    t1, t2, t3 = RAMP_US, RAMP_US + RAMP_HOLD_US, 2 * RAMP_US + RAMP_HOLD_US
    source = f"vforce xdut.vb 0 pwl(0 0 {t1}u {top:.3f} {t2}u {top:.3f} {t3}u 0)"
    control = (f"save i(vforce) v(xdut.vb)\noption temp={temp}\ntran {step_us:g}u {t3}u\n"
               f"wrdata ramp{tag}.txt v(xdut.vb) i(vforce)\nlet ramps = 2\nprint ramps")
    bench.simulate(f"ramp{tag}", {"include": [held(bench, output=True), "code"], "initial": source, **code_params(code)},
                   control, ["ramps"], vdd=vdd)
    time, (volts, current) = read_columns(bench.folder / f"ramp{tag}.txt", 2)
    return ramp_capacitance(time, volts, current, top, (t1 * 1e-6, t2 * 1e-6, t3 * 1e-6))


def ramp_capacitance(time, volts, current, top, turns):
    """C against VB from a ramp up to top by turns[0], a hold to turns[1] and a ramp down to
    turns[2]: the source current going up less that coming down, over twice the slope."""
    rise_end, fall_start, fall_end = turns
    slope = top / rise_end
    rising = (time > 2e-6) & (time < rise_end - 1e-6)
    falling = (time > fall_start + 1e-6) & (time < fall_end - 2e-6)
    if rising.sum() < 2 or falling.sum() < 2:
        raise SimulationError("the ramp holds too few points")
    grid = np.arange(0.1, top - 0.05, 0.01)
    up = np.interp(grid, volts[rising], current[rising])
    down = np.interp(grid, volts[falling][::-1], current[falling][::-1])
    cap = (down - up) / (2 * slope)
    if np.any(cap <= 0):
        raise SimulationError(f"the ramp gives no positive capacitance at {grid[cap <= 0][0]:.2f} V")
    return grid, cap


def reset_pulse(bench, vdd=None, tag="", temp=SOAK_C, code=8, stop_us=12):
    """The RST pulse's start from the CLK edge, its width and its mean current into VB, read at the
    injector's switch during the first pulse after a collapsed start (as benches/phases.sp does)."""
    vdd = bench.vdd if vdd is None else vdd
    half = vdd / 2
    clock = "pulse(0 {vdd} 1u 10n 10n 49.99u 100u)"
    switch = "@n.xdut.xsample.xmt2.nsg13_lv_pmos[ids]"
    control = (f"save v(xdut.xsample.rstb) v(clk) {switch}\noption temp={temp}\ntran 10n {stop_us}u\n"
               f"meas tran clk_rise when v(clk)={half} rise=1\n"
               f"meas tran rst_fall when v(xdut.xsample.rstb)={half} fall=1\n"
               f"meas tran rst_rise when v(xdut.xsample.rstb)={half} rise=1\n"
               f"meas tran charge integ {switch} from=$&rst_fall to=$&rst_rise\n")
    found = bench.simulate(f"reset{tag}", {"include": [held(bench, clock, output=True), "code"],
                                            "initial": ".ic v(xdut.vb)=0 v(xdut.vn)=0", **code_params(code)},
                           control, ["clk_rise", "rst_fall", "rst_rise", "charge"], vdd=vdd)
    return pulse_figures(found)


def pulse_figures(found):
    """Start after the CLK edge (us), width (us) and mean current (A) of the RST pulse."""
    width = found["rst_rise"] - found["rst_fall"]
    start = found["rst_fall"] - found["clk_rise"]
    if not 0 < width < 10e-6 or not 0 < start < 10e-6:
        raise SimulationError(f"RST starts {start * 1e6:.2f} us after CLK and lasts {width * 1e6:.2f} us")
    # the switch's drain current reads negative, as its drain is on VB
    return start * 1e6, width * 1e6, abs(found["charge"]) / width


def comparator_threshold(bench, temps, whole=False, tag=""):
    """VP at which VCMP crosses half the supply: above it the copies of M2 lose to the sink. Whole, the
    deck holds the loop's deck with VP forced, so that a mismatch sample draws as in the curves."""
    half = bench.vdd / 2
    # a 5 mV sweep finds the crossing, and a 0.2 mV sweep about it reads it; the whole deck, ten times
    # the devices, takes 20 mV, 1 mV and 0.2 mV sweeps
    stages = [(0.02, 0.025), (0.001, 0.0015), (0.0002, None)] if whole else [(0.005, 0.006), (0.0002, None)]
    control = "save v(xdut.vcmp)\n"
    for index, temp in enumerate(temps):
        control += f"option temp={temp}\nlet low = {bench.vdd - 0.8:.3f}\nlet high = {bench.vdd:.3f}\n"
        for stage, (step, span) in enumerate(stages):
            name = f"vp_th{index}" if span is None else f"coarse{index}_{stage}"
            control += f"dc vforcep $&low $&high {step}\nmeas dc {name} when v(xdut.vcmp)={half} cross=1\n"
            if span is not None:
                control += f"let low = {name} - {span}\nlet high = {name} + {span}\n"
    wanted = [f"vp_th{index}" for index in range(len(temps))]
    if whole:
        readout = held(bench, output=True)
    else:
        readout = bench.folder / "readout.inc"
        readout.write_text(READOUT)
    found = bench.simulate(f"comparator{tag}", {"include": [readout, "code"], "initial": "vforcep xdut.vp 0 dc 0",
                                                **code_params(8)}, control, wanted)
    return np.array([found[name] for name in wanted])


class Model:
    """The model at this corner, fitted from its block simulations; the comparator's threshold is read
    on the whole grid, or at the soak alone for a bench that only trims."""

    def __init__(self, bench, soak_only=False):
        self.bench = bench
        self.grid = np.arange(CURVE_LOW_C, CURVE_HIGH_C + CURVE_STEP_C / 2, CURVE_STEP_C)
        self.curves = {}
        start, width, current = reset_pulse(bench)
        cap_vb, cap = capacitance(bench, 8)
        self.period = cts_model.Period(PERIOD_US, start, width, current, cap_vb, cap)
        self.refined = {}
        self.threshold_temps = np.array([SOAK_C]) if soak_only else self.grid
        self.thresholds = comparator_threshold(bench, self.threshold_temps)
        self.reset = (start, width, current)
        self.cap = (cap_vb, cap)

    def threshold(self, temps):
        if len(self.threshold_temps) == 1 and np.any(np.asarray(temps) != self.threshold_temps[0]):
            raise SimulationError("the comparator's threshold was read at the soak alone")
        return np.interp(temps, self.threshold_temps, self.thresholds)

    def code_curves(self, code, soak_only=False):
        key = (code, soak_only)
        if key not in self.curves and (code, False) not in self.curves:
            # the top of the grid gives the collapsed current that tells point A from leakage
            temps = np.array([SOAK_C, CURVE_HIGH_C]) if soak_only else self.grid
            self.curves[key] = transfer_curves(self.bench, code, temps, f"_{code}" + ("_soak" if soak_only else ""))
        return self.curves.get((code, False)) or self.curves[key]

    def reads_hot(self, code, temp):
        curves = self.code_curves(code, soak_only=temp == SOAK_C)
        start = cts_model.start_points(curves, [temp])
        hot, _ = cts_model.reads_hot(curves, self.period, [temp], self.threshold([temp]), start)
        return bool(hot[0])

    def search(self):
        return cts_model.search_code(lambda code: self.reads_hot(code, SOAK_C))

    def trip(self, code, refine=False):
        """The model's trip of a code; refined, with C read again at that code and the first trip."""
        curves = self.code_curves(code)
        temps = np.arange(math.ceil(curves.temps[0]), math.floor(curves.temps[-1]) + 1)
        trip = cts_model.model_trip(curves, self.period, self.threshold, temps)
        if not refine or trip is None:
            return trip
        start, width, current = self.reset
        cap_vb, cap = capacitance(self.bench, code, tag=f"_{code}", temp=trip)
        self.refined[code] = cts_model.Period(PERIOD_US, start, width, current, cap_vb, cap)
        return cts_model.model_trip(curves, self.refined[code], self.threshold, temps)

    def write_plots(self, code, transistor):
        """VB of the model through two periods beside each transistor run, and points A and B."""
        curves = self.code_curves(code)
        temps = [temp for temp in (transistor - 1, transistor) if curves.temps[0] <= temp <= curves.temps[-1]]
        trace = []
        cts_model.settle(curves, self.refined.get(code, self.period), temps, cts_model.start_points(curves, temps), trace=trace)
        lines = ["# time_s " + " ".join(f"vb_{temp}c" for temp in temps)]
        lines += [f"{time:.4e} " + " ".join(f"{volts:.5f}" for volts in vb) for time, vb in trace]
        (self.bench.folder / "model_wave.txt").write_text("\n".join(lines) + "\n")
        rows = ["# temp_c point_a_v point_b_v collapsed_v"]
        for temp in np.arange(curves.temps[0], curves.temps[-1] + 0.5, 1.0):
            point_a, point_b = cts_model.operating_points(curves, temp)
            collapsed = cts_model.collapsed_point(curves, temp, absent=None)
            rows.append(" ".join(f"{value}" if value is not None else "nan"
                                 for value in (f"{temp:.0f}", point_a, point_b, collapsed)))
        (self.bench.folder / "bistability.txt").write_text("\n".join(rows) + "\n")

    def fold(self, code):
        """The DC fold of a code, or the reason that the curves hold none."""
        try:
            return cts_model.dc_fold(self.code_curves(code)), None
        except ValueError as error:
            return None, str(error)


def lift_charge(curves, cap_vb, cap, temp):
    """Charge from the collapsed loop to point A at a temperature: the integral of C over VB."""
    point_a, _ = cts_model.operating_points(curves, temp)
    if point_a is None:
        raise SimulationError(f"no point A at {temp} C to lift the loop to")
    low = cts_model.collapsed_point(curves, temp)
    volts = np.linspace(low, point_a, 200)
    return float(np.trapezoid(np.interp(volts, cap_vb, cap), volts))


def reset_margin(bench, code):
    """Reset charge over the lift charge at the low supply, for the trimmed code, both read at the
    temperature of the lift."""
    grid = np.arange(CURVE_LOW_C, CURVE_HIGH_C + CURVE_STEP_C / 2, CURVE_STEP_C)
    curves = transfer_curves(bench, code, grid, f"_low_{code}", vdd=LOW_SUPPLY)
    temp = math.floor(cts_model.dc_fold(curves) - 1)
    _, width, current = reset_pulse(bench, vdd=LOW_SUPPLY, tag="_low", temp=temp, code=code)
    cap_vb, cap = capacitance(bench, code, vdd=LOW_SUPPLY, tag="_low", temp=temp)
    charge = current * width * 1e-6
    needed = lift_charge(curves, cap_vb, cap, temp)
    return charge, needed, temp


def chip_law(trips):
    """The corner's trip against ln K, from the model's trips on the 1 C grid (each the least whole
    degree that reads hot, so the crossing lies half a degree below it on average); straight lines
    past the codes known."""
    known = sorted((math.log(cts_model.k_ratio(code)), trip - 0.5) for code, trip in trips.items()
                   if trip is not None)
    if len(known) < 2:
        raise SimulationError("the yield needs model trips at two codes or more")
    logs, temps = np.array([item[0] for item in known]), np.array([item[1] for item in known])

    def trip_at(log_k):
        if log_k < logs[0]:
            return temps[0] + (log_k - logs[0]) * (temps[1] - temps[0]) / (logs[1] - logs[0])
        if log_k > logs[-1]:
            return temps[-1] + (log_k - logs[-1]) * (temps[-1] - temps[-2]) / (logs[-1] - logs[-2])
        return float(np.interp(log_k, logs, temps))

    return trip_at


def trimmed_trips(trips, seed, count):
    """Model chips about the corner's model trips, each trimmed by cts_trim's rule at the soak: their
    trips on the 1 C grid. A chip shifts by the mismatch sigma, and its array units, drawn one by
    one, set its K at each code (cts_model.k_ratio)."""
    trip_at = chip_law(trips)
    rng = np.random.default_rng(seed)
    trimmed = []
    for _ in range(count):
        shift = MISMATCH_SIGMA_C * rng.standard_normal()
        weights = 1 + UNIT_SIGMA * rng.standard_normal(15)
        chip = [trip_at(math.log(cts_model.k_ratio(code, weights))) + shift for code in range(16)]
        code = cts_model.search_code(lambda trial: chip[trial] <= SOAK_C)
        trimmed.append(math.ceil(chip[code]))
    return trimmed


def share_inside(trimmed):
    """Share of trimmed trips that lie in the window, in percent."""
    return 100.0 * sum(TRIP_WINDOW[0] <= trip <= TRIP_WINDOW[1] for trip in trimmed) / len(trimmed)


def trim_yield(trips, seed, count):
    """Share of the chips whose trimmed trip lies in the window, in percent."""
    return share_inside(trimmed_trips(trips, seed, count))


def period_shifts(model, code, trip):
    """The trimmed code's trip for a reset period 10% longer and 10% shorter, on a 0.05 C grid: a trip
    that the settle limits moves with the MCU's clock, which may differ from the tester's."""
    curves = model.code_curves(code)
    timing = model.refined.get(code, model.period)
    start, width, current = model.reset
    fine = np.arange(max(trip - 8, curves.temps[0]), min(trip + 8, curves.temps[-1]) + 0.01, 0.05)
    found = {}
    for name, scale in (("nominal", 1.0), ("long", 1.1), ("short", 0.9)):
        period = cts_model.Period(PERIOD_US * scale, start, width, current, timing.cap_vb, timing.cap)
        found[name] = cts_model.model_trip(curves, period, model.threshold, fine)
        if found[name] is None:
            raise SimulationError(f"the model reads cool up to {fine[-1]:.1f} C with a {name} period")
    print(f"period_trip_c = {found['nominal']:.2f}")
    print(f"period_long_shift_c = {found['long'] - found['nominal']:.2f}")
    print(f"period_short_shift_c = {found['short'] - found['nominal']:.2f}")
    print(f"period_shift_c = {max(abs(found['long'] - found['nominal']), abs(found['short'] - found['nominal'])):.2f}")


def run(bench):
    model = Model(bench)
    start, width, current = model.reset
    print(f"reset_start_us = {start:.2f}")
    print(f"reset_us = {width:.2f}")
    print(f"reset_na = {current * 1e9:.1f}")
    print(f"cap_pf = {np.interp(0.4, *model.cap) * 1e12:.3f}")
    print(f"vp_threshold_soak_v = {model.threshold([SOAK_C])[0]:.4f}")

    code = model.search()
    trip = model.trip(code, refine=True)
    if trip is None:
        raise SimulationError(f"the model reads cool with code {code} up to {CURVE_HIGH_C} C")
    print(f"code = {code}")
    print(f"model_trip_c = {trip:.0f}")
    period_shifts(model, code, trip)

    # codes 0, 8 and 15 with C read at code 8 and the soak; the yield takes the trimmed code's own
    trips = {}
    # a code without a fold or a trip in the curves' range says so in words, which no row reads
    for each in PRINTED_CODES:
        fold, why = model.fold(each)
        trips[each] = model.trip(each)
        print(f"fold_code{each}_c = {fold:.2f}" if fold is not None else f"code {each}: no DC fold, {why}")
        print(f"model_trip_code{each}_c = {trips[each]:.0f}" if trips[each] is not None
              else f"code {each}: the model reads cool up to {CURVE_HIGH_C:.0f} C")
    trips[code] = trip
    trimmed = trimmed_trips(trips, YIELD_SEED, YIELD_CHIPS)
    (bench.folder / "yield_trips.txt").write_text("".join(f"{trip}\n" for trip in trimmed))
    print(f"yield_chips = {len(trimmed)}")
    print(f"trim_yield_pct = {share_inside(trimmed):.1f}")

    # the transistors last: the same code by reset and sample on the 1 C grid, from the model's trip
    def reads_hot(temp):
        found = bench.static(f"trip_{temp}", code, temp, extra_save=" ".join(WAVES),
                             extra_meas=f"wrdata wave_{temp}.txt " + " ".join(WAVES))
        return found["hot"]

    transistor = trip_in_range(reads_hot, int(trip), TRIP_LOW, TRIP_HIGH)
    print(f"transistor_trip_c = {transistor}")
    print(f"trip_error_c = {abs(trip - transistor):.0f}")
    model.write_plots(code, transistor)


def lift(bench):
    """The reset's margin at the low supply for the code that the model trims to at 1.2 V."""
    code = Model(bench, soak_only=True).search()
    charge, needed, temp = reset_margin(bench, code)
    print(f"code = {code}")
    print(f"reset_low_supply_pc = {charge * 1e12:.3f}")
    print(f"lift_low_supply_pc = {needed * 1e12:.3f}")
    print(f"lift_low_supply_temp_c = {temp}")
    print(f"reset_margin = {charge / needed:.3f}")


BENCHES = {"agreement": run, "lift": lift}


if __name__ == "__main__":
    sys.exit(macro.main(sys.argv, BENCHES, "model.py", (SimulationError, ValueError)))
