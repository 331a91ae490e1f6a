#!/usr/bin/env python3
"""LU.b and the wide-metal spacing rules of IHP SG13G2, measured on a GDS."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# layer numbers from the SG13G2 KLayout layer table, rules from the SG13G2
# layout rules (sections 5.16, 5.17, 5.25 and 7.2)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

DEVICE_LAYERS = ("Activ", "GatPoly", "Cont", "pSD", "NWell")

TIE_REACH_UM = 20.0

# rule, layer, line wider than, run above, least space (um)
WIDE_SPACE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

CIRCLE_POINTS = 256
LISTED_VIOLATIONS = 20


class LayoutError(Exception):
    pass


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} does not exist")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read as a layout: {error}") from None

    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise LayoutError(f"{path} has no cell {cell_name} (top cells: {tops})")
    cell.flatten(True)

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.shapes(index))
        region.merge()
        regions[name] = region

    extent = db.Region(cell.bbox())
    if extent.is_empty():
        raise LayoutError(f"cell {cell_name} in {path} is empty")

    if all(region.is_empty() for region in regions.values()):
        raise LayoutError(f"cell {cell_name} in {path} has no shape on any SG13G2 layer that the rules read")

    # a layout with devices must show the layers that the rules read
    devices = [name for name in DEVICE_LAYERS if not regions[name].is_empty()]
    if devices:
        for needed in ("Activ", "Metal1"):
            if regions[needed].is_empty():
                raise LayoutError(
                    f"cell {cell_name} has {', '.join(devices)} but no {needed} "
                    f"{LAYERS[needed][0]}/{LAYERS[needed][1]}"
                )

    return layout.dbu, extent, regions


def circle(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([
        db.Point(round(radius * math.cos(step * index)), round(radius * math.sin(step * index)))
        for index in range(CIRCLE_POINTS)
    ])


def beyond_reach(area, ties, radius):
    reach = ties.minkowski_sum(circle(radius))
    return area - reach


def lu_b(dbu, extent, regions):
    # PWell is drawn by its absence, and the kit also cuts it along the DigiSub border
    digisub = regions["DigiSub"]
    digisub_border = digisub - digisub.sized(-1)
    pwell = extent - regions["PWell.block"] - regions["NWell"] - digisub_border

    activ = regions["Activ"]
    n_area = (activ - regions["pSD"] - regions["nSD.block"]) & pwell
    ties = (activ & regions["pSD"] & pwell).decompose_trapezoids_to_region()

    if n_area.is_empty():
        return None, False, ["LU.b: no N+ area outside NWell, nothing to measure"]
    if ties.is_empty():
        box = n_area.bbox().to_dtype(dbu)
        return math.inf, True, [f"LU.b: N+ area in {fmt_box(box)} and no substrate tie in the layout"]

    # worst distance by bisection on the tie reach, to one database unit
    span = n_area.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(span.width(), span.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if beyond_reach(n_area, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    worst_um = high * dbu
    worst_point = beyond_reach(n_area, ties, low).bbox().center().to_dtype(dbu)

    lines = []
    uncovered = beyond_reach(n_area, ties, round(TIE_REACH_UM / dbu))
    if not uncovered.is_empty():
        lines.append(
            f"LU.b: worst N+ point at ({worst_point.x:.3f}, {worst_point.y:.3f}) "
            f"is {worst_um:.3f} um from the nearest substrate tie"
        )
        for number, polygon in enumerate(uncovered.each_merged()):
            if number == LISTED_VIOLATIONS:
                lines.append(f"LU.b: {uncovered.count() - number} more areas not listed")
                break
            lines.append(
                f"LU.b: N+ area beyond {TIE_REACH_UM:g} um of a tie in "
                f"{fmt_box(polygon.bbox().to_dtype(dbu))}"
            )
    return worst_um, not uncovered.is_empty(), lines


def run_length(near, far):
    # length of far projected on near, both taken as segments
    length = near.length()
    if length == 0:
        return 0.0
    ux = (near.p2.x - near.p1.x) / length
    uy = (near.p2.y - near.p1.y) / length
    ends = [(point.x - near.p1.x) * ux + (point.y - near.p1.y) * uy for point in (far.p1, far.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


def wide_space(dbu, regions):
    violations = []
    for rule, layer, width_um, run_um, space_um in WIDE_SPACE_RULES:
        metal = regions[layer]
        if metal.is_empty():
            continue
        space = round(space_um / dbu)
        run = round(run_um / dbu)

        # wide parts survive an opening by half the width
        half = round(width_um / dbu) // 2
        drawn = metal - regions["IND"] if layer == "TopMetal2" else metal
        wide = drawn.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # every close pair on the layer, kept where one side runs along a wide part
        pairs = metal.space_check(
            space, whole_edges=False, metrics=db.Metrics.Projection, min_projection=run + 1
        )
        beside = wide.sized(1)
        for pair in pairs.each():
            facing = wide_side(pair, beside, run, space)
            if facing:
                length = run_length(facing.first, facing.second)
                center = facing.bbox().center().to_dtype(dbu)
                violations.append((rule, facing.distance() * dbu, length * dbu, center, space_um))
    return violations


def wide_side(pair, beside, run, space):
    for near, far in ((pair.first, pair.second), (pair.second, pair.first)):
        for part in db.Edges([near]).inside_part(beside).each():
            facing = db.EdgePair(part, far)
            if run_length(part, far) > run and facing.distance() < space:
                return facing
    return None


def fmt_box(box):
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", help="top cell to flatten and measure")
    args = parser.parse_args(argv)

    try:
        dbu, extent, regions = load(args.gds, args.cell)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    worst_um, uncovered, lu_b_lines = lu_b(dbu, extent, regions)
    print("lu_b_worst_um = none" if worst_um is None else f"lu_b_worst_um = {worst_um:.3f}")

    violations = wide_space(dbu, regions)
    print(f"wide_space_violations = {len(violations)}")

    for line in lu_b_lines:
        print(line)
    for number, (rule, distance, length, center, space_um) in enumerate(violations):
        if number == LISTED_VIOLATIONS:
            print(f"wide space: {len(violations) - number} more violations not listed")
            break
        print(
            f"{rule}: space {distance:.3f} um under {space_um:g} um over a {length:.3f} um run "
            f"at ({center.x:.3f}, {center.y:.3f})"
        )

    return 1 if uncovered or violations else 0


if __name__ == "__main__":
    sys.exit(main())
