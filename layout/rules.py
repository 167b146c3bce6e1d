#!/usr/bin/env python3
"""The latch-up tie distance and the wide-metal spaces of a GDS, measured beside the kit's DRC."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

# layers of the kit's layer table (sg13g2.lyp)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# values of the kit's rule table, under its rule names
LU_B_UM = 20.0

# every layer that a drawn analog block holds
NEEDED = {"Activ": ACTIV, "Metal1": METALS["Metal1"]}


@dataclass(frozen=True)
class Spacing:
    rule: str
    layer: str
    width_um: float
    run_um: float
    space_um: float


SPACINGS = [Spacing("M1.e", "Metal1", 0.3, 1.0, 0.22), Spacing("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for n in range(2, 6):
    SPACINGS += [Spacing(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24), Spacing(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6)]
SPACINGS.append(Spacing("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# vertices of the circle that dilates a tie; inscribed, so a distance reads at most 0.01% long
CIRCLE_POINTS = 256


class RuleError(RuntimeError):
    pass


@dataclass
class Result:
    rule: str
    violations: int
    worst_um: float | None
    text: str

    def line(self):
        noun = "violation" if self.violations == 1 else "violations"
        return f"{self.rule}: {self.violations} {noun}, {self.text}"


class Design:
    def __init__(self, path, top):
        if not os.path.isfile(path):
            raise RuleError(f"no GDS at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise RuleError(f"{path} cannot be read: {error}") from None
        self.cell = self.layout.cell(top)
        if self.cell is None:
            raise RuleError(f"{path} has no cell {top}")
        self.dbu = self.layout.dbu
        for name, layer in NEEDED.items():
            if self.region(layer).is_empty():
                raise RuleError(f"{top} has no shapes on {name} {layer[0]}/{layer[1]}")

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def units(self, um):
        return int(round(um / self.dbu))

    def microns(self, units):
        return units * self.dbu


def circle(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(i * step)), round(radius * math.sin(i * step)))
                       for i in range(CIRCLE_POINTS)])


def dilated(region, radius):
    """Every point within radius (database units) of the region."""
    disk = circle(radius)
    reach = region.dup()

    # each edge swept sideways and a disk on each vertex, far faster than a Minkowski sum on rings
    for edge in region.edges().each():
        length = math.hypot(edge.dx(), edge.dy())
        nx, ny = -edge.dy() / length * radius, edge.dx() / length * radius
        first, second = edge.p1, edge.p2
        reach.insert(db.Polygon([db.Point(round(first.x + nx), round(first.y + ny)),
                                 db.Point(round(second.x + nx), round(second.y + ny)),
                                 db.Point(round(second.x - nx), round(second.y - ny)),
                                 db.Point(round(first.x - nx), round(first.y - ny))]))
        reach.insert(disk.moved(first.x, first.y))
    return reach.merged()


def beyond(area, ties, radius):
    """The part of area farther than radius (database units) from every tie."""
    if radius <= 0:
        return area - ties
    return area - dilated(ties, radius)


def lu_b(design):
    # derivations of the kit's ihp-sg13g2.drc: pwell, nactiv, ptap, nact_fet
    extent = db.Region(design.cell.bbox())
    digisub = design.region(DIGISUB)
    gap = digisub - digisub.sized(-max(1, design.units(0.001)))
    pwell = extent - design.region(PWELL_BLOCK) - design.region(NWELL) - gap
    activ = design.region(ACTIV)
    nplus = (activ - (design.region(PSD) + design.region(NSD_BLOCK))) & pwell
    ties = activ & design.region(PSD) & pwell

    rule = f"N+ area outside a well to a substrate tie (at most {LU_B_UM:g} um)"
    if nplus.is_empty():
        return Result("LU.b", 0, None, "no N+ area outside a well")
    if ties.is_empty():
        return Result("LU.b", len(nplus.merged()), math.inf, f"no substrate tie, {rule}")

    limit = design.units(LU_B_UM)
    violations = len(beyond(nplus, ties, limit).merged())

    # least dilation that covers every part of the N+ area
    low, high = 0, 1
    while not beyond(nplus, ties, high).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    worst = design.microns(high)
    return Result("LU.b", violations, worst, f"farthest {worst:.3f} um, {rule}")


def spacing(design, rule):
    metal = design.region(METALS[rule.layer])
    if metal.is_empty():
        return Result(rule.rule, 0, None, f"{rule.layer} not drawn")

    # the kit leaves inductor TopMetal2 out of its wide lines
    source = metal - design.region(IND) if rule.layer == "TopMetal2" else metal
    half = design.units(rule.width_um) // 2
    wide = source.sized(-half).sized(half) & source
    text = (f"{rule.layer} wider than {rule.width_um:g} um over a run above {rule.run_um:g} um "
            f"(at least {rule.space_um:g} um)")
    if wide.is_empty():
        return Result(rule.rule, 0, None, f"none drawn, {text}")

    # wide lines against each other, then against the rest of the layer. Checked against the
    # whole layer, each wide line is shielded by its own copy and two wide lines pass at any space.
    limit = design.units(rule.space_um)
    window = 2 * limit
    run = design.units(rule.run_um) + 1
    pairs = wide.space_check(window, False, db.Metrics.Projection, None, run, None)
    pairs += wide.separation_check(metal - wide, window, False, db.Metrics.Projection, None, run, None)
    distances = [pair.distance() for pair in pairs.each()]
    violations = sum(1 for distance in distances if distance < limit)
    if not distances:
        return Result(rule.rule, 0, None, f"no space under {design.microns(window):g} um beside {text}")
    worst = design.microns(min(distances))
    return Result(rule.rule, violations, worst, f"closest {worst:.3f} um beside {text}")


def measure(path, top):
    design = Design(path, top)
    return [lu_b(design)] + [spacing(design, rule) for rule in SPACINGS]


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and the wide-metal spaces of a GDS")
    parser.add_argument("gds")
    parser.add_argument("top")
    options = parser.parse_args(argv)
    try:
        results = measure(options.gds, options.top)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for result in results:
        print(result.line())
    failed = sum(result.violations for result in results)
    noun = "violation" if failed == 1 else "violations"
    print(f"rules: {failed} {noun} in {options.top}" if failed else f"rules: {options.top} passes")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
