#!/usr/bin/env python3
"""cts_trim through the stock flow on ihp-sg13g2: rule violations and worst slack."""

import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBERTY = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"
KLAYOUT_DRC = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
CORES = 2

# IHP's extraction rules are nominal. The slow corner takes 12% more
# capacitance and the fast one 12% less; resistance stays nominal, which
# moves the slack by less than 0.1 ps here.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}


class Failed(Exception):
    pass


def run(command, log, env, allowed=(0,)):
    """A step with its output in log; any other exit code fails."""
    start = time.monotonic()
    with open(log, "w") as out:
        code = subprocess.run([str(part) for part in command], stdout=out, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=env, cwd=log.parent).returncode
    print(f"{log.stem}: {time.monotonic() - start:.0f} s", file=sys.stderr)
    if code not in allowed:
        raise Failed(f"{log.stem} exited {code}; see {log}")
    return code, log.read_text(errors="replace")


def existing(path):
    if not path.is_file() or not path.stat().st_size:
        raise Failed(f"{path} is missing or empty")
    return path


def router_violations(odb, out, env):
    """The detailed router's own rule check of the final database."""
    report = out / "router_drc.rpt"
    report.unlink(missing_ok=True)
    run(["openroad", "-no_init", "-threads", CORES, "-exit", FLOW / "router_drc.tcl"], out / "router_drc.log",
        dict(env, FINAL_ODB=str(odb), REPORT=str(report)))
    if not report.is_file():
        raise Failed(f"the router's check wrote no {report}")
    return router_markers(report.read_text())


def router_markers(text):
    """Markers in a report of drt::check_drc, one 'violation type:' line each."""
    return len(re.findall(r"^\s*violation type:", text, re.M))


def klayout_violations(gds, out, env):
    """IHP's KLayout deck on the final GDS: every table with the extra rules and
    antennas, without density, which the chip's fill decides."""
    folder = out / "klayout_drc"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    # It exits 1 on violations.
    code, _ = run([sys.executable, KLAYOUT_DRC, f"--path={gds}", "--topcell=cts_trim", f"--run_dir={folder}",
                   f"--mp={CORES}", "--density_thr=1", "--no_density", "--antenna"],
                  out / "klayout_drc.log", env, allowed=(0, 1))
    # A table that fails in a parallel run is only logged, and the rest are merged.
    runs = list(folder.glob("drc_run_*.log"))
    if len(runs) != 1 or "exception" in runs[0].read_text(errors="replace"):
        raise Failed(f"a table of the KLayout deck failed; see {folder}")
    tables = [log for log in folder.glob("*.log") if log not in runs]
    if len(tables) < 30:
        raise Failed(f"only {len(tables)} tables of the KLayout deck ran; see {folder}")
    for log in tables:
        # The antenna table logs no closing line.
        if "completed in" not in log.read_text(errors="replace") and not log.name.endswith("_antenna.log"):
            raise Failed(f"a table of the KLayout deck did not complete; see {log}")
    reports = list(folder.glob("*.lyrdb"))
    if len(reports) != 1:
        raise Failed(f"{len(reports)} KLayout reports in {folder}, one expected")
    return klayout_markers(reports[0].read_text(errors="replace"), code)


def klayout_markers(text, code):
    """Markers in a KLayout report, which must list the deck's rules with the antenna ones; the deck's
    exit code 1 with no marker means it failed."""
    try:
        tree = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise Failed(f"the KLayout report cannot be read: {error}") from None
    rules = [name.text for name in tree.findall("./categories/category/name")]
    if len(rules) < 100 or not any(rule and rule.startswith("Ant.") for rule in rules):
        raise Failed("the KLayout report lists too few rules")
    count = len(tree.findall("./items/item"))
    if code and not count:
        raise Failed("the KLayout deck failed with no marker")
    return count


def slack(corner, results, out, env):
    """Worst setup and hold slack of one corner alone, on the flow's extraction."""
    liberty, scale = CORNERS[corner]
    text = existing(results / "6_final.spef").read_text()
    if "*C_UNIT 1 PF" not in text:
        raise Failed("the flow's SPEF has no '*C_UNIT 1 PF'")
    spef = out / f"{corner}.spef"
    spef.write_text(text.replace("*C_UNIT 1 PF", f"*C_UNIT {scale} PF", 1))
    _, log = run(["openroad", "-no_init", "-threads", 1, "-exit", FLOW / "timing.tcl"], out / f"timing_{corner}.log",
                 dict(env, CORNER_LIB=str(existing(LIBERTY / liberty)), FINAL_ODB=str(results / "6_final.odb"),
                      CORNER_SPEF=str(spef), CTS_TRIM_SDC=str(FLOW / "cts_trim.sdc"),
                      REPORT=str(out / f"timing_{corner}.rpt")))
    return slack_figures(log)


def slack_figures(log):
    """Setup and hold slack that timing.tcl printed, once each."""
    found = re.findall(r"^(setup_slack_ns|hold_slack_ns) = (-?[0-9]+\.?[0-9]*)$", log, re.M)
    figures = dict(found)
    if len(found) != 2 or len(figures) != 2:
        raise Failed("the timing log holds no single setup and hold slack")
    return float(figures["setup_slack_ns"]), float(figures["hold_slack_ns"])


def worst(corners):
    """The least setup and the least hold slack over the corners' (setup, hold) pairs."""
    if not corners:
        raise Failed("no corner was timed")
    setup, hold = zip(*corners)
    return min(setup), min(hold)


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = out / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    home = out / "home"
    home.mkdir(parents=True, exist_ok=True)
    # Yosys's abc hangs under a long TMPDIR.
    env = dict(os.environ, TMPDIR="/tmp", HOME=str(home), NUM_CORES=str(CORES), FLOW_HOME=str(FLOW_HOME))

    run(["make", "-f", FLOW_HOME / "Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={CORES}", "finish"], out / "flow.log", env)
    results = work / "results" / "ihp-sg13g2" / "cts_trim" / "base"
    odb, gds = existing(results / "6_final.odb"), existing(results / "6_final.gds")

    # the router's markers on the database and KLayout's on the GDS, density aside
    violations = router_violations(odb, out, env) + klayout_violations(gds, out, env)
    setup, hold = worst([slack(corner, results, out, env) for corner in CORNERS])
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (Failed, OSError, ElementTree.ParseError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
