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
sys.path.insert(0, str(ROOT / "model"))
from cts_model import SOAK_C, exhaustive_code  # noqa: E402,F401  the trim rule, kept in one place

PERIOD_US = 100.0
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:\s.*)?$")
FAILURE = re.compile(r"Timestep too small|simulation\(s\) aborted|^\s*Error\b|^\s*ERROR\b|can not be reused|"
                     r"mismatched XSPICE|failed!|out of interval", re.M)


TIMESTEP = re.compile(r"Timestep too small")

# A transient that stops on "Timestep too small" at the ramp detector's trip is run again with
# another integration method or a shorter largest step (doc/notes/sample-trip-timestep.md). The
# first entry is the configuration's own options; a deck that fails on every entry fails the bench.
# Gear with maxord=1 is not used: it passed where the others stopped, but took 26 minutes.
# The later retries lower gmin or tighten the truncation error: on the guarded core a transient
# sometimes stops on VDDA at a clock edge with every other option, and any one of these has carried
# it through (doc/notes/sample-reset-timestep.md, doc/notes/core-follower-tail-timestep.md).
RETRY_OPTIONS = [("", 1.0), (".option method=gear", 1.0), ("", 0.7), (".option method=gear", 0.7),
                 (".option method=gear gmin=1e-14", 0.7), (".option trtol=1", 1.0),
                 (".option method=gear trtol=1", 1.0)]

# The trim search's largest step. At 100 ns 6 of the 24 searches of the CI run of dbc0f51 stopped on
# "Timestep too small" at 501 or 801 us (ss_cold, and three tt samples), costing half a search or
# more each; at 70 ns five of its search decks, three of them among those, ran through, each 10%
# slower (runs of 2026-12-26).
SEARCH_STEP_NS = 70

# The power bench averages periods 2 to 4: the first starts from the DC solution, and after it the
# supply's charge repeats each period (ten periods gave 0.5695 uA at tt, CI run of 1af1281).
POWER_PERIODS = 4

COSIM = "$ROOT/build/rtl/cts_trim.vvp"
INCLUDE = re.compile(r"(?im)^\.include\s+\$ROOT/(\S+)\s*$")


# Reset and sample read about 7 to 7.5 C above the DC fold with five readout copies (trip bench,
# runs of 2026-12-26), so the search starts from the fold plus this corner's offset, rounded: one
# degree either side of the trip still costs two runs. The guess only orders the runs.
OFFSET_GUESS_C = {"tt": 7.0, "ss_cold": 7.5, "ff_hot": 7.4}


def trip_guess(fold):
    return round(fold + OFFSET_GUESS_C.get(os.environ.get("SIGNOFF_CORNER", ""), 7.0))

# The readout's collapsed current is read at HOTTEST_C, the top of the fold's range. The loop counts as
# collapsed at a lower temperature when its copies carry less than COLLAPSED_FACTOR times that current:
# at ff the collapsed loop keeps a leakage-held current that rises a little towards the fold (3.8 nA a
# leg at 105 C, 5 nA at 66 C), while point A carries 20 nA a leg or more.
HOTTEST_C = 105
COLLAPSED_FACTOR = 2

# The DC fold is bisected on (FOLD_LOW, HOTTEST_C] to FOLD_STEP_C or finer. A code whose loop is collapsed
# at the bottom, or whose comparator reads cool at the top, has no fold in it, and the bench fails.
FOLD_LOW, FOLD_STEP_C = 30.0, 0.1

# Where the transient trip search runs; it fails if the macro reads hot at the bottom or cool at
# the top, so the range only has to hold every trip that a bench should report.
TRIP_LOW, TRIP_HIGH = 50, 110

# The DC guess holds the macro in its settle phase with this kick into VB, which leaves only point A,
# and sweeps it to zero, as the trim sweep's DC deck did (doc/notes/trimsweep-bistable.md).
KICK = "ikick vdd xdut.vb dc 0"


class SimulationError(RuntimeError):
    pass


def subckt_body(text, name, error=SimulationError):
    """The lines of a subcircuit in a netlist's text, between .subckt and .ends."""
    body = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends", text)
    if not body:
        raise error(f"no {name} subcircuit in the netlist")
    return body[1]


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


def bisection_trials(low, high, step):
    """Trials that halve (low, high] to step or finer."""
    if not high > low or not step > 0:
        raise ValueError(f"no range to bisect: ({low}, {high}] by {step}")
    return max(0, math.ceil(math.log2((high - low) / step)))


def fold_offset(trip, fold):
    """Reset-and-sample trip less the DC fold, in C, both of one code and supply."""
    for name, value in (("trip", trip), ("fold", fold)):
        if value is None or not math.isfinite(value):
            raise SimulationError(f"no {name} to take the fold offset from")
    return trip - fold


def below_fold(fold):
    """The highest whole degree at least one degree below a DC fold: the hysteresis run's temperature."""
    if fold is None or not math.isfinite(fold):
        raise SimulationError("no fold to place the hysteresis run below")
    return math.floor(fold - 1)


def readout_ratios(copy_alive, sink_alive, collapsed):
    """The readout's two margins from magnitudes of current: the loop copies over the sink at the last
    point on A, and the least of the sink over the copies at each collapsed point, given as (copy, sink)
    pairs. Each must be at least 2."""
    pairs = [("alive", copy_alive, sink_alive)] + [(f"collapsed {index}", copy, sink)
                                                   for index, (copy, sink) in enumerate(collapsed)]
    if len(pairs) < 2:
        raise SimulationError("no collapsed point to read the readout's margin at")
    for name, copy, sink in pairs:
        for value in (copy, sink):
            if value is None or not math.isfinite(value) or value <= 0:
                raise SimulationError(f"readout current {value} at the {name} point is not a positive current")
    return copy_alive / sink_alive, min(sink / copy for copy, sink in collapsed)


def phase_charges(total, sample, reset):
    """Settle charge of a period from its total and the sample and reset charges (all drawn, so
    positive). A phase larger than the period's whole charge means a wrong window or sign."""
    for name, value in (("total", total), ("sample", sample), ("reset", reset)):
        if value is None or not math.isfinite(value) or value < 0:
            raise SimulationError(f"{name} charge {value} is not a drawn charge")
    settle = total - sample - reset
    if settle < 0:
        raise SimulationError(f"sample and reset draw {sample + reset:.4g} C of a period's {total:.4g} C")
    return settle


def split_top(text):
    """cts_top as the power bench reads it: the same subcircuit, with each block's VDDA through an
    ammeter vdda_BLOCK (the instance name without its x). Fails if a block has no VDDA port first."""
    body = re.search(r"(?ims)^\.subckt\s+cts_top\b[^\n]*\n(.*?)^\.ends", text)
    if not body:
        raise SimulationError("no cts_top subcircuit to split")
    lines, blocks = [], []
    for line in body[1].split("\n"):
        match = re.match(r"(?i)^x(\w+)\s+VDDA\s+(.*)$", line)
        if match:
            blocks.append(match[1].lower())
            lines.append(f"vdda_{match[1].lower()} VDDA vdda_{match[1].lower()}_in 0")
            lines.append(f"x{match[1]} vdda_{match[1].lower()}_in {match[2]}")
        elif line.strip() and not line.startswith("*"):
            raise SimulationError(f"cts_top line not on VDDA: {line}")
    if not blocks:
        raise SimulationError("cts_top has no block on VDDA")
    header = re.search(r"(?im)^\.subckt\s+cts_top\b.*$", text)[0]
    return header + "\n" + "\n".join(lines) + "\n.ends cts_top\n", blocks


class Bench:
    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.runs = 0
        self.retries = 0

    def simulate(self, name, lines, control, wanted, vdd=None, step_ns=100):
        vdd = self.vdd if vdd is None else vdd
        lines = dict(lines)
        parts = [part if isinstance(part, Path) else ROOT / "benches" / "lib" / f"{part}.inc" for part in lines.pop("include")]
        initial = lines.pop("initial", "")
        includes = "\n".join(inline(part) for part in parts) + "\n" + initial
        params = " ".join(f"{key}={value}" for key, value in lines.items())
        text = (f"* {name}\n.include {self.header}\n.include {self.netlist}\n.param vdd={vdd}\n"
                f"{includes}\n" + (f".param {params}\n" if params else "") +
                ".control\nset num_threads=1\n" + control + "\n.endc\n.end\n")
        logic = self.folder / "cts_trim.vvp"
        if COSIM in text and not logic.exists():
            logic.symlink_to(ROOT / "build" / "rtl" / "cts_trim.vvp")
        text = text.replace(COSIM, "./cts_trim.vvp")
        for attempt, (option, shorter) in enumerate(RETRY_OPTIONS):
            tried = name if attempt == 0 else f"{name}_retry{attempt}"
            deck = self.folder / f"{tried}.sp"
            deck.write_text(text.replace(f".include {self.netlist}\n", f".include {self.netlist}\n{option}\n", 1)
                            .replace("tran STEP ", f"tran {step_ns * shorter:g}n "))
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
                              control, ["line0", "line1", "line2", "line3", "done_level", "hot_level"], vdd=vdd,
                              step_ns=SEARCH_STEP_NS)
        supply = self.vdd if vdd is None else vdd
        if found["done_level"] < supply / 2:
            raise SimulationError("the search did not finish within ten periods")
        if found["hot_level"] > supply / 2:
            raise SimulationError("HOT was high at the end of the search with trim_start held")
        return code_from_levels([found[f"line{bit}"] for bit in range(4)], supply)

    def static(self, name, code, temp, periods=2, vdd=None, start_hot=False, extra_save="", extra_meas="",
               include=("macro", "code")):
        """Periods of reset and sample with a static code; returns HOTR after the last sample, and more."""
        stop = periods * PERIOD_US + 5
        supply = self.vdd if vdd is None else vdd
        initial = f".ic v(xdut.vb)=0 v(xdut.vn)=0 v(xdut.vhold)={supply}" if start_hot else ""
        control = (f"save v(hotr) {extra_save}\noption temp={temp}\n" +
                   f"tran STEP {stop}u\nmeas tran hotr_level find v(hotr) at={stop - 1}u\n{extra_meas}")
        bits = code_bits(code)
        wanted = ["hotr_level"] + re.findall(r"(?m)^meas tran (\w+)", extra_meas)
        parts = [self.folder / f"{part}.inc" if part == "macro_split" else part for part in include]
        found = self.simulate(name, {"include": parts, "initial": initial, **{f"code{bit}": bits[bit] for bit in range(4)}},
                              control, wanted, vdd=vdd)
        found["hot"] = found["hotr_level"] > supply / 2
        return found

    def dc_fold(self, code, vdd=None, tag=""):
        """The DC fold of a code, where the loop loses point A, by the old trim sweep's method: a kick into
        VB swept to zero, which leaves only point A, and bisection to FOLD_STEP_C. The comparator's
        input is held at half the supply (a bench fixture), and the loop counts as collapsed when its
        copies carry less than COLLAPSED_FACTOR times their current at HOTTEST_C, where it has
        collapsed; the sink plays no part, so the readout's margins are read at the fold: copies and
        sink at the last point on A, at the first point past the fold, and at HOTTEST_C."""
        supply = self.vdd if vdd is None else vdd
        bits = code_bits(code)
        trials = bisection_trials(FOLD_LOW, HOTTEST_C, FOLD_STEP_C)
        copies, sinks = self.readout_devices()
        copy = " + ".join(f"@n.xdut.xoutput.{name}.nsg13_lv_pmos[ids]" for name in copies)
        sink = " + ".join(f"@n.xdut.xoutput.{name}.nsg13_lv_nmos[ids]" for name in sinks)
        fixture = KICK + f"\nvcmpfix xdut.xoutput.cmp 0 dc {supply / 2}"
        saves = " ".join(f"@n.xdut.xoutput.{name}.nsg13_lv_pmos[ids]" for name in copies) + " " + \
            " ".join(f"@n.xdut.xoutput.{name}.nsg13_lv_nmos[ids]" for name in sinks)
        solve = (f"dc ikick 200n 0 -20n\nlet copies = abs({copy})\nlet sinks = abs({sink})\n"
                 "let icopy = copies[10]\nlet isink = sinks[10]\n"
                 "set clast = \"$&icopy\"\nset slast = \"$&isink\"\ndestroy all\n")
        control = (f"save {saves}\noption temp={HOTTEST_C}\n" + solve +
                   "let copy_collapsed = $clast\nlet sink_collapsed = $slast\n"
                   f"let limit = {COLLAPSED_FACTOR} * copy_collapsed\n"
                   f"let low = {FOLD_LOW}\nlet high = {HOTTEST_C}\nlet trial = -2\n"
                   "let bad = 0\nif copy_collapsed > sink_collapsed\n  let bad = 1\n  echo the comparator reads cool at the top\nend\nlet copy_alive = 0\nlet sink_alive = 0\n"
                   f"while trial < {trials}\n  let temp_c = ( low + high ) / 2\n"
                   "  if trial = -2\n    let temp_c = low\n  end\n  if trial = -1\n    let temp_c = high\n  end\n"
                   "  option temp=$&temp_c\n" + "".join("  " + line + "\n" for line in solve.strip().split("\n")) +
                   "  let reads_hot = 0\n  if $clast < limit\n    let reads_hot = 1\n  end\n"
                   "  if trial = -2\n    if reads_hot = 1\n      let bad = 1\n    end\n"
                   "    let copy_alive = $clast\n    let sink_alive = $slast\n"
                   "  end\n  if trial = -1\n    if reads_hot = 0\n      let bad = 1\n    end\n  end\n"
                   "  if trial = -1\n    let copy_gone = $clast\n    let sink_gone = $slast\n  end\n"
                   "  if trial > -1\n    if reads_hot = 1\n      let high = temp_c\n"
                   "      let copy_gone = $clast\n      let sink_gone = $slast\n    else\n      let low = temp_c\n"
                   "      let copy_alive = $clast\n      let sink_alive = $slast\n"
                   "    end\n  end\n  let trial = trial + 1\nend\n"
                   "if bad = 1\n  echo no fold in the range\nelse\n  let fold_c = high\n  print fold_c\n"
                   "  print copy_alive sink_alive copy_gone sink_gone copy_collapsed sink_collapsed\nend\n")
        wanted = ["fold_c", "copy_alive", "sink_alive", "copy_gone", "sink_gone", "copy_collapsed", "sink_collapsed"]
        return self.simulate(f"fold{tag}", {"include": ["macro", "code"], "initial": fixture,
                                            **{f"code{bit}": bits[bit] for bit in range(4)}},
                             control, wanted, vdd=vdd)

    def readout_devices(self):
        """The comparator's loop copies and sinks, by name, from the cts_output netlist simulated."""
        body = subckt_body(Path(self.netlist).read_text(), "cts_output")
        copies = re.findall(r"(?im)^(xmcp\w*)\s", body)
        sinks = re.findall(r"(?im)^(xmcn\w*)\s", body)
        if not copies or not sinks:
            raise SimulationError("cts_output has no loop copy (xmcp) or no sink (xmcn)")
        return [name.lower() for name in copies], [name.lower() for name in sinks]

    def trip(self, code, vdd=None, tag="", guess=None):
        """The least temperature on the 1 C grid that reads hot after reset and sample, searched from
        a guess (by default the DC fold) by transients; the guess only orders the runs."""
        if guess is None:
            guess = trip_guess(self.dc_fold(code, vdd=vdd, tag=tag)["fold_c"])
        return trip_in_range(lambda temp: self.static(f"trip{tag}_{temp}", code, temp, vdd=vdd)["hot"],
                             guess, TRIP_LOW, TRIP_HIGH)


def bench_trip(bench):
    code = bench.search()
    fold = bench.dc_fold(code)
    trip = bench.trip(code, guess=trip_guess(fold["fold_c"]))
    offset = fold_offset(trip, fold["fold_c"])
    fold_ratio, collapse_ratio = readout_ratios(fold["copy_alive"], fold["sink_alive"],
                                                [(fold["copy_gone"], fold["sink_gone"]),
                                                 (fold["copy_collapsed"], fold["sink_collapsed"])])
    print(f"code = {code}")
    print(f"trip_c = {trip}")
    print(f"fold_c = {fold['fold_c']:.2f}")
    print(f"fold_offset_c = {offset:.2f}")
    if os.environ.get("SIGNOFF_SEED"):
        # A mismatch sample feeds only the trip's rows, so hold and hysteresis run at the corners alone.
        return
    # two checks, halfway to 105 C and at 105 C; the figure is the highest one below the first that reads cool
    checks = sorted({temp for temp in ((trip + 105) // 2, 105) if temp > trip})
    top = trip
    for temp in checks:
        if not bench.static(f"hold_{temp}", code, temp)["hot"]:
            break
        top = temp
    # R2: one degree below the trip, starting collapsed and with the hold at the hot level
    below = bench.static("hysteresis", code, trip - 1, start_hot=True)
    # and at the low supply, one degree below its own DC fold, where the reset charge is least
    low_fold = bench.dc_fold(code, vdd=1.08, tag="_low")["fold_c"]
    low_temp = below_fold(low_fold)
    below_low = bench.static("hysteresis_low", code, low_temp, vdd=1.08, start_hot=True)
    print(f"readout_copy_fold_na = {fold['copy_alive'] * 1e9:.2f}")
    print(f"readout_sink_fold_na = {fold['sink_alive'] * 1e9:.2f}")
    print(f"readout_copy_past_fold_na = {fold['copy_gone'] * 1e9:.3f}")
    print(f"readout_sink_past_fold_na = {fold['sink_gone'] * 1e9:.2f}")
    print(f"readout_copy_collapsed_na = {fold['copy_collapsed'] * 1e9:.3f}")
    print(f"readout_sink_collapsed_na = {fold['sink_collapsed'] * 1e9:.2f}")
    print(f"readout_fold_ratio = {fold_ratio:.3f}")
    print(f"readout_collapse_ratio = {collapse_ratio:.3f}")
    print(f"hold_top_c = {top}")
    print(f"hysteresis_c = {trip - 1}")
    print(f"hysteresis_cool = {0 if below['hot'] else 1}")
    print(f"fold_low_supply_c = {low_fold:.2f}")
    print(f"hysteresis_low_supply_c = {low_temp}")
    print(f"hysteresis_low_supply_cool = {0 if below_low['hot'] else 1}")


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
    top, blocks = split_top((ROOT / "cells" / "cts_top.spice").read_text())
    split = bench.folder / "macro_split.inc"
    split.write_text(inline(ROOT / "benches" / "lib" / "macro.inc").replace(
        inline(ROOT / "cells" / "cts_top.spice"), top))
    half = bench.vdd / 2
    start, stop = PERIOD_US + 5, POWER_PERIODS * PERIOD_US + 5
    last = (POWER_PERIODS - 1) * PERIOD_US + 1
    ammeters = " ".join(f"i(v.xdut.vdda_{block})" for block in blocks)
    # the last period's phases by the sample block's own edges, each charge from the supply
    meas = (f"meas tran q_analog integ i(vsupa) from={start}u to={stop}u\n"
            f"meas tran smp_end when v(xdut.xsample.smp)={half} fall=1 td={last}u\n"
            f"meas tran rst_end when v(xdut.xsample.rstb)={half} rise=1 td={last}u\n"
            f"meas tran q_period integ i(vsupa) from={last}u to={last + PERIOD_US}u\n"
            f"meas tran q_sample integ i(vsupa) from={last}u to=$&smp_end\n"
            f"meas tran q_reset integ i(vsupa) from=$&smp_end to=$&rst_end\n" +
            "".join(f"meas tran qb_{block} integ i(v.xdut.vdda_{block}) from={start}u to={stop}u\n" for block in blocks))
    found = bench.static("power", code, temp, periods=POWER_PERIODS, include=["macro_split", "code"],
                         extra_save=f"i(vsupa) {ammeters} v(xdut.xsample.smp) v(xdut.xsample.rstb)",
                         extra_meas=meas)
    # ngspice's source current is negative when it delivers
    drawn = {name: -found[name] for name in ("q_period", "q_sample", "q_reset")}
    settle = phase_charges(drawn["q_period"], drawn["q_sample"], drawn["q_reset"])
    print(f"code = {code}")
    window = (stop - start) * 1e-6
    print(f"iavg_ua = {-found['q_analog'] / window * 1e6:.4f}")
    print(f"q_sample_pc = {drawn['q_sample'] * 1e12:.3f}")
    print(f"q_reset_pc = {drawn['q_reset'] * 1e12:.3f}")
    print(f"q_settle_pc = {settle * 1e12:.3f}")
    print(f"sample_us = {(found['smp_end'] - last * 1e-6) * 1e6:.2f}")
    print(f"reset_us = {(found['rst_end'] - found['smp_end']) * 1e6:.2f}")
    for block in blocks:
        print(f"i_{block}_na = {found['qb_' + block] / window * 1e9:.2f}")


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


def main(argv, benches=BENCHES, script="macro.py", errors=(SimulationError,)):
    """Run one bench by name, then print its ngspice runs and their CPU time; any of errors fails it."""
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: {script} {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    bench = Bench()
    try:
        benches[argv[1]](bench)
        failed = None
    except errors as error:
        failed = error
    print(f"runs = {bench.runs}")
    print(f"retries = {bench.retries}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    if failed:
        print(f"{script} {argv[1]}: {failed}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
