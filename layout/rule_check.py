import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

# LAYERS

# GDS numbers from the layer table of the SG13G2 Layout Rules, as the kit's deck reads them
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

GDS_HEADER = b"\x00\x06\x00\x02"

# RULES

# Names and values are those of the SG13G2 Layout Rules (Rev. 0.4), sections 5.16,
# 5.17, 5.25 and 7.2.2, where Mn.e and Mn.f cover Metal2 to Metal5. The kit's KLayout
# DRC deck uses the same values and reports them as M2.e to M5.f.

LATCHUP_DISTANCE = 20.0  # LU.b, um


@dataclass(frozen=True)
class WideRule:
    name: str
    metal: str
    layer: tuple
    width: float  # line wider than this, um
    run: float  # parallel run longer than this, um
    space: float  # minimum space, um
    exempt: tuple = None  # marker layer whose lines are not wide lines


WIDE_RULES = (
    WideRule("M1.e", "Metal1", METAL1, 0.3, 1.0, 0.22),
    WideRule("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.6),
    WideRule("M2.e", "Metal2", METAL2, 0.39, 1.0, 0.24),
    WideRule("M2.f", "Metal2", METAL2, 10.0, 10.0, 0.6),
    WideRule("M3.e", "Metal3", METAL3, 0.39, 1.0, 0.24),
    WideRule("M3.f", "Metal3", METAL3, 10.0, 10.0, 0.6),
    WideRule("M4.e", "Metal4", METAL4, 0.39, 1.0, 0.24),
    WideRule("M4.f", "Metal4", METAL4, 10.0, 10.0, 0.6),
    WideRule("M5.e", "Metal5", METAL5, 0.39, 1.0, 0.24),
    WideRule("M5.f", "Metal5", METAL5, 10.0, 10.0, 0.6),
    WideRule("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0, exempt=IND),  # recommended rule
)


@dataclass
class Result:
    name: str
    violations: int
    worst: float = None  # um, None when no shape is subject to the rule
    reason: str = ""

    def line(self):
        if self.worst is None:
            worst = f"none ({self.reason})"
        elif math.isinf(self.worst):
            worst = f"inf ({self.reason})"
        else:
            worst = f"{self.worst:.3f}"
        return f"{self.name} violations = {self.violations} worst_um = {worst}"


class LayoutError(Exception):
    pass


# LAYOUT

def load_cell(path, cell_name):
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise LayoutError(f"cannot open {path}: {error.strerror}")
    if header != GDS_HEADER:
        raise LayoutError(f"{path} is not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"{path} has no top cell")
        if len(tops) > 1:
            names = ", ".join(top.name for top in tops)
            raise LayoutError(f"{path} has several top cells ({names}), name one with --cell")
        cell = tops[0]

    if cell.bbox().empty():
        raise LayoutError(f"cell {cell.name} in {path} holds no shapes")
    return layout, cell


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, microns):
    return round(microns / layout.dbu)


# LU.b

def disk(radius):
    # Vertices are cut toward the centre, so the disk lies inside the true circle
    # and a distance can read up to about two database units long, never short.
    count = 8 * math.ceil(math.pi / math.acos(1.0 - 0.5 / radius) / 8)
    points = []
    for step in range(count):
        angle = 2.0 * math.pi * step / count
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def left_over(areas, ties, radius):
    """Parts of the areas farther than radius from every tie."""
    if radius == 0 or areas.is_empty():
        return areas

    # Bevelled sizing stays inside the true reach, and two database units less keep
    # it there after grid snapping. It clears most of the area before the exact pass.
    residual = areas - ties.sized(radius - 2, radius - 2, 0) if radius > 2 else areas
    boxes = db.Region()
    for polygon in residual.each():
        boxes.insert(polygon.bbox())
    edges = list(ties.edges().interacting(boxes.sized(radius + 2)).each())

    # Small batches keep the boolean cheap. One union of every grown edge would
    # spend its time on the crossings of disks that overlap by the hundred.
    circle = disk(radius)
    for first in range(0, len(edges), 64):
        batch = edges[first:first + 64]
        covered = db.Region()
        covered.insert(db.Edges(batch).extended(0, 0, radius, radius, False))
        for x, y in {(point.x, point.y) for edge in batch for point in (edge.p1, edge.p2)}:
            covered.insert(circle.moved(x, y))
        residual = residual - covered
        if residual.is_empty():
            break
    return residual


def cover_radius(residual, ties, low, bound):
    # growing steps up to a radius that covers the residual
    high, step = low, 2
    while True:
        high = min(low + step, bound)
        remainder = left_over(residual, ties, high)
        if remainder.is_empty():
            break
        if high == bound:
            raise LayoutError("N+ Activ found out of reach of every tie")
        low, residual, step = high, remainder, 2 * step

    # bisection down to one database unit
    while high - low > 1:
        middle = (low + high) // 2
        remainder = left_over(residual, ties, middle)
        if remainder.is_empty():
            high = middle
        else:
            low, residual = middle, remainder
    return high


def latchup(layout, cell):
    activ = flat(layout, cell, ACTIV)
    if activ.is_empty():
        return Result("LU.b", 0, None, "no Activ shapes")
    nwell = flat(layout, cell, NWELL)
    digisub = flat(layout, cell, DIGISUB)

    # substrate outside NWell
    digisub_rim = digisub - digisub.sized(-max(1, to_dbu(layout, 0.001)))
    pwell = db.Region(cell.bbox()) - flat(layout, cell, PWELL_BLOCK) - nwell - digisub_rim

    # N+ areas and substrate ties
    psd = flat(layout, cell, PSD)
    areas = (activ - psd - flat(layout, cell, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell

    if areas.is_empty():
        return Result("LU.b", 0, None, "no N+ Activ outside NWell")
    if ties.is_empty():
        return Result("LU.b", areas.count(), math.inf, "no substrate tie")

    # The kit's deck grows the ties in 0.5 um octagon steps and flags only N+ areas
    # that no grown tie touches. The rule text asks for every part of an area, so the
    # far point is measured here, and a long area tied at one end fails.
    limit = to_dbu(layout, LATCHUP_DISTANCE)
    uncovered = left_over(areas, ties, limit)
    violations = areas.overlapping(uncovered).count()

    # One piece is searched at a time, the largest first, and the rest are then tried
    # at the radius found, so only the pieces that raise the worst distance are searched.
    extent = cell.bbox()
    bound = extent.width() + extent.height() + 4
    worst, residual = (0, areas) if uncovered.is_empty() else (limit, uncovered)
    while True:
        residual = left_over(residual, ties, worst)
        if residual.is_empty():
            break
        piece = db.Region(max(residual.each(), key=lambda polygon: polygon.bbox().area()))
        worst = cover_radius(piece, ties, worst, bound)
    return Result("LU.b", violations, worst * layout.dbu)


# WIDE-LINE SPACE

def wide_space(layout, cell, rule):
    metal = flat(layout, cell, rule.layer)
    if metal.is_empty():
        return Result(rule.name, 0, None, f"no {rule.metal} shapes")
    candidates = metal - flat(layout, cell, rule.exempt) if rule.exempt else metal

    half = rule.width / 2.0 / layout.dbu
    if abs(half - round(half)) > 1e-6:
        raise LayoutError(f"database unit {layout.dbu} um cannot hold half of {rule.width} um")
    half = round(half)
    wide = candidates.sized(-half).sized(half) & candidates
    if wide.is_empty():
        return Result(rule.name, 0, None, f"no {rule.metal} line wider than {rule.width:g} um")

    # The check runs on edges, not polygons. A polygon check lets the metal edge
    # that coincides with a wide line's edge shield it, and then misses two wide
    # lines side by side and any notch inside one shape.
    metal_edges = metal.edges()
    wide_edges = wide.edges() & metal_edges
    run = to_dbu(layout, rule.run) + 1

    def pairs(distance):
        return metal_edges.separation_check(
            wide_edges, distance, metrics=db.Edges.Projection, min_projection=run)

    space = to_dbu(layout, rule.space)
    found = pairs(space)
    violations = found.polygons().merged().count()

    # nearest pair beyond the rule value
    extent = cell.bbox()
    window = space
    while found.is_empty() and window < extent.width() + extent.height():
        window *= 2
        found = pairs(window)
    if found.is_empty():
        return Result(rule.name, 0, None,
                      f"no {rule.metal} edge faces a wide line over a run above {rule.run:g} um")
    worst = min(pair.distance() for pair in found.each())
    return Result(rule.name, violations, worst * layout.dbu)


# COMMAND

def check(layout, cell):
    return [latchup(layout, cell)] + [wide_space(layout, cell, rule) for rule in WIDE_RULES]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line space rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check instead of the single top cell")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = load_cell(arguments.gds, arguments.cell)
        results = check(layout, cell)
    except LayoutError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2

    for result in results:
        print(result.line())
    return 1 if any(result.violations for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
