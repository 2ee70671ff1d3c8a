#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-line spacing of an SG13G2 layout."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layer and datatype
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
DIGISUB = (60, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LUB_LIMIT_UM = 20.0

# rule, width above, run above, space at least (um)
METAL1_RULES = [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)]
WIDE_RULES = [("Metal1", METAL1, METAL1_RULES)]
for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)):
    WIDE_RULES.append((f"Metal{number}", layer, [(f"M{number}.e", 0.39, 1.0, 0.24),
                                                 (f"M{number}.f", 10.0, 10.0, 0.6)]))
WIDE_RULES.append(("TopMetal2", TOPMETAL2, [("TM2.bR", 5.0, 50.0, 5.0)]))

EXIT_MET, EXIT_VIOLATED, EXIT_FAILED = 0, 1, 2


class MeasureError(Exception):
    pass


def load(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path}: cannot read ({error})") from error
    top = layout.cell(top_name)
    if top is None:
        names = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise MeasureError(f"{path}: no cell {top_name} (top cells: {names})")
    return layout, top


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def to_dbu(value_um, dbu):
    return int(round(value_um / dbu))


# LU.b

def disk(radius):
    """Polygon that contains the circle of this radius (dbu) and overshoots it by about 1 dbu."""
    sides = max(16, 8 * math.ceil(math.pi * math.sqrt(max(radius, 1) / 2.0) / 8))
    outer = radius / math.cos(math.pi / sides) + 1.0
    return db.Polygon([db.Point(round(outer * math.cos(2 * math.pi * k / sides)),
                                round(outer * math.sin(2 * math.pi * k / sides)))
                       for k in range(sides)])


def beyond(area, ties, radius):
    if radius <= 0:
        return area - ties
    return area - ties.minkowski_sum(disk(radius)).merged()


def segment_distance(point, edge):
    dx, dy = edge.dx(), edge.dy()
    span = dx * dx + dy * dy
    t = 0.0 if span == 0 else ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / span
    t = min(1.0, max(0.0, t))
    return math.hypot(point.x - edge.p1.x - t * dx, point.y - edge.p1.y - t * dy)


def exact_distance(point, ties):
    best = math.inf
    for polygon in ties.each():
        if polygon.inside(point):
            return 0.0
        best = min([best] + [segment_distance(point, edge) for edge in polygon.each_edge()])
    return best


def worst_distance(area, ties, low, high):
    """Farthest distance (dbu) of the area from the ties, if it reaches beyond low and not
    beyond high."""
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(area, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    # The disk overshoots by up to 2 dbu, so the last sliver's corners are measured exactly.
    corners = [point for polygon in beyond(area, ties, low).each() for point in polygon.each_point_hull()]
    return max((exact_distance(point, ties) for point in corners), default=float(high))


def piece_worst(piece, ties, limit):
    """Farthest distance (dbu) from the ties of an area known to reach beyond limit."""
    box = piece.bbox()
    anchor = min((point for polygon in ties.each() for point in polygon.each_point_hull()),
                 key=lambda point: point.distance(box.center()))
    corners = (box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom))
    high = int(math.ceil(max(anchor.distance(corner) for corner in corners))) + 1

    # only ties within reach of the piece matter
    near = ties.interacting(db.Region(box.enlarged(high, high)))
    return worst_distance(piece, near, limit, high)


def tie_distance(shapes, dbu):
    digisub_rim = shapes["digisub"] - shapes["digisub"].sized(-1)
    off_pwell = shapes["nwell"] + shapes["pwell_block"] + digisub_rim
    nplus = (shapes["activ"] - (shapes["psd"] + shapes["nsd_block"]) - off_pwell).merged()
    ptap = ((shapes["activ"] & shapes["psd"]) - off_pwell).merged()

    # The kit's deck counts any P+ in PWell as a tie; we also want a contact under Metal1 on it.
    ties = ptap.covering(shapes["cont"].inside(shapes["metal1"]))

    limit = to_dbu(LUB_LIMIT_UM, dbu)
    result = {"areas": nplus.count(), "ties": ties.count(), "violations": [], "worst": None}
    if nplus.is_empty():
        return result
    if ties.is_empty():
        result["violations"] = [(polygon.bbox(), math.inf) for polygon in nplus.each()]
        result["worst"] = math.inf
        return result

    # The kit's deck passes an N+ area that only touches the reach of a tie, so we flag every
    # part of one that lies beyond it.
    for polygon in beyond(nplus, ties, limit).each():
        piece = db.Region(polygon)
        result["violations"].append((polygon.bbox(), piece_worst(piece, ties, limit) * dbu))
    if result["violations"]:
        result["worst"] = max(distance for _, distance in result["violations"])
    else:
        result["worst"] = worst_distance(nplus, ties, 0, limit) * dbu
    return result


# wide-line spacing

def facing_run(edge, other):
    """Length over which two edges face each other, along the first."""
    length = edge.length()
    if length == 0:
        return 0.0
    ux, uy = edge.dx() / length, edge.dy() / length
    spans = [sorted((p.x * ux + p.y * uy, q.x * ux + q.y * uy)) for p, q in ((edge.p1, edge.p2),
                                                                              (other.p1, other.p2))]
    return max(0.0, min(spans[0][1], spans[1][1]) - max(spans[0][0], spans[1][0]))


def wide_space(metal, wide_source, rule, dbu):
    """Markers of one wide-line rule as (box, space um, run um)."""
    name, width_um, run_um, space_um = rule
    width, run, space = to_dbu(width_um, dbu), to_dbu(run_um, dbu), to_dbu(space_um, dbu)

    # Opening by half the width keeps exactly the parts wider than the limit, so the limit must be
    # even in dbu.
    if width % 2:
        raise MeasureError(f"{name}: width limit {width_um} um is odd on the {dbu} um grid")
    wide = wide_source.sized(-(width // 2)).sized(width // 2)
    if wide.is_empty():
        return []
    wide_edges = wide.edges()

    # A space check on the metal alone with the wide side picked afterwards, because a check of
    # the metal against its own wide part shields every pair of wide lines behind their shared
    # edges.
    found = []
    for pair in metal.space_check(space, False, db.Region.Euclidian, None, None, None, True).each():
        best = 0.0
        for side, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in (db.Edges([side]) & wide_edges).each():
                best = max(best, facing_run(part, other))
        if best > run:
            found.append((pair.polygon(1), pair.distance(), best))

    markers = db.Region([polygon for polygon, _, _ in found]).merged()
    result = []
    for marker in markers.each():
        inside = [(distance, length) for polygon, distance, length in found
                  if db.Region(marker).interacting(db.Region(polygon)).count()]
        result.append((marker.bbox().enlarged(-1, -1), min(d for d, _ in inside) * dbu,
                       max(r for _, r in inside) * dbu))
    return result


def measure(path, top_name):
    layout, top = load(path, top_name)
    dbu = layout.dbu
    names = {"activ": ACTIV, "cont": CONT, "nsd_block": NSD_BLOCK, "psd": PSD, "nwell": NWELL,
             "pwell_block": PWELL_BLOCK, "digisub": DIGISUB, "ind": IND, "metal1": METAL1}
    shapes = {name: flat(layout, top, layer) for name, layer in names.items()}
    metals = {label: flat(layout, top, layer) for label, layer, _ in WIDE_RULES}
    if all(region.is_empty() for region in list(shapes.values()) + list(metals.values())):
        raise MeasureError(f"{path}: cell {top_name} has no shapes on any layer that is measured")

    lub = tie_distance(shapes, dbu)
    wide = []
    for label, _, rules in WIDE_RULES:
        # wide TopMetal2 in an inductor is exempt, as in the kit's deck
        source = metals[label] - shapes["ind"] if label == "TopMetal2" else metals[label]
        for rule in rules:
            wide += [(label, rule, *marker) for marker in wide_space(metals[label], source, rule, dbu)]
    return dbu, lub, wide


def um(value):
    return "inf" if math.isinf(value) else f"{value:.3f}"


def report(dbu, lub, wide):
    lines = [f"lub_nplus_areas = {lub['areas']}",
             f"lub_ties = {lub['ties']}",
             f"lub_violations = {len(lub['violations'])}"]
    if lub["worst"] is not None:
        lines.append(f"lub_worst_um = {um(lub['worst'])}")
    lines.append(f"wide_space_violations = {len(wide)}")

    for box, distance in lub["violations"]:
        lines.append(f"LU.b: N+ from ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
                     f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um lies {um(distance)} um "
                     f"from the nearest tie, limit {LUB_LIMIT_UM:g} um")
    for label, (name, width, run, space), box, distance, length in wide:
        centre = box.center()
        lines.append(f"{name}: {label} space {distance:.3f} um over {length:.3f} um at "
                     f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um beside a line wider than "
                     f"{width:g} um, limit {space:g} um")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=__doc__,
        epilog="Exit status: 0 both rules met, 1 a violation found, 2 not measured.")
    parser.add_argument("gds")
    parser.add_argument("top")
    args = parser.parse_args(argv)
    try:
        dbu, lub, wide = measure(args.gds, args.top)
    except (MeasureError, RuntimeError) as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return EXIT_FAILED
    print(report(dbu, lub, wide))
    return EXIT_VIOLATED if lub["violations"] or wide else EXIT_MET


if __name__ == "__main__":
    sys.exit(main())
