#!/usr/bin/env python3
"""The VR follower of cts_core: its loop gain and phase margin with the loop alive near the fold and
collapsed, its offset, and a start-up from a VDDA ramp with the loop left collapsed."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import macro  # noqa: E402
from macro import SimulationError, code_bits  # noqa: E402

# codes 0 and 15: every group in, and every group out
CODES = (0, 15)

# The fold is bisected as in benches/core_fold.sp: collapsed when M2's current at zero kick is below
# COLLAPSED_RATIO of its current with the 200 nA kick, on A 0.034 or more, collapsed 0.0066 or less
# up to 105 C (ff, 1.32 V, code 0). The AC runs stand STEP_C either side of the fold.
FOLD_LOW, FOLD_HIGH, FOLD_STEP_C = -40.0, 105.0, 0.1
COLLAPSED_RATIO = 0.015
STEP_C = 1.0

# The kick is swept down in KICK_STEP_NA steps: from 20 nA to zero in one step, Newton fell from
# point A to the collapsed point 1 C below the fold at ff (code 0, 1.32 V).
KICK_STEP_NA = 2
KICK_POINTS = 200 // KICK_STEP_NA

# Tian's method (Tian et al., Striving for small-signal stability): a 0 V probe between VR and
# xfout's gate, a current probe into VR, two AC runs; exact at a break with loads on both sides.
# A large-L, large-C break there takes xfout's gate off VR's load and read 1.7 MHz and 58 degrees
# against 443 kHz and 73 degrees (tt, code 0, alive).
AC_START_HZ, AC_STOP_HZ, AC_POINTS = 0.01, 1e9, 20

# The alive run holds VB at point A's level from the kick sweep through HOLD_H, open above a
# millihertz: a nodeset alone let the op fall to the collapsed point. Point A is an equilibrium, so
# the hold carries almost nothing; more than HOLD_SHARE of the loop current fails the run.
HOLD_H = 1e12
HOLD_SHARE = 0.01

# The collapsed run must carry less than this share of the alive run's loop current.
COLLAPSED_OP = 0.1

# Start-up: VDDA from zero in 10 us, read over the last fifth of the run, settled if VR and VN move
# less than SETTLED_V in it. Collapsed at every code at STARTUP_C, the top of the range.
STARTUP_C = 105
STARTUP_US = 1000
SETTLED_V = 0.5e-3


class ProbeError(SimulationError):
    pass


def probe_core(netlist_text):
    """cts_core as cts_core_probe, with VR and xfout's gate as two more ports (VR VRGATE), so that the
    testbench can break the follower's loop at that gate. Fails unless xfout has its gate on VR."""
    body = re.search(r"(?ims)^\.subckt\s+cts_core\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", netlist_text)
    if not body:
        raise ProbeError("no cts_core subcircuit in the netlist")
    ports = body[1].split()
    if any(port.lower() in ("vr", "vrgate") for port in ports):
        raise ProbeError("cts_core already has a port VR or VRGATE")
    lines, found = [], 0
    for line in body[2].split("\n"):
        fields = line.split()
        if fields and fields[0].lower() == "xfout":
            if len(fields) < 6 or fields[2].lower() != "vr":
                raise ProbeError(f"xfout has no gate on VR: {line.strip()}")
            fields[2] = "VRGATE"
            line = " ".join(fields)
            found += 1
        lines.append(line)
    if found != 1:
        raise ProbeError(f"{found} devices xfout in cts_core, one expected")
    return f".subckt cts_core_probe {' '.join(ports)} VR VRGATE\n" + "\n".join(lines) + ".ends cts_core_probe\n"


def mirror_legs(netlist_text):
    """The names of cts_core's M2 legs (xm2_<n>a), from the netlist simulated."""
    legs = re.findall(r"(?im)^(xm2_\d+a)\s", macro.subckt_body(netlist_text, "cts_core", ProbeError))
    if not legs:
        raise ProbeError("cts_core has no M2 leg xm2_<n>a")
    return [leg.lower() for leg in legs]


def tian_loop_gain(v_run1, i_run1, v_run2, i_run2):
    """Loop gain from Tian's two runs: run 1 with 1 V in the probe source (VR to the gate), run 2 with
    1 A into VR; v is VR and i the current through the probe source from VR to the gate. A negative
    feedback loop gives a positive real gain at DC."""
    v1, i1, v2, i2 = (np.asarray(value, dtype=complex) for value in (v_run1, i_run1, v_run2, i_run2))
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(freq, gain):
    """(DC gain in dB, least phase margin in degrees, its unity-gain frequency) of a loop gain on an
    ascending frequency grid. The margin is 180 less the phase lag at each downward unity crossing,
    interpolated in log frequency; a loop below unity at the lowest frequency has no crossing and
    (gain, None, None), and one above unity with positive feedback there latches, a margin of 0.
    Fails if the gain is still above unity at the top of the grid."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or len(freq) < 2 or freq.shape != gain.shape:
        raise SimulationError("loop gain and frequency grid differ in length or are too short")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(gain)) or np.any(np.diff(freq) <= 0):
        raise SimulationError("loop gain or frequency grid is not finite and ascending")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise SimulationError("loop gain of zero")
    db = 20 * np.log10(magnitude)
    if db[-1] >= 0:
        raise SimulationError(f"loop gain still {db[-1]:.1f} dB at {freq[-1]:.3g} Hz, the top of the grid")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if db[0] > 0 and gain[0].real < 0:
        return db[0], 0.0, freq[0]
    worst, at = None, None
    for index in range(len(freq) - 1):
        if db[index] >= 0 > db[index + 1]:
            share = db[index] / (db[index] - db[index + 1])
            lag = phase[index] + share * (phase[index + 1] - phase[index])
            crossing = 10 ** (math.log10(freq[index]) + share * (math.log10(freq[index + 1]) - math.log10(freq[index])))
            margin = 180.0 - abs(lag)
            if worst is None or margin < worst:
                worst, at = margin, crossing
    return db[0], worst, at


def read_wrdata(path, columns):
    """Complex columns of an ngspice wrdata file (wr_singlescale, wr_vecnames): the frequency and,
    for each name, its real and imaginary parts. Fails on a missing file, column or number."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"{path}: cannot read it ({error.strerror})")
    rows = [line.split() for line in text.strip().split("\n")]
    if len(rows) < 3:
        raise SimulationError(f"{path}: no data")
    names = [name.lower() for name in rows[0]]
    if names[0] != "frequency":
        raise SimulationError(f"{path}: first column is {names[0]}, not frequency")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: {error}")
    if data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape[1]} numbers a row under {len(names)} names")
    out = {"frequency": data[:, 0]}
    for name in columns:
        where = [index for index, each in enumerate(names) if each == name.lower()]
        if len(where) != 2 or where[1] != where[0] + 1:
            raise SimulationError(f"{path}: no real and imaginary column for {name}")
        out[name] = data[:, where[0]] + 1j * data[:, where[1]]
    return out


def fixture(code, vdd, ramp=False, hold=None):
    """The testbench around cts_core_probe: the bias and the readout on their ports, and fixtures."""
    bits = code_bits(code)
    supply = f"pwl(0 0 1u 0 11u {vdd})" if ramp else f"dc {vdd}"
    lines = ["* supplies, the ramp through 100 ohm as in benches/startup.sp",
             f"vsupa supa 0 {supply}", "rsupa supa vdda 100", f"vsupd vdd 0 {supply}",
             "xbias vdda 0 pbias cts_bias",
             "xcore vdda 0 pbias vb vn vp code0 code1 code2 code3 vr vrgate cts_core_probe",
             "xoutput vdda vdd 0 pbias vp vcmp 0 hotr cts_output",
             "* fixtures: comparator input at half the supply, code levels, kick, loop probes",
             f"vcmpfix xoutput.cmp 0 dc {vdd / 2}"]
    for bit in range(4):
        level = f"pwl(0 0 1u 0 11u {vdd * bits[bit]})" if ramp else f"dc {vdd * bits[bit]}"
        lines.append(f"vcode{bit} code{bit} 0 {level}")
    lines += ["ikick vdda vb dc 0", "vprobe vr vrgate dc 0 ac 0", "iprobe 0 vr dc 0 ac 0"]
    if hold is not None:
        lines += [f"lhold vb vbhold {HOLD_H:g}", f"vhold vbhold 0 dc {hold:.9g}"]
    return "\n".join(lines) + "\n"


def leg_sum(legs):
    return "abs(" + " + ".join(f"@n.xcore.{leg}.nsg13_lv_pmos[ids]" for leg in legs) + ")"


def fold_control(legs):
    """Bisection of the fold (benches/core_fold.sp's method), the follower's offset on either side of
    it, and VB on point A at zero kick STEP_C below it."""
    trials = macro.bisection_trials(FOLD_LOW, FOLD_HIGH, FOLD_STEP_C)
    saves = " ".join(f"@n.xcore.{leg}.nsg13_lv_pmos[ids]" for leg in legs)
    solve = (f"dc ikick 200n 0 -{KICK_STEP_NA}n\n"
             f"let loop = {leg_sum(legs)}\nlet ratio = loop[{KICK_POINTS}] / loop[0]\n"
             f"let offset = v(vr)[{KICK_POINTS}] - v(vn)[{KICK_POINTS}]\n"
             "set ratio_last = \"$&ratio\"\nset offset_last = \"$&offset\"\ndestroy all\n")
    body = "".join("  " + line + "\n" for line in solve.strip().split("\n"))
    return (f"save v(vr) v(vn) {saves}\n"
            f"let low = {FOLD_LOW}\nlet high = {FOLD_HIGH}\nlet trial = -2\nlet bad = 0\n"
            "let offset_alive = 0\nlet offset_gone = 0\n"
            f"while trial < {trials}\n  let temp_c = ( low + high ) / 2\n"
            "  if trial = -2\n    let temp_c = low\n  end\n  if trial = -1\n    let temp_c = high\n  end\n"
            "  option temp=$&temp_c\n" + body +
            f"  let folded = 0\n  if $ratio_last < {COLLAPSED_RATIO}\n    let folded = 1\n  end\n"
            "  if trial = -2\n    if folded = 1\n      let bad = 1\n    end\n    let offset_alive = $offset_last\n  end\n"
            "  if trial = -1\n    if folded = 0\n      let bad = 1\n    end\n    let offset_gone = $offset_last\n  end\n"
            "  if trial > -1\n    if folded = 1\n      let high = temp_c\n      let offset_gone = $offset_last\n"
            "    else\n      let low = temp_c\n      let offset_alive = $offset_last\n    end\n  end\n"
            "  let trial = trial + 1\nend\n"
            "if bad = 1\n  echo no fold in the range\nelse\n  let fold_c = high\n  print fold_c offset_alive offset_gone\n"
            f"  let temp_a = fold_c - {STEP_C}\n  option temp=$&temp_a\n  save v(vb)\n  dc ikick 200n 0 -{KICK_STEP_NA}n\n"
            f"  let vb_a = v(vb)[{KICK_POINTS}]\n  print vb_a\nend\n")


def ac_control(temp, legs, tag, held):
    """An op, then Tian's two AC runs written to ac_TAG.txt."""
    return (f"option temp={temp}\nop\nlet vb_op = v(vb)\nlet vn_op = v(vn)\nlet vr_op = v(vr)\n"
            f"let loop_op = {leg_sum(legs)}\nlet tail_op = abs(@n.xcore.xftail.nsg13_lv_pmos[ids])\n"
            f"let hold_op = {'abs(i(vhold))' if held else '0'}\nprint vb_op vn_op vr_op loop_op tail_op hold_op\n"
            f"alter @vprobe[acmag]=1\nac dec {AC_POINTS} {AC_START_HZ} {AC_STOP_HZ:g}\n"
            "alter @vprobe[acmag]=0\nalter @iprobe[acmag]=1\n"
            f"ac dec {AC_POINTS} {AC_START_HZ} {AC_STOP_HZ:g}\n"
            f"set wr_singlescale\nset wr_vecnames\nwrdata ac_{tag}.txt ac1.v(vr) ac1.i(vprobe) ac2.v(vr) ac2.i(vprobe)\n")


class Follower:
    def __init__(self, bench):
        self.bench = bench
        text = Path(bench.netlist).read_text()
        self.probe = bench.folder / "cts_core_probe.spice"
        self.probe.write_text(probe_core(text))
        self.legs = mirror_legs(text)
        self.copies, self.sinks = bench.readout_devices()

    def run(self, name, code, control, wanted, ramp=False, hold=None):
        initial = fixture(code, self.bench.vdd, ramp, hold)
        return self.bench.simulate(name, {"include": [self.probe], "initial": initial}, control, wanted)

    def loop_gain(self, tag):
        data = read_wrdata(self.bench.folder / f"ac_{tag}.txt", ["ac1.v(vr)", "ac1.i(vprobe)", "ac2.v(vr)", "ac2.i(vprobe)"])
        gain = tian_loop_gain(data["ac1.v(vr)"], data["ac1.i(vprobe)"], data["ac2.v(vr)"], data["ac2.i(vprobe)"])
        return phase_margin(data["frequency"], gain)

    def code_cases(self, code):
        """Fold, offsets, and the loop gain alive STEP_C below the fold and collapsed STEP_C above it."""
        fold = self.run(f"fold{code}", code, fold_control(self.legs), ["fold_c", "offset_alive", "offset_gone", "vb_a"])
        wanted = ["vb_op", "vn_op", "vr_op", "loop_op", "tail_op", "hold_op"]
        alive = self.run(f"alive{code}", code, ac_control(fold["fold_c"] - STEP_C, self.legs, f"alive{code}", True),
                         wanted, hold=fold["vb_a"])
        if not alive["hold_op"] < HOLD_SHARE * alive["loop_op"]:
            raise SimulationError(f"code {code}: the hold on VB carries {alive['hold_op'] * 1e9:.3g} nA against a loop of "
                                  f"{alive['loop_op'] * 1e9:.3g} nA, so the alive op is not point A")
        gone = self.run(f"collapsed{code}", code, ac_control(fold["fold_c"] + STEP_C, self.legs, f"collapsed{code}", False),
                        wanted)
        if not gone["loop_op"] < COLLAPSED_OP * alive["loop_op"]:
            raise SimulationError(f"code {code}: the loop carries {gone['loop_op'] * 1e9:.3g} nA past the fold, "
                                  f"against {alive['loop_op'] * 1e9:.3g} nA on A")
        return fold, alive, gone, self.loop_gain(f"alive{code}"), self.loop_gain(f"collapsed{code}")

    def startup(self, code):
        """VDDA from zero with the loop left collapsed at STARTUP_C: VN, VR, the loop, copies and sink."""
        stop = STARTUP_US
        tail = stop * 0.8
        probes = {"loop": self.legs, "copy": self.copies, "sink": self.sinks}
        kinds = {"loop": ("xcore", "pmos"), "copy": ("xoutput", "pmos"), "sink": ("xoutput", "nmos")}
        terms = {name: [f"@n.{kinds[name][0]}.{device}.nsg13_lv_{kinds[name][1]}[ids]" for device in devices]
                 for name, devices in probes.items()}
        saves = " ".join(term for group in terms.values() for term in group)
        control = (f"save v(vn) v(vr) v(vb) v(vdda) {saves}\noption temp={STARTUP_C}\n"
                   f"tran STEP {stop}u uic\n" +
                   "".join(f"let i_{name} = abs({' + '.join(group)})\n" for name, group in terms.items()) +
                   f"meas tran vn_end find v(vn) at={stop}u\nmeas tran vr_end find v(vr) at={stop}u\n"
                   f"meas tran vn_tail find v(vn) at={tail}u\nmeas tran vr_tail find v(vr) at={tail}u\n"
                   f"meas tran vn_max max v(vn) from=11u to={stop}u\n" +
                   "".join(f"meas tran {name}_end find i_{name} at={stop}u\n" for name in terms))
        wanted = ["vn_end", "vr_end", "vn_tail", "vr_tail", "vn_max", "loop_end", "copy_end", "sink_end"]
        found = self.run(f"startup{code}", code, control, wanted, ramp=True)
        for node in ("vn", "vr"):
            if abs(found[f"{node}_end"] - found[f"{node}_tail"]) > SETTLED_V:
                raise SimulationError(f"code {code}: {node.upper()} still moves "
                                      f"{(found[f'{node}_end'] - found[f'{node}_tail']) * 1e3:.2f} mV in the last "
                                      f"{stop - tail:g} us of the start-up")
        return found


def collapse_ratio(sink, copy):
    """Sink over the collapsed loop's copies, as the readout rows take it; both positive currents."""
    for name, value in (("sink", sink), ("copy", copy)):
        if value is None or not math.isfinite(value) or value <= 0:
            raise SimulationError(f"{name} current {value} is not a positive current")
    return sink / copy


def least(values):
    """The least of the figures that exist; fails if none does."""
    present = [value for value in values if value is not None]
    if not present:
        raise SimulationError("no case to take the figure from")
    return min(present)


def row_margin(cases):
    """The row's phase margin from (state, margin) pairs, margin None where the loop gain stays below
    unity. Alive, that is a follower that does not follow, and counts 0; collapsed, VR's mirror has
    run out of drain voltage below VN's few millivolts, which cannot ring, and it is left out."""
    return least([0.0 if margin is None and state == "alive" else margin for state, margin in cases])


def bench_follower(bench):
    follower = Follower(bench)
    margins, ratios = [], []
    for code in CODES:
        fold, alive, gone, (gain_a, pm_a, ugf_a), (gain_c, pm_c, ugf_c) = follower.code_cases(code)
        margins += [("alive", pm_a), ("collapsed", pm_c)]
        print(f"fold_code{code}_c = {fold['fold_c']:.2f}")
        print(f"offset_fold_code{code}_mv = {fold['offset_alive'] * 1e3:.2f}")
        print(f"offset_collapsed_code{code}_mv = {fold['offset_gone'] * 1e3:.2f}")
        print(f"tail_code{code}_na = {alive['tail_op'] * 1e9:.2f}")
        for state, run, gain, margin, ugf in (("alive", alive, gain_a, pm_a, ugf_a), ("collapsed", gone, gain_c, pm_c, ugf_c)):
            print(f"{state}_code{code}_vn_mv = {run['vn_op'] * 1e3:.2f}")
            print(f"{state}_code{code}_vr_mv = {run['vr_op'] * 1e3:.2f}")
            print(f"{state}_code{code}_gain_db = {gain:.2f}")
            if margin is None:
                print(f"{state}_code{code}_crossing = 0")
            else:
                print(f"{state}_code{code}_pm_deg = {margin:.1f}")
                print(f"{state}_code{code}_ugf_khz = {ugf / 1e3:.3g}")
        start = follower.startup(code)
        ratio = collapse_ratio(start["sink_end"], start["copy_end"])
        ratios.append(ratio)
        print(f"startup_code{code}_vn_mv = {start['vn_end'] * 1e3:.2f}")
        print(f"startup_code{code}_vr_mv = {start['vr_end'] * 1e3:.2f}")
        print(f"startup_code{code}_vn_max_mv = {start['vn_max'] * 1e3:.2f}")
        print(f"startup_code{code}_loop_na = {start['loop_end'] * 1e9:.3f}")
        print(f"startup_code{code}_copy_na = {start['copy_end'] * 1e9:.3f}")
        print(f"startup_code{code}_sink_na = {start['sink_end'] * 1e9:.2f}")
        print(f"startup_code{code}_collapse_ratio = {ratio:.2f}")
    print(f"pm_deg = {row_margin(margins):.1f}")
    print(f"collapse_ratio = {least(ratios):.2f}")


if __name__ == "__main__":
    sys.exit(macro.main(sys.argv, {"follower": bench_follower}, "follower.py", (SimulationError, ValueError)))
