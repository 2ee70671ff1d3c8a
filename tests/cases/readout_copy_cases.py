#!/usr/bin/env python3
"""cts_output netlists with known answers for the loop-copy check of scripts/gen_core.py, written on demand."""

from pathlib import Path

LEG = "sg13_lv_pmos w=1u l=4u"


def output(copies, tail=".ends cts_output\n"):
    return (".subckt cts_output VDDA VDD VSS PBIAS VP VCMP VHOLD HOTR\n" + "".join(line + "\n" for line in copies) +
            "xmcn0 cmp nsk VSS VSS sg13_lv_nmos w=1u l=4u\n" + tail)


def single(count, last=LEG):
    return [f"xmcp{index} cmp VP VDDA VDDA {LEG if index < count - 1 else last}" for index in range(count)]


def stacked(count, series=2):
    lines = []
    for index in range(count):
        nodes = ["cmp"] + [f"cp{index}_{inner}" for inner in range(1, series)] + ["VDDA"]
        lines += [f"xmcp{index}{'abc'[part]} {nodes[part]} VP {nodes[part + 1]} VDDA {LEG}" for part in range(series)]
    return lines


CASES = {
    # five copies equal to one leg of 1u/4u
    "matching": output(single(5)),
    "matching_spelt": output(["* copies", "xmcp0 cmp VP VDDA VDDA sg13_lv_pmos w=1.0u l=4e-6   ; unit",
                              "xmcp1 cmp VP VDDA VDDA", "+ sg13_lv_pmos W = 1u L=4um $ continued"]),
    # one copy of another size or kind
    "wide": output(single(5, "sg13_lv_pmos w=2u l=4u")),
    "narrow": output(single(5, "sg13_lv_pmos w=0.5u l=4u")),
    "long": output(single(5, "sg13_lv_pmos w=1u l=8u")),
    "short": output(single(5, "sg13_lv_pmos w=1u l=2u")),
    "nmos": output(single(5, "sg13_lv_nmos w=1u l=4u")),
    "multiplied": output(single(5, "sg13_lv_pmos w=1u l=4u m=2")),
    "gate_on_vb": output(single(4) + [f"xmcp4 cmp VB VDDA VDDA {LEG}"]),
    # stacks of two: a leg when the core's legs are two in series
    "stacked": output(stacked(5)),
    "broken_stack": output([f"xmcp0a cmp VP n1 VDDA {LEG}", f"xmcp0b n2 VP VDDA VDDA {LEG}"]),
    # missing or garbled
    "no_copies": output([]),
    "no_subckt": "* cts_output\nxmcp0 cmp VP VDDA VDDA sg13_lv_pmos w=1u l=4u\n",
    "unclosed": output(single(5), tail=""),
    "truncated": output(single(4) + ["xmcp4 cmp VP"]),
    "expression": output(single(5, "sg13_lv_pmos w={wcopy} l=4u")),
}


def write_case(name, folder):
    path = Path(folder) / f"{name}.spice"
    path.write_text(CASES[name])
    return path
