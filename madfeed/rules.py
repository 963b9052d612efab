"""Own measurement of the kit's rules LU.b and wide-metal spacing on a GDS."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from madfeed import kit

TIE_REACH = 20.0  # LU.b
DISK_POINTS = 256  # multiple of 4, so axis directions are exact
BISECTIONS = 40

# layer, rule, line wider than, run above, space at least (um)
WIDE_SPACING = [
    ("Metal1", "M1.e", 0.30, 1.0, 0.22),
    ("Metal1", "M1.f", 10.0, 10.0, 0.60),
    *[(f"Metal{n}", f"M{n}.e", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"Metal{n}", f"M{n}.f", 10.0, 10.0, 0.60) for n in range(2, 6)],
    ("TopMetal2", "TM2.bR", 5.0, 50.0, 5.00),
]

RULES = ["LU.b"] + [rule for _, rule, *_ in WIDE_SPACING]


class RulesError(RuntimeError):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    x: float  # um
    y: float  # um
    value: float  # um, measured space or distance to the nearest tie
    limit: float  # um

    def __str__(self):
        if self.rule == "LU.b" and math.isinf(self.value):
            text = "no substrate tie in the cell"
        elif self.rule == "LU.b":
            text = f"distance to tie {self.value:.3f} um > {self.limit:.3f} um"
        else:
            text = f"space {self.value:.3f} um < {self.limit:.3f} um"
        return f"{self.rule:7s} {self.layer:10s} at ({self.x:.3f}, {self.y:.3f}) um  {text}"


def load(path) -> tuple[db.Layout, db.Cell]:
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: cannot read layout: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RulesError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def shapes(layout, top, name) -> db.Region:
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def check(path) -> list[Violation]:
    layout, top = load(path)
    found = latchup(layout, top) + wide_spacing(layout, top)
    return sorted(found, key=lambda v: (RULES.index(v.rule), order(v), v.x, v.y))


def order(violation):
    return -violation.value if violation.rule == "LU.b" else violation.value


# LU.B

def disk(radius) -> db.Polygon:
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISK_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / DISK_POINTS)))
              for k in range(DISK_POINTS)]
    return db.Polygon(points)


def reach(ties: db.Region, radius) -> db.Region:
    # Grow by sweeping a disk along every edge, so ties with holes (guard rings) reach inwards too.
    pen = disk(radius)
    grown = db.Region()
    for edge in ties.edges():
        grown.insert(pen.minkowski_sum(edge, False))
    return (grown + ties).merged()


def farthest(piece: db.Region, ties: db.Region, dbu):
    box = piece.bbox()
    anchor = next(next(ties.each()).each_point_hull())
    corners = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]
    low = TIE_REACH / dbu
    high = max(corner.distance(anchor) for corner in corners) + 1
    nearby = ties.interacting(db.Region(box.enlarged(math.ceil(high))))
    left = piece
    for _ in range(BISECTIONS):
        if high - low <= 1:
            break
        middle = (low + high) / 2
        rest = piece - reach(nearby, middle)
        if rest.is_empty():
            high = middle
        else:
            low, left = middle, rest
    return high * dbu, left.bbox().center()


def latchup(layout, top) -> list[Violation]:
    dbu = layout.dbu
    activ = shapes(layout, top, "Activ.drawing")
    psd = shapes(layout, top, "pSD.drawing")
    not_pwell = shapes(layout, top, "NWell.drawing") + shapes(layout, top, "PWell.block")

    # N+ Activ in PWell
    nsd = shapes(layout, top, "nSD.drawing")
    nplus = activ - (psd + shapes(layout, top, "nSD.block")) + (activ & nsd)
    nplus_pwell = (nplus - not_pwell).merged()

    # substrate tie, P+ Activ in PWell with Cont
    pplus_pwell = (activ & psd) - not_pwell - shapes(layout, top, "GatPoly.drawing")
    ties = pplus_pwell.merged().interacting(shapes(layout, top, "Cont.drawing"))

    if nplus_pwell.is_empty():
        return []
    if ties.is_empty():
        return [Violation("LU.b", "Activ", c.x * dbu, c.y * dbu, math.inf, TIE_REACH)
                for c in (p.bbox().center() for p in nplus_pwell.each())]

    found = []
    uncovered = nplus_pwell - reach(ties, TIE_REACH / dbu)
    for polygon in uncovered.merged().each():
        value, centre = farthest(db.Region(polygon), ties, dbu)
        found.append(Violation("LU.b", "Activ", centre.x * dbu, centre.y * dbu, value, TIE_REACH))
    return found


# WIDE-METAL SPACING

def wide_spacing(layout, top) -> list[Violation]:
    dbu = layout.dbu
    found = []
    for name, rule, width, run, space in WIDE_SPACING:
        metal = shapes(layout, top, f"{name}.drawing")
        if metal.is_empty():
            continue
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)  # parts wider than the limit

        # Shielding stays off: with it on, the edge of a wide line hides that same line from its wide
        # neighbour, so two wide lines (or a notch in one) too close would pass, as they do in the kit deck.
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None,
                                       round(run / dbu) + 1, None, False)
        seen = set()  # one entry per gap, also when both lines are wide
        for pair in pairs.each():
            key = (str(pair.bbox()), pair.distance())
            if key in seen:
                continue
            seen.add(key)
            centre = pair.bbox().center()
            found.append(Violation(rule, name, centre.x * dbu, centre.y * dbu, pair.distance() * dbu, space))
    return found


# COMMAND LINE

def main(argv=None) -> int:
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python -m madfeed.rules GDS [GDS ...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            found = check(path)
        except (RulesError, kit.KitError) as error:
            print(f"error: {error}", file=sys.stderr)
            status = 2
            continue
        print(f"{path}: {len(found)} violation{'' if len(found) == 1 else 's'}")
        for violation in found:
            print(f"  {violation}")
        if found and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
