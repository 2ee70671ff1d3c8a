#!/usr/bin/env python3
"""Capacitance of VB near the fold, by node and device group, from an operating point and two AC runs."""

import math
import os
import re
import subprocess
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
sys.path.insert(0, str(ROOT / "scripts"))
import core_scan  # noqa: E402

FREQUENCY = 100.0
MAIN = ("vb", "vn", "vp")
TERMINALS = "dgsb"
GROUPS = dict(array=r"^xm5b\d", **core_scan.GROUPS, readout=r"^xcp")


def group_of(name):
    return next((group for group, pattern in GROUPS.items() if re.match(pattern, name)), "other")


def devices_of(core_text, copies, width, length):
    """Instance path -> (model, [d, g, s, b]) for the core's devices and the readout's copies on VP."""
    devices = {}
    for line in core_text.splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0].lower().startswith("x") and len(fields) >= 6:
            devices[f"x1.{fields[0].lower()}"] = (fields[5], [node.lower() for node in fields[1:5]])
    for index in range(copies):
        devices[f"xcp{index}"] = ("sg13_lv_pmos", ["0", "vp", "vdda", "vdda"])
    return devices


def node_name(path, node):
    """A subcircuit node as the top level names it."""
    if node in ("vdda", "0", "vss"):
        return None
    if not path.startswith("x1.") or node in MAIN + ("pbias",) or re.fullmatch(r"code\d", node):
        return node
    return f"x1.{node}"


def deck(core, process, temp, code, vb, copies, width, length, probes, source):
    bits = [(code >> bit) & 1 for bit in range(4)]
    ac_vb, inject = source
    return (f"* capacitance of VB\n.lib {MODELS}/models/cornerMOSlv.lib mos_{process}\n.include {core}\n"
            "vdda vdda 0 1.2\n" + "".join(f"vc{bit} c{bit} 0 {1.2 * bits[bit]}\n" for bit in range(4)) +
            "ipbias pbias 0 dc 30n\nxpbias pbias pbias vdda vdda sg13_lv_pmos w=1u l=4u\n"
            "x1 vdda 0 pbias vb vn vp c0 c1 c2 c3 cts_core\n" +
            "".join(f"xcp{index} 0 vp vdda vdda sg13_lv_pmos w={width} l={length}\n" for index in range(copies)) +
            f"vvb vb 0 dc {vb} ac {ac_vb}\n" + (f"iinj 0 {inject} dc 0 ac 1\n" if inject else "") +
            f".control\nset num_threads=1\noption temp={temp}\n" +
            ("op\n" + "".join(f"print {probe}\n" for probe in probes) if probes else "") +
            f"ac lin 1 {FREQUENCY} {FREQUENCY}\nprint all\nprint i(vvb)\n.endc\n.end\n")


def run(folder, text, name):
    (folder / ".spiceinit").write_text(core_scan.SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode or re.search(r"(?im)^error", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed in {folder}/{name}.sp")
    return done.stdout


def printed(out):
    """Every `name = value` and `name = real,imag` line."""
    values = {}
    for name, real, imag in re.findall(r"(?m)^(\S+) = ([-\d.e+]+)(?:,([-\d.e+]+))?\s*$", out):
        values[name.lower()] = complex(float(real), float(imag or 0))
    return values


def main(argv):
    if len(argv) < 5:
        sys.exit("usage: cap_breakdown.py PROCESS TEMP CODE VB [COPIES=n] [NAME=VALUE ...]")
    process, temp, code, vb = argv[1], float(argv[2]), int(argv[3]), float(argv[4])
    sizes = [arg for arg in argv[5:] if "=" in arg and not arg.startswith("COPIES=")]
    copies = int(next((arg.split("=")[1] for arg in argv[5:] if arg.startswith("COPIES=")), "7"))
    folder = Path(tempfile.mkdtemp(prefix="cap_"))
    core = folder / "core.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts/gen_core.py"), *sizes, "--out", str(core)], check=True)
    core_text = core.read_text()
    leg = re.search(r"(?m)^xm2_0a .* w=(\S+) l=(\S+)", core_text)
    devices = devices_of(core_text, copies, leg[1], leg[2])
    touching = {path: item for path, item in devices.items() if any(node in MAIN for node in item[1])}
    probes = [f"@n.{path}.n{model}[c{t}{u}]" for path, (model, _) in touching.items() for t in TERMINALS for u in TERMINALS]

    # node gains for 1 V on VB, then the share of a charge drawn at VN or VP that VB supplies
    out = printed(run(folder, deck(core, process, temp, code, vb, copies, leg[1], leg[2], probes, ("1", None)), "gain"))
    c_vb = -out["i(vvb)"].imag / (2 * math.pi * FREQUENCY)
    gain = {name: value.real for name, value in out.items() if not name.startswith(("@", "i("))}
    share = {"vb": 1.0}
    for node in ("vn", "vp"):
        injected = printed(run(folder, deck(core, process, temp, code, vb, copies, leg[1], leg[2], [], ("0", node)), node))
        share[node] = injected["i(vvb)"].real

    # dQt/dVB of every terminal on a main node: cXY is -dQx/dVy off the diagonal
    table = defaultdict(float)
    for path, (model, nodes) in touching.items():
        for t, node in zip(TERMINALS, nodes):
            if node not in MAIN:
                continue
            moved = 0.0
            for u, other in zip(TERMINALS, nodes):
                value = out.get(f"@n.{path}.n{model}[c{t}{u}]".lower())
                if value is None:
                    raise RuntimeError(f"no c{t}{u} for {path}")
                name = node_name(path, other)
                moved += (value.real if t == u else -value.real) * (gain.get(name, 0.0) if name else 0.0)
            table[(group_of(path.split(".")[-1]), node)] += share[node] * moved
    print(f"c_vb_pf = {c_vb * 1e12:.3f}")
    print(f"gain_vn = {gain['vn']:.3f}")
    print(f"gain_vp = {gain['vp']:.3f}")
    print(f"share_vn = {share['vn']:.3f}")
    print(f"share_vp = {share['vp']:.3f}")
    for (group, node), value in sorted(table.items(), key=lambda item: -abs(item[1])):
        print(f"{group:14s} {node}  {value * 1e12:7.3f} pF")
    print(f"on the main nodes {sum(table.values()) * 1e12:.3f} pF of {c_vb * 1e12:.3f} pF")


if __name__ == "__main__":
    main(sys.argv)
