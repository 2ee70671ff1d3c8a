#!/usr/bin/env python3
"""Small SG13G2 layouts with known LU.b and wide-line spacing answers, written as GDS on demand."""

import sys
from pathlib import Path

import klayout.db as db

TOP = "case"
ACTIV, CONT, NSD_BLOCK, METAL1, PSD, IND, NWELL = (1, 0), (6, 0), (7, 21), (8, 0), (14, 0), (27, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}
NARROW = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2,
          "TopMetal2": 2.0}


class Sheet:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def nplus(self, x0, y0, x1, y1):
        self.box(ACTIV, x0, y0, x1, y1)

    def tie(self, x0, y0, x1, y1, contact=True, metal=True):
        self.box(ACTIV, x0, y0, x1, y1)
        self.box(PSD, x0, y0, x1, y1)
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        if contact:
            self.box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        if metal:
            self.box(METAL1, cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)

    def write(self, path):
        self.layout.write(str(path))
        return path


# LU.b

def lub_at(distance):
    """A tie with its right edge at x = 0 and N+ whose far edge lies at this distance."""
    sheet = Sheet()
    sheet.tie(-2, 0, 0, 2)
    sheet.nplus(distance - 1, 0.5, distance, 1.5)
    return sheet


def lub_strip(far):
    """N+ strip from 1 um to far, so the part past 20 um is the one violation."""
    sheet = Sheet()
    sheet.tie(-2, 0, 0, 2)
    sheet.nplus(1, 0.5, far, 1.5)
    return sheet


def lub_diagonal(far_x, far_y):
    """N+ whose far corner sits diagonally from the tie corner at the origin."""
    sheet = Sheet()
    sheet.tie(-2, -2, 0, 0)
    sheet.nplus(far_x - 1, far_y - 1, far_x, far_y)
    return sheet


def lub_two_areas(left, right, right_first=False):
    """N+ whose far edges lie left um to the left of a tie and right um to its right."""
    sheet = Sheet()
    sheet.tie(-2, 0, 0, 2)
    areas = [(-2 - left, -1 - left), (right - 1, right)]
    for x0, x1 in (areas[::-1] if right_first else areas):
        sheet.nplus(x0, 0.5, x1, 1.5)
    return sheet


def lub_two_ties(near, far, far_first=False):
    """N+ from 0 to 1 um between a tie near um to its left and one far um to its right."""
    sheet = Sheet()
    ties = [lambda: sheet.tie(-near - 2, 0, -near, 2), lambda: sheet.tie(1 + far, 0, 3 + far, 2)]
    for draw in (ties[::-1] if far_first else ties):
        draw()
    sheet.nplus(0, 0.5, 1, 1.5)
    return sheet


def lub_between():
    """N+ from 1 to 35 um between ties at both ends, farthest at its middle."""
    sheet = Sheet()
    sheet.tie(-2, 0, 0, 2)
    sheet.tie(36, 0, 38, 2)
    sheet.nplus(1, 0.5, 35, 1.5)
    return sheet


def lub_untied(contact, metal):
    """P+ 5 um from N+ that lacks its contact or its Metal1, and a real tie 25 um away."""
    sheet = Sheet()
    sheet.tie(-27, 0, -25, 2)
    sheet.tie(6, 0, 8, 2, contact=contact, metal=metal)
    sheet.nplus(0, 0.5, 1, 1.5)
    return sheet


def lub_no_tie():
    sheet = Sheet()
    sheet.tie(6, 0, 8, 2, contact=False)
    sheet.nplus(0, 0.5, 1, 1.5)
    return sheet


def lub_wells():
    """N+ in an N-well or under nSD:block is not checked, and P+ in an N-well is no tie."""
    sheet = Sheet()
    sheet.tie(-2, 0, 0, 2)
    sheet.nplus(9, 0.5, 10, 1.5)
    sheet.box(NWELL, 29, -1, 60, 3)
    sheet.nplus(30, 0.5, 31, 1.5)
    sheet.tie(33, 0, 35, 2)
    sheet.box(NSD_BLOCK, 69, 0, 72, 2)
    sheet.nplus(70, 0.5, 71, 1.5)
    sheet.nplus(-25, 0.5, -24, 1.5)
    sheet.box(NWELL, -29, -1, -26, 3)
    sheet.tie(-28, 0, -27, 2)
    return sheet


# wide-line spacing

def wide_pair(layer, width, space, run, neighbour=None):
    """A wide line from 0 to run + 2 um and a neighbour above it facing it from 1 to 1 + run um."""
    sheet = Sheet()
    neighbour = NARROW[layer] if neighbour is None else neighbour
    sheet.box(METALS[layer], 0, 0, run + 2, width)
    sheet.box(METALS[layer], 1, width + space, 1 + run, width + space + neighbour)
    return sheet


def wide_notch(width, space, depth):
    """A Metal2 U of two wide arms joined at the bottom, with a notch between them."""
    sheet = Sheet()
    sheet.box(METALS["Metal2"], 0, 0, 2 * width + space, 1)
    sheet.box(METALS["Metal2"], 0, 1, width, 1 + depth)
    sheet.box(METALS["Metal2"], width + space, 1, 2 * width + space, 1 + depth)
    return sheet


def wide_neck(space):
    """A Metal2 pad 0.8 um long on a 0.2 um wire, with a neighbour along 3 um of the wire."""
    sheet = Sheet()
    sheet.box(METALS["Metal2"], 0, 0, 4, 0.2)
    sheet.box(METALS["Metal2"], 0, 0, 0.8, 0.6)
    sheet.box(METALS["Metal2"], 0.2, 0.2 + space, 3.2, 0.4 + space)
    return sheet


def top_inductor():
    """The TopMetal2 violation inside an inductor mark."""
    sheet = wide_pair("TopMetal2", 5.5, 4.9, 51)
    sheet.box(IND, -1, -1, 54, 20)
    return sheet


def empty():
    """A cell with shapes only on a layer that is not measured."""
    sheet = Sheet()
    sheet.box((5, 0), 0, 0, 1, 1)
    return sheet


CASES = {
    "lub_clean": lambda: lub_at(10),
    "lub_one": lambda: lub_strip(30),
    "lub_19": lambda: lub_at(19),
    "lub_21": lambda: lub_at(21),
    "lub_under": lambda: lub_at(19.99),
    "lub_over": lambda: lub_at(20.01),
    "lub_diagonal_under": lambda: lub_diagonal(11.9, 15.9),
    "lub_diagonal_over": lambda: lub_diagonal(12.1, 16.1),
    "lub_worst_right": lambda: lub_two_areas(25, 30),
    "lub_worst_left": lambda: lub_two_areas(30, 25, right_first=True),
    "lub_near_left": lambda: lub_two_ties(12, 25),
    "lub_near_right": lambda: lub_two_ties(25, 12, far_first=True),
    "lub_between": lub_between,
    "lub_no_contact": lambda: lub_untied(False, True),
    "lub_no_metal": lambda: lub_untied(True, False),
    "lub_no_tie": lub_no_tie,
    "lub_wells": lub_wells,
    "wide_clean": lambda: wide_pair("Metal2", 0.5, 0.24, 2),
    "wide_one": lambda: wide_pair("Metal2", 0.5, 0.23, 2),
    "wide_both": lambda: wide_pair("Metal2", 0.5, 0.23, 2, neighbour=0.5),
    "wide_width_over": lambda: wide_pair("Metal2", 0.4, 0.23, 2),
    "wide_width_under": lambda: wide_pair("Metal2", 0.39, 0.23, 2),
    "wide_run_over": lambda: wide_pair("Metal2", 0.5, 0.23, 1.01),
    "wide_run_under": lambda: wide_pair("Metal2", 0.5, 0.23, 1.0),
    "wide_space_under": lambda: wide_pair("Metal2", 0.5, 0.235, 2),
    "metal1_one": lambda: wide_pair("Metal1", 0.31, 0.21, 2),
    "metal1_width_under": lambda: wide_pair("Metal1", 0.3, 0.21, 2),
    "metal1_space_at": lambda: wide_pair("Metal1", 0.35, 0.22, 2),
    "metal1_run_under": lambda: wide_pair("Metal1", 0.35, 0.21, 1.0),
    "metal1_between": lambda: wide_pair("Metal1", 0.35, 0.23, 2),
    "metal2_between": lambda: wide_pair("Metal2", 0.35, 0.23, 2),
    "metal3_one": lambda: wide_pair("Metal3", 0.5, 0.23, 2),
    "metal4_one": lambda: wide_pair("Metal4", 0.5, 0.23, 2),
    "metal5_one": lambda: wide_pair("Metal5", 0.5, 0.23, 2),
    "broad_one": lambda: wide_pair("Metal2", 10.5, 0.55, 11),
    "broad_space_at": lambda: wide_pair("Metal2", 10.5, 0.6, 11),
    "broad_width_under": lambda: wide_pair("Metal2", 10.0, 0.55, 11),
    "broad_run_under": lambda: wide_pair("Metal2", 10.5, 0.55, 10),
    "broad_metal1": lambda: wide_pair("Metal1", 10.5, 0.55, 11),
    "top_one": lambda: wide_pair("TopMetal2", 5.5, 4.9, 51),
    "top_space_at": lambda: wide_pair("TopMetal2", 5.5, 5.0, 51),
    "top_width_under": lambda: wide_pair("TopMetal2", 5.0, 4.9, 51),
    "top_run_under": lambda: wide_pair("TopMetal2", 5.5, 4.9, 50),
    "top_inductor": top_inductor,
    "notch_one": lambda: wide_notch(0.5, 0.23, 2),
    "notch_clean": lambda: wide_notch(0.5, 0.24, 2),
    "neck_clean": lambda: wide_neck(0.23),
    "empty": empty,
}


def write_case(name, folder):
    return CASES[name]().write(Path(folder) / f"{name}.gds")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: layout_rule_cases.py FOLDER")
    Path(sys.argv[1]).mkdir(parents=True, exist_ok=True)
    for case in CASES:
        print(write_case(case, sys.argv[1]))
