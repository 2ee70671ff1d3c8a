#!/usr/bin/env python3
"""Whole-macro benches that need several transients: trip, trim, recovery, supply, loopfloor, power,
and the power-up before code_load.

d_cosim runs its Icarus simulation once per ngspice process, so the trim search is one deck
and every later run, with the code it found, is a deck of its own.
"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD_US = 100.0
SOAK_C = 85
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:\s.*)?$")
FAILURE = re.compile(r"Timestep too small|simulation\(s\) aborted|^\s*Error\b|^\s*ERROR\b|can not be reused|"
                     r"mismatched XSPICE|failed!|out of interval", re.M)


TIMESTEP = re.compile(r"Timestep too small")

# A transient that stops on "Timestep too small" at the ramp detector's trip is run again with
# another integration method (doc/notes/sample-trip-timestep.md). The first entry is the
# configuration's own options; a deck that fails on every entry fails the bench.
RETRY_OPTIONS = ["", ".option method=gear", ".option method=gear maxord=1"]

COSIM = "$ROOT/build/rtl/cts_trim.vvp"
INCLUDE = re.compile(r"(?im)^\.include\s+\$ROOT/(\S+)\s*$")


# Near the fold the loop collapses more slowly than one settle phase, so reset and sample read hot
# about 6 C above the DC fold (tt and ff_hot, code 10 and 15). The guess only orders the runs.
DC_TO_TRANSIENT = 6

# Where the transient trip search runs; it fails if the macro reads hot at the bottom or cool at
# the top, so the range only has to hold every trip that a bench should report.
TRIP_LOW, TRIP_HIGH = 50, 110

# The DC guess holds the macro in its settle phase with this kick into VB, which leaves only point A,
# and sweeps it to zero, as benches/trimsweep.sp does (doc/notes/trimsweep-bistable.md).
KICK = "ikick vdd xdut.vb dc 0"


class SimulationError(RuntimeError):
    pass


def inline(path):
    """A project file with the project files that it includes written in. ngspice lowers the case of
    a path in sim_args, so the logic's path stays a token that simulate() replaces with a link."""
    text = Path(path).read_text()
    return INCLUDE.sub(lambda match: inline(ROOT / match[1]), text)


def parse_values(text, wanted):
    """The last 'name = number' line of each wanted name. A missing or unparsed name fails."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in wanted if name.lower() not in found]
    if missing:
        raise SimulationError(f"no value printed for {', '.join(missing)}")
    return {name: found[name.lower()] for name in wanted}


def code_bits(code):
    if not 0 <= code <= 15:
        raise ValueError(f"code {code} out of range")
    return [(code >> bit) & 1 for bit in range(4)]


def code_from_levels(levels, vdd):
    """The code read from the four CODE lines, bit 0 first. A line between the thirds of the supply fails."""
    code = 0
    for bit, volts in enumerate(levels):
        if vdd / 3 < volts < 2 * vdd / 3:
            raise SimulationError(f"CODE{bit} sits at {volts:.3f} V, neither level")
        code |= (volts > vdd / 2) << bit
    return code


def trip_by_bisection(reads_hot, low, high):
    """Least temperature on the 1 C grid in (low, high] that reads hot, with low cool and high hot assumed.

    The assumption is not tested here: a macro that is hot at low returns low + 1, and one that is
    cool at high returns high. trip_in_range tests it.
    """
    while high - low > 1:
        middle = (low + high) // 2
        if reads_hot(middle):
            high = middle
        else:
            low = middle
    return high


def trip_near(reads_hot, guess, low, high):
    """trip_by_bisection's answer on (low, high], found from a guess: steps of 1, 2, 4 C away from
    it until the trip is bracketed, then bisection. A guess one degree off costs two or three runs."""
    answers = {}

    def hot(temp):
        if temp not in answers:
            answers[temp] = reads_hot(temp)
        return answers[temp]

    step = 1
    start = min(max(guess, low + 1), high)
    if hot(start):
        top = start
        while True:
            below = top - step
            if below <= low:
                return trip_by_bisection(hot, low, top)
            if not hot(below):
                return trip_by_bisection(hot, below, top)
            top, step = below, 2 * step
    bottom = start
    while True:
        above = bottom + step
        if above >= high:
            return trip_by_bisection(hot, bottom, high)
        if hot(above):
            return trip_by_bisection(hot, bottom, above)
        bottom, step = above, 2 * step


def trip_in_range(reads_hot, guess, low, high):
    """trip_near's answer, with the two bounds it assumes tested: a macro that reads hot at low or
    cool at high has no trip in (low, high], and the bench fails rather than print a bound as a trip.
    Each temperature is simulated once."""
    answers = {}

    def hot(temp):
        if temp not in answers:
            answers[temp] = reads_hot(temp)
        return answers[temp]

    trip = trip_near(hot, guess, low, high)
    if trip == low + 1 and hot(low):
        raise SimulationError(f"reads hot at {low} C, the bottom of the trip search")
    if trip == high and not hot(high):
        raise SimulationError(f"reads cool at {high} C, the top of the trip search")
    return trip


def exhaustive_code(hot_by_code):
    """The trim rule on a full sweep: the highest code still reading hot, or code 0 if none does."""
    hot = [code for code, reads in enumerate(hot_by_code) if reads]
    return max(hot) if hot else 0


class Bench:
    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.runs = 0
        self.retries = 0

    def simulate(self, name, lines, control, wanted, vdd=None, step="100n"):
        vdd = self.vdd if vdd is None else vdd
        lines = dict(lines)
        parts = [part if isinstance(part, Path) else ROOT / "benches" / "lib" / f"{part}.inc" for part in lines.pop("include")]
        initial = lines.pop("initial", "")
        includes = "\n".join(inline(part) for part in parts) + "\n" + initial
        params = " ".join(f"{key}={value}" for key, value in lines.items())
        text = (f"* {name}\n.include {self.header}\n.include {self.netlist}\n.param vdd={vdd}\n"
                f"{includes}\n" + (f".param {params}\n" if params else "") +
                ".control\nset num_threads=1\n" + control.replace("STEP", step) + "\n.endc\n.end\n")
        logic = self.folder / "cts_trim.vvp"
        if COSIM in text and not logic.exists():
            logic.symlink_to(ROOT / "build" / "rtl" / "cts_trim.vvp")
        text = text.replace(COSIM, "./cts_trim.vvp")
        for attempt, option in enumerate(RETRY_OPTIONS):
            tried = name if attempt == 0 else f"{name}_retry{attempt}"
            deck = self.folder / f"{tried}.sp"
            deck.write_text(text.replace(f".include {self.netlist}\n", f".include {self.netlist}\n{option}\n", 1))
            self.runs += 1
            self.retries += attempt > 0
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
            log = done.stdout + done.stderr
            (self.folder / f"{tried}.log").write_text(log)
            cause = FAILURE.search(log)
            if done.returncode == 0 and not cause:
                return parse_values(log, wanted)
            if not TIMESTEP.search(log):
                break
        raise SimulationError(f"{tried}: {cause[0] if cause else 'exit code %d' % done.returncode}; see {deck.with_suffix('.log')}")

    def search(self, vdd=None):
        """The trim search at the 85 C soak, cts_trim in d_cosim; returns the code it leaves."""
        stop = 10 * PERIOD_US + 10
        control = (f"save v(code0) v(code1) v(code2) v(code3) v(done) v(hot)\noption temp={SOAK_C}\n"
                   f"tran STEP {stop}u\n" +
                   "".join(f"meas tran line{bit} find v(code{bit}) at={stop - 5}u\n" for bit in range(4)) +
                   f"meas tran done_level find v(done) at={stop - 5}u\n"
                   f"meas tran hot_level find v(hot) at={stop - 5}u")
        found = self.simulate("search", {"include": ["macro", "logic"], "start": 1, "load": 0,
                                         "cin0": 0, "cin1": 0, "cin2": 0, "cin3": 0},
                              control, ["line0", "line1", "line2", "line3", "done_level", "hot_level"], vdd=vdd)
        supply = self.vdd if vdd is None else vdd
        if found["done_level"] < supply / 2:
            raise SimulationError("the search did not finish within ten periods")
        if found["hot_level"] > supply / 2:
            raise SimulationError("HOT was high at the end of the search with trim_start held")
        return code_from_levels([found[f"line{bit}"] for bit in range(4)], supply)

    def static(self, name, code, temp, periods=2, vdd=None, start_hot=False, extra_save="", extra_meas=""):
        """Periods of reset and sample with a static code; returns HOTR after the last sample, and more."""
        stop = periods * PERIOD_US + 5
        supply = self.vdd if vdd is None else vdd
        initial = f".ic v(xdut.vb)=0 v(xdut.vhold)={supply}" if start_hot else ""
        control = (f"save v(hotr) {extra_save}\noption temp={temp}\n" +
                   f"tran STEP {stop}u\nmeas tran hotr_level find v(hotr) at={stop - 1}u\n{extra_meas}")
        bits = code_bits(code)
        wanted = ["hotr_level"] + re.findall(r"(?m)^meas tran (\w+)", extra_meas)
        found = self.simulate(name, {"include": ["macro", "code"], "initial": initial, **{f"code{bit}": bits[bit] for bit in range(4)}},
                              control, wanted, vdd=vdd)
        found["hot"] = found["hotr_level"] > supply / 2
        return found

    def dc_guess(self, code, vdd=None, tag=""):
        """The DC fold of a code by the trim sweep's method (kick into VB swept to zero, bisection on
        [40, 120] C to 0.3 C), rounded up, plus DC_TO_TRANSIENT; the soak temperature if that deck
        fails. It only orders the transient runs."""
        supply = self.vdd if vdd is None else vdd
        bits = code_bits(code)
        control = ("save v(xdut.vcmp)\nlet low = 40\nlet high = 120\nlet trial = 0\n"
                   "while trial < 8\n  let temp_c = ( low + high ) / 2\n  option temp=$&temp_c\n"
                   "  dc ikick 200n 0 -20n\n  let vend = v(xdut.vcmp)[10]\n  set vlast = \"$&vend\"\n"
                   "  destroy all\n"
                   f"  if $vlast > {supply / 2}\n    let high = temp_c\n  else\n    let low = temp_c\n  end\n"
                   "  let trial = trial + 1\nend\nprint high")
        try:
            found = self.simulate(f"guess{tag}", {"include": ["macro", "code"], "initial": KICK,
                                                  **{f"code{bit}": bits[bit] for bit in range(4)}},
                                  control, ["high"], vdd=vdd)
        except SimulationError:
            return SOAK_C
        return math.ceil(found["high"]) + DC_TO_TRANSIENT

    def trip(self, code, vdd=None, tag=""):
        """The least temperature on the 1 C grid that reads hot after reset and sample, searched from
        the DC guess by transients; the guess only orders the runs, the transients decide."""
        guess = self.dc_guess(code, vdd=vdd, tag=tag)
        return trip_in_range(lambda temp: self.static(f"trip{tag}_{temp}", code, temp, vdd=vdd)["hot"],
                             guess, TRIP_LOW, TRIP_HIGH)


def bench_trip(bench):
    code = bench.search()
    trip = bench.trip(code)
    # two checks, halfway to 105 C and at 105 C; the figure is the highest one below the first that reads cool
    checks = sorted({temp for temp in ((trip + 105) // 2, 105) if temp > trip})
    top = trip
    for temp in checks:
        if not bench.static(f"hold_{temp}", code, temp)["hot"]:
            break
        top = temp
    # R2: one degree below the trip, starting collapsed and with the hold at the hot level
    below = bench.static("hysteresis", code, trip - 1, start_hot=True)
    print(f"code = {code}")
    print(f"trip_c = {trip}")
    print(f"hold_top_c = {top}")
    print(f"hysteresis_cool = {0 if below['hot'] else 1}")


def bench_trim(bench):
    code = bench.search()
    # the exhaustive sweep: each code on its own deck, two periods of reset and sample at the soak,
    # read after the second sample like a trial of the search (one deck of all sixteen codes ran
    # past the 30-minute limit on its timestep retries at tt)
    hot = [bench.static(f"code{each}", each, SOAK_C)["hot"] for each in range(16)]
    swept = exhaustive_code(hot)
    print(f"code = {code}")
    print(f"swept_code = {swept}")
    print("hot_codes = " + str(sum(hot)))
    print(f"code_error = {abs(code - swept)}")


def bench_recovery(bench):
    code = bench.search()
    found = bench.static("recovery", code, 70, periods=3, start_hot=True,
                         extra_meas="meas tran t_cool when v(hotr)=VHALF fall=last\n".replace("VHALF", str(bench.vdd / 2)))
    if found["hot"]:
        raise SimulationError("HOTR still reads hot after three periods at 70 C")
    print(f"code = {code}")
    print(f"cool_us = {found['t_cool'] * 1e6:.2f}")


def bench_supply(bench):
    code = bench.search(vdd=1.2)
    low = bench.trip(code, vdd=1.08, tag="_low")
    high = bench.trip(code, vdd=1.32, tag="_high")
    print(f"code = {code}")
    print(f"trip_low_supply_c = {low}")
    print(f"trip_high_supply_c = {high}")
    print(f"trip_shift_c = {abs(high - low)}")


def bench_loopfloor(bench):
    code = bench.search()
    probes = {"i1": [f"@n.xdut.xcore.xm1_{index}a.nsg13_lv_pmos[ids]" for index in range(3)],
              "i2": [f"@n.xdut.xcore.xm2_{index}a.nsg13_lv_pmos[ids]" for index in range(3)]}
    save = " ".join(probe for group in probes.values() for probe in group)
    # end of the second settle phase, on point A, with no reset current in VB
    meas = "".join(f"meas tran {name}_{index} find {probe} at=200u\n"
                   for name, group in probes.items() for index, probe in enumerate(group))
    found = bench.static("loop", code, 70, extra_save=save, extra_meas=meas)
    branches = {name: abs(sum(found[f"{name}_{index}"] for index in range(3))) * 1e9 for name in probes}
    print(f"code = {code}")
    print(f"loop_i1_na = {branches['i1']:.2f}")
    print(f"loop_i2_na = {branches['i2']:.2f}")
    print(f"loop_min_na = {min(branches.values()):.2f}")


def bench_power(bench):
    code = bench.search()
    temp = float(os.environ["SIGNOFF_TEMP"])
    found = bench.static("power", code, temp, periods=10, extra_save="i(vsupa)",
                         extra_meas="meas tran q_analog integ i(vsupa) from=5u to=1005u\n")
    print(f"code = {code}")
    print(f"iavg_ua = {-found['q_analog'] / 1000e-6 * 1e6:.4f}")


def bench_powerup(bench):
    """Power-up with no stored code yet: rst_n, then four periods with code_load and trim_start low.
    HOT must stay low, so that the MCU runs and can load its code (design review, case C1)."""
    temp = float(os.environ["SIGNOFF_TEMP"])
    stop = 4 * PERIOD_US + 5
    control = ("save v(hot) v(code0) v(code1) v(code2) v(code3)\n"
               f"option temp={temp}\ntran STEP {stop}u\n"
               f"meas tran hot_max max v(hot) from=1u to={stop}u\n" +
               "".join(f"meas tran line{bit} find v(code{bit}) at={stop - 1}u\n" for bit in range(4)))
    found = bench.simulate("powerup", {"include": ["macro", "logic"], "start": 0, "load": 0,
                                       "cin0": 0, "cin1": 0, "cin2": 0, "cin3": 0},
                           control, ["hot_max"] + [f"line{bit}" for bit in range(4)])
    print(f"code = {code_from_levels([found[f'line{bit}'] for bit in range(4)], bench.vdd)}")
    print(f"hot_max_v = {found['hot_max']:.3f}")
    print(f"hot_high = {1 if found['hot_max'] > bench.vdd / 2 else 0}")


BENCHES = {"trip": bench_trip, "trim": bench_trim, "recovery": bench_recovery, "supply": bench_supply,
           "loopfloor": bench_loopfloor, "power": bench_power,
           "powerup": bench_powerup}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: macro.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = Bench()
    try:
        BENCHES[argv[1]](bench)
        failed = None
    except SimulationError as error:
        failed = error
    print(f"runs = {bench.runs}")
    print(f"retries = {bench.retries}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    if failed:
        print(f"macro.py {argv[1]}: {failed}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
