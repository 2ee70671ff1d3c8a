#!/usr/bin/env python3
"""Core-only DC scans for sizing: the fold of a code against temperature, and the two transfer curves.

    core_scan.py fold LABEL:NAME=VALUE,... [...]      loop current after a kick into VB, every 4 C
    core_scan.py transfer LABEL:NAME=VALUE,... [...]  I2/I1 against a forced VB (the reference's Fig. 2)

NAME=VALUE are scripts/gen_core.py's sizes. Environment: PROCS (ss,tt,ff), CODES (0,8,15), JOBS (3),
GROUP_CORNER (for example m7:tt, which simulates M7 at tt while the rest runs at the process corner).
Runs go to build/core_scan/. These are sizing scans of the core alone at 1.2 V with ideal code levels,
not sign-off benches.
"""

import os
import re
import subprocess
import sys
from multiprocessing import Pool
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
WORK = ROOT / "build" / "core_scan"
TEMPS = list(range(-40, 151, 4))
GROUPS = {"mirror": r"^xm[12]_", "m3": r"^xm3", "m4": r"^xm4", "m5": r"^xm5", "m6": r"^xm6", "m7": r"^xm7",
          "switch_on": r"^xon", "switch_short": r"^xshort", "inverter": r"^xin[pn]"}
SPICEINIT = "".join(f"osdi {MODELS}/osdi/{name}.osdi\n" for name in ("psp103", "psp103_nqs")) + \
    "set num_threads=1\nset ng_nomodcheck\nset height=100000\n"


def group_library():
    """A copy of the kit's lv MOS models under other names, so that one device group can run at
    another corner than the rest."""
    folder = WORK / "group_models"
    folder.mkdir(parents=True, exist_ok=True)
    rename = lambda text: (text.replace("sg13g2_lv_nmos_", "grp_lv_nmos_").replace("sg13g2_lv_pmos_", "grp_lv_pmos_")
                           .replace(".subckt sg13_lv_nmos", ".subckt grp_lv_nmos").replace(".subckt sg13_lv_pmos", ".subckt grp_lv_pmos"))
    models = (MODELS / "models/sg13g2_moslv_mod.lib").read_text()
    models = models[:models.index(".subckt nmoscl_2")]
    (folder / "mod.lib").write_text(rename(models).replace("sg13g2_moslv_parm.lib", str(folder / "parm.lib")))
    (folder / "parm.lib").write_text(rename((MODELS / "models/sg13g2_moslv_parm.lib").read_text()))
    corners = (MODELS / "models/cornerMOSlv.lib").read_text()
    for corner in ("tt", "ss", "ff"):
        body = re.search(rf"(?ms)^\.LIB mos_{corner}\s*$(.*?)^\.ENDL", corners)[1]
        params = [line.replace("sg13g2_lv_", "grp_lv_") for line in body.splitlines() if re.match(r"\s*\.param sg13g2_lv_[np]mos", line)]
        (folder / f"corner_{corner}.inc").write_text("\n".join(params + [f".include {folder / 'mod.lib'}", ""]))
    return folder


def core(folder, sizes):
    subprocess.run([sys.executable, str(ROOT / "scripts/gen_core.py"), *sizes, "--out", str(folder / "core.spice")], check=True)
    swap = os.environ.get("GROUP_CORNER")
    if not swap:
        return ""
    groups, corner = swap.split(":")
    lines = (folder / "core.spice").read_text().split("\n")
    for index, line in enumerate(lines):
        if any(re.match(GROUPS[group], line) for group in groups.split("+")):
            lines[index] = line.replace("sg13_lv_nmos", "grp_lv_nmos").replace("sg13_lv_pmos", "grp_lv_pmos")
    (folder / "core.spice").write_text("\n".join(lines))
    return f".include {WORK / 'group_models' / f'corner_{corner}.inc'}\n"


def header(corner, folder, sizes, code, vb_source):
    bits = [(code >> bit) & 1 for bit in range(4)]
    legs = int(next((size.split("=")[1] for size in sizes if size.startswith("MIRROR_LEGS=")), "3"))
    text = (f"* core scan\n.lib {MODELS}/models/cornerMOSlv.lib mos_{corner}\n" + core(folder, sizes) +
            ".option method=gear reltol=1e-4 abstol=1e-15 rshunt=1e12 itl1=500\n.include core.spice\nvdda vdda 0 1.2\n" +
            "".join(f"vc{bit} c{bit} 0 {1.2 * bits[bit]}\n" for bit in range(4)) +
            f"x1 vdda 0 vb vn vp c0 c1 c2 c3 cts_core\n{vb_source}\n"
            ".save all @n.x1.xm2_0a.nsg13_lv_pmos[ids] @n.x1.xm3a.nsg13_lv_nmos[ids]\n")
    return text, legs


def simulate(folder, deck):
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "scan.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "scan.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode or "Error" in done.stdout:
        raise RuntimeError(f"ngspice failed in {folder}")
    return done.stdout


def fold(job):
    label, sizes, corner, code = job
    folder = WORK / f"{label}_{corner}_{code}"
    folder.mkdir(parents=True, exist_ok=True)
    deck, legs = header(corner, folder, sizes, code, "ikick vdda vb dc 0")
    deck += ".control\n"
    for temp in TEMPS:
        deck += (f"option temp={temp}\ndc ikick 200n 0 -10n\n"
                 f"let loop = abs(@n.x1.xm2_0a.nsg13_lv_pmos[ids][20]) * {legs}\nprint loop\nprint v(vb)[20]\ndestroy all\n")
    out = simulate(folder, deck + ".endc\n.end\n")
    current = [float(value) for value in re.findall(r"^loop = (\S+)", out, re.M)]
    vb = [float(value) for value in re.findall(r"^v\(vb\)\[20\] = (\S+)", out, re.M)]
    if len(current) != len(TEMPS) or len(vb) != len(TEMPS):
        raise RuntimeError(f"unparsed output in {folder}")
    # the fold: the first 4 C step where the loop current falls by more than 2.5 times
    trip = next((TEMPS[index] - 2 for index in range(1, len(TEMPS)) if current[index] < current[index - 1] / 2.5), None)
    return label, corner, code, trip, list(zip(TEMPS, current, vb))


def transfer(job):
    label, sizes, corner, code = job
    folder = WORK / f"transfer_{label}_{corner}_{code}"
    folder.mkdir(parents=True, exist_ok=True)
    deck, legs = header(corner, folder, sizes, code, "vvb vb 0 0.3")
    deck += ".control\n"
    for temp in (40, 60, 80, 100):
        deck += (f"option temp={temp}\ndc vvb 0.02 0.8 0.01\n"
                 f"let ratio = abs(@n.x1.xm2_0a.nsg13_lv_pmos[ids]) * {legs} / abs(@n.x1.xm3a.nsg13_lv_nmos[ids])\n"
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
    return label, corner, code, crossings, None


def main(argv):
    if len(argv) < 3 or argv[1] not in ("fold", "transfer"):
        print(__doc__, file=sys.stderr)
        return 2
    settings = [(arg.split(":", 1)[0], [size for size in arg.split(":", 1)[1].split(",") if size] if ":" in arg else [])
                for arg in argv[2:]]
    if os.environ.get("GROUP_CORNER"):
        group_library()
    corners = os.environ.get("PROCS", "ss,tt,ff").split(",")
    codes = [int(code) for code in os.environ.get("CODES", "0,8,15").split(",")]
    jobs = [(label, sizes, corner, code) for label, sizes in settings for corner in corners for code in codes]
    with Pool(int(os.environ.get("JOBS", "3"))) as pool:
        results = pool.map(fold if argv[1] == "fold" else transfer, jobs)
    for label, corner, code, found, _ in results:
        if argv[1] == "fold":
            print(f"{label} {corner} code {code}: fold {'none in -40 to 150 C' if found is None else f'{found} C'}")
        else:
            print(f"{label} {corner} code {code}: I2 = I1 at VB = " +
                  "; ".join(f"{temp} C {cross}" for temp, cross in zip((40, 60, 80, 100), found)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
