#!/usr/bin/env python3
"""Core-only DC scans for sizing: the fold of a code against temperature, and the two transfer curves.

    core_scan.py fold LABEL:NAME=VALUE,... [...]      loop current after a kick into VB, every 4 C
    core_scan.py transfer LABEL:NAME=VALUE,... [...]  I2/I1 against a forced VB (the reference's Fig. 2)

NAME=VALUE are scripts/gen_core.py's sizes. Environment: PROCS (ss,tt,ff), CODES (0,8,15), JOBS (3),
GROUP_CORNER (for example m7:tt, which simulates M7 at tt while the rest runs at the process corner;
the corner may be a mismatch section, tt_mismatch), GROUP_MISMATCH (for example m5 or m6+m7: those
groups run with the kit's mismatch at the process corner, the rest nominal), SEEDS (1-8 or 1,3,5:
one run a seed, .option seed=N, then mean and sigma), FOLD_STEP (for example 0.1: bisects the 4 C
step of the fold to that width and prints its middle; unset, the fold is the middle of the 4 C step).
Groups: mirror, m3, m4, m5, m6, m7, switch_on, switch_short, inverter.
Runs go to build/core_scan/. These are sizing scans of the core alone at 1.2 V with ideal code levels,
not sign-off benches.
"""

import math
import os
import re
import statistics
import subprocess
import sys
from multiprocessing import Pool
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
WORK = ROOT / "build" / "core_scan"
TEMPS = list(range(-40, 151, 4))
GROUPS = {"mirror": r"^xm[12]_", "m3": r"^xm3", "m4": r"^xm4", "m5": r"^xm5", "m6": r"^xm6", "m7": r"^xm7",
          "switch_ground": r"^xtg", "switch_vn": r"^xtv", "follower": r"^xf", "inverter": r"^xin[pn]"}
SPICEINIT = "".join(f"osdi {MODELS}/osdi/{name}.osdi\n" for name in ("psp103", "psp103_nqs")) + \
    "set num_threads=1\nset ng_nomodcheck\nset height=100000\n"


def group_library():
    """A copy of the kit's lv MOS models and their mismatch under other names, so that one device
    group can run at another corner, or with mismatch, while the rest stays nominal."""
    folder = WORK / "group_models"
    folder.mkdir(parents=True, exist_ok=True)
    rename = lambda text: (text.replace("sg13g2_lv_nmos_", "grp_lv_nmos_").replace("sg13g2_lv_pmos_", "grp_lv_pmos_")
                           .replace(".subckt sg13_lv_nmos", ".subckt grp_lv_nmos").replace(".subckt sg13_lv_pmos", ".subckt grp_lv_pmos"))
    # Not the kit's file names: ngspice resolved the kit's own relative includes to same-named copies here.
    copy = lambda name: folder / name.replace("sg13g2_moslv_", "")
    for name in ("sg13g2_moslv_mod.lib", "sg13g2_moslv_mod_mismatch.lib"):
        models = (MODELS / "models" / name).read_text()
        models = models[:models.index(".subckt nmoscl_2")]
        copy(name).write_text(rename(models).replace("sg13g2_moslv_parm.lib", str(copy("sg13g2_moslv_parm.lib"))))
    for name in ("sg13g2_moslv_parm.lib", "sg13g2_moslv_mismatch.lib"):
        copy(name).write_text(rename((MODELS / "models" / name).read_text()))
    corners = (MODELS / "models/cornerMOSlv.lib").read_text()
    for corner in ("tt", "ss", "ff", "tt_mismatch", "ss_mismatch", "ff_mismatch"):
        body = re.search(rf"(?ms)^\.LIB mos_{corner}\s*$(.*?)^\.ENDL", corners)[1]
        params = [line.replace("sg13g2_lv_", "grp_lv_") for line in body.splitlines() if re.match(r"\s*\.param sg13g2_lv_[np]mos", line)]
        # the mismatch sections switch mismatch on by their includes alone: sigmas and agauss models
        includes = [f".include {copy(name)}" for name in re.findall(r"(?m)^\s*\.include\s+(\S+)", body)]
        (folder / f"corner_{corner}.inc").write_text("\n".join(params + includes + [""]))
    return folder


def group_setting(process):
    """The renamed groups and their corner, or None."""
    if os.environ.get("GROUP_MISMATCH") and os.environ.get("GROUP_CORNER"):
        sys.exit("set GROUP_CORNER or GROUP_MISMATCH, not both")
    if os.environ.get("GROUP_MISMATCH"):
        return os.environ["GROUP_MISMATCH"].split("+"), f"{process}_mismatch"
    if os.environ.get("GROUP_CORNER"):
        groups, corner = os.environ["GROUP_CORNER"].split(":")
        return groups.split("+"), corner
    return None


def core(folder, sizes, process):
    """Types out the core into folder; returns the include of the group's models and the group's device count."""
    subprocess.run([sys.executable, str(ROOT / "scripts/gen_core.py"), *sizes, "--out", str(folder / "core.spice")], check=True)
    setting = group_setting(process)
    if not setting:
        return "", None
    groups, corner = setting
    unknown = [group for group in groups if group not in GROUPS]
    if unknown:
        sys.exit(f"unknown group {', '.join(unknown)}; groups: {', '.join(GROUPS)}")
    lines = (folder / "core.spice").read_text().split("\n")
    count = 0
    for index, line in enumerate(lines):
        if any(re.match(GROUPS[group], line) for group in groups):
            lines[index] = line.replace("sg13_lv_nmos", "grp_lv_nmos").replace("sg13_lv_pmos", "grp_lv_pmos")
            count += 1
    (folder / "core.spice").write_text("\n".join(lines))
    return f".include {WORK / 'group_models' / f'corner_{corner}.inc'}\n", count


def m3_probes(folder):
    """The drain currents of the M3 strings whose drain is VB: together, I1."""
    names = re.findall(r"(?im)^(xm3\w*)\s+vb\s", (folder / "core.spice").read_text())
    return [f"@n.x1.{name.lower()}.nsg13_lv_nmos[ids]" for name in names]


def header(corner, folder, sizes, code, vb_source, seed=None):
    bits = [(code >> bit) & 1 for bit in range(4)]
    legs = int(next((size.split("=")[1] for size in sizes if size.startswith("MIRROR_LEGS=")), "3"))
    group, count = core(folder, sizes, corner)
    text = (f"* core scan\n.lib {MODELS}/models/cornerMOSlv.lib mos_{corner}\n" + group +
            ("" if seed is None else f".option seed={seed}\n") +
            ".option method=gear reltol=1e-4 abstol=1e-15 rshunt=1e12 itl1=500\n.include core.spice\nvdda vdda 0 1.2\n" +
            "".join(f"vc{bit} c{bit} 0 {1.2 * bits[bit]}\n" for bit in range(4)) +
            f"x1 vdda 0 pbias vb vn vp c0 c1 c2 c3 cts_core\n{vb_source}\n"
            "ipbias pbias 0 dc 30n\nxpbias pbias pbias vdda vdda sg13_lv_pmos w=1u l=4u\n"
            ".save all @n.x1.xm2_0a.nsg13_lv_pmos[ids] " + " ".join(m3_probes(folder)) + "\n")
    return text, legs, count


def simulate(folder, deck, name="scan.sp"):
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(deck)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    if done.returncode or "Error" in done.stdout:
        raise RuntimeError(f"ngspice failed in {folder}")
    return done.stdout


def bisect(folder, deck, legs, low, high, threshold, step):
    """Halves [low, high] until it is at most step wide; the loop has collapsed where its current is
    below threshold. Both ends are solved again first and must read alive and collapsed."""
    trials = 2 + max(0, math.ceil(math.log2((high - low) / step)))
    deck += f"""let low = {low}
let high = {high}
let trial = 0
let bad = 0
while trial < {trials}
  let temp_c = ( low + high ) / 2
  if trial = 0
    let temp_c = low
  end
  if trial = 1
    let temp_c = high
  end
  option temp=$&temp_c
  dc ikick 200n 0 -10n
  let loop = abs(@n.x1.xm2_0a.nsg13_lv_pmos[ids][20]) * {legs}
  set loop_last = "$&loop"
  destroy all
  let folded = 0
  if $loop_last < {threshold:.6e}
    let folded = 1
  end
  if trial = 0
    if folded = 1
      let bad = 1
    end
  end
  if trial = 1
    if folded = 0
      let bad = 1
    end
  end
  if trial > 1
    if folded = 1
      let high = temp_c
    else
      let low = temp_c
    end
  end
  let trial = trial + 1
end
print bad
print low
print high
.endc
.end
"""
    out = simulate(folder, deck, "bisect.sp")
    found = {name: float(value) for name, value in re.findall(r"^(bad|low|high) = (\S+)", out, re.M)}
    if len(found) != 3 or found["bad"]:
        raise RuntimeError(f"the 4 C bracket did not hold in {folder}")
    return (found["low"] + found["high"]) / 2


def fold(job):
    label, sizes, corner, code, seed = job
    folder = WORK / (f"{label}_{corner}_{code}" + ("" if seed is None else f"_s{seed}"))
    folder.mkdir(parents=True, exist_ok=True)
    deck, legs, count = header(corner, folder, sizes, code, "ikick vdda vb dc 0", seed)
    deck += ".control\n"
    start = deck
    for temp in TEMPS:
        deck += (f"option temp={temp}\ndc ikick 200n 0 -10n\n"
                 f"let loop = abs(@n.x1.xm2_0a.nsg13_lv_pmos[ids][20]) * {legs}\nprint loop\nprint v(vb)[20]\ndestroy all\n")
    out = simulate(folder, deck + ".endc\n.end\n")
    current = [float(value) for value in re.findall(r"^loop = (\S+)", out, re.M)]
    vb = [float(value) for value in re.findall(r"^v\(vb\)\[20\] = (\S+)", out, re.M)]
    if len(current) != len(TEMPS) or len(vb) != len(TEMPS):
        raise RuntimeError(f"unparsed output in {folder}")
    # the fold: the first 4 C step where the loop current falls by more than 2.5 times
    index = next((index for index in range(1, len(TEMPS)) if current[index] < current[index - 1] / 2.5), None)
    trip = None if index is None else TEMPS[index] - 2
    step = os.environ.get("FOLD_STEP")
    if index is not None and step:
        # collapsed below the geometric mean of the bracket's two currents
        trip = round(bisect(folder, start, legs, TEMPS[index - 1], TEMPS[index],
                            math.sqrt(current[index - 1] * current[index]), float(step)), 3)
    return label, corner, code, seed, count, trip, list(zip(TEMPS, current, vb))


def transfer(job):
    label, sizes, corner, code, seed = job
    folder = WORK / (f"transfer_{label}_{corner}_{code}" + ("" if seed is None else f"_s{seed}"))
    folder.mkdir(parents=True, exist_ok=True)
    deck, legs, count = header(corner, folder, sizes, code, "vvb vb 0 0.3", seed)
    deck += ".control\n"
    for temp in (40, 60, 80, 100):
        deck += (f"option temp={temp}\ndc vvb 0.02 0.8 0.01\n"
                 f"let ratio = abs(@n.x1.xm2_0a.nsg13_lv_pmos[ids]) * {legs} / abs({' + '.join(m3_probes(folder))})\n"
                 "print ratio\ndestroy all\n")
    out = simulate(folder, deck + ".endc\n.end\n")
    blocks = re.split(r"(?m)^Index\s+v-sweep\s+ratio", out)[1:]
    crossings = []
    for block in blocks:
        ratio = [float(value) for value in re.findall(r"(?m)^\d+\s+\S+\s+([-\d.e+]+)\s*$", block)]
        vb = [0.02 + 0.01 * index for index in range(len(ratio))]
        crossings.append([round(vb[index], 2) for index in range(1, len(ratio)) if (ratio[index] - 1) * (ratio[index - 1] - 1) < 0])
    if len(crossings) != 4:
        raise RuntimeError(f"unparsed output in {folder}")
    return label, corner, code, seed, count, crossings, None


def seeds():
    text = os.environ.get("SEEDS")
    if not text:
        return [None]
    found = []
    for part in text.split(","):
        first, _, last = part.partition("-")
        found += list(range(int(first), int(last or first) + 1))
    return found


def main(argv):
    if len(argv) < 3 or argv[1] not in ("fold", "transfer"):
        print(__doc__, file=sys.stderr)
        return 2
    settings = [(arg.split(":", 1)[0], [size for size in arg.split(":", 1)[1].split(",") if size] if ":" in arg else [])
                for arg in argv[2:]]
    if os.environ.get("GROUP_CORNER") or os.environ.get("GROUP_MISMATCH"):
        group_library()
    corners = os.environ.get("PROCS", "ss,tt,ff").split(",")
    codes = [int(code) for code in os.environ.get("CODES", "0,8,15").split(",")]
    jobs = [(label, sizes, corner, code, seed) for label, sizes in settings for corner in corners for code in codes
            for seed in seeds()]
    with Pool(int(os.environ.get("JOBS", "3"))) as pool:
        results = pool.map(fold if argv[1] == "fold" else transfer, jobs)
    folds = {}
    for label, corner, code, seed, count, found, _ in results:
        sample = ("" if seed is None else f" seed {seed}") + ("" if count is None else f" ({count} group devices)")
        if argv[1] == "fold":
            print(f"{label} {corner} code {code}{sample}: fold {'none in -40 to 150 C' if found is None else f'{found} C'}")
            folds.setdefault((label, corner, code), []).append(found)
        else:
            print(f"{label} {corner} code {code}{sample}: I2 = I1 at VB = " +
                  "; ".join(f"{temp} C {cross}" for temp, cross in zip((40, 60, 80, 100), found)))
    for (label, corner, code), values in folds.items():
        if len(values) > 1 and None in values:
            print(f"{label} {corner} code {code}: no mean, {values.count(None)} of {len(values)} seeds without a fold")
        elif len(values) > 1:
            # sample sigma, n - 1
            print(f"{label} {corner} code {code}: {len(values)} seeds, mean {statistics.mean(values):.2f} C, "
                  f"sigma {statistics.stdev(values):.2f} C")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
