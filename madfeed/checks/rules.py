import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from madfeed import kit

DISK_POINTS = 256  # multiple of 4, so axis directions are exact
BISECTIONS = 40


def tie_reach() -> float:
    return kit.rule("LU_b")


def wide_spacing_rules() -> list:
    """(layer, rule, line wider than, run above, space at least), in um, from the kit's values."""
    def entry(metal, kind):
        key = f"M1_{kind}" if metal == "Metal1" else f"Mn_{kind}"
        return (metal, f"M{metal[-1]}.{kind}", kit.rule(f"{key}_w"), kit.rule(f"{key}_cr"), kit.rule(key))

    lower = kit.METALS[1:5]
    table = [entry("Metal1", "e"), entry("Metal1", "f")]
    table += [entry(metal, "e") for metal in lower] + [entry(metal, "f") for metal in lower]
    table.append(("TopMetal2", "TM2.bR", kit.rule("TM2_bR_w"), kit.rule("TM2_bR_cr"), kit.rule("TM2_bR")))
    return table


def rule_order() -> list:
    return ["LU.b"] + [rule for _, rule, *_ in wide_spacing_rules()]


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


def load(path) -> tuple[kdb.Layout, kdb.Cell]:
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: cannot read layout: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RulesError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def check(path) -> list[Violation]:
    layout, top = load(path)
    found = latchup(layout, top) + wide_spacing(layout, top)
    order_of_rules = rule_order()
    return sorted(found, key=lambda v: (order_of_rules.index(v.rule), order(v), v.x, v.y))


def order(violation):
    return -violation.value if violation.rule == "LU.b" else violation.value


# LU.B

def disk(radius) -> kdb.Polygon:
    points = [kdb.Point(round(radius * math.cos(2 * math.pi * k / DISK_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / DISK_POINTS)))
              for k in range(DISK_POINTS)]
    return kdb.Polygon(points)


def reach(ties: kdb.Region, radius) -> kdb.Region:
    # Grow by sweeping a disk along every edge, so ties with holes (guard rings) reach inwards too.
    pen = disk(radius)
    grown = kdb.Region()
    for edge in ties.edges():
        grown.insert(pen.minkowski_sum(edge, False))
    return (grown + ties).merged()


def farthest(piece: kdb.Region, ties: kdb.Region, dbu):
    box = piece.bbox()
    anchor = next(next(ties.each()).each_point_hull())
    corners = [box.p1, box.p2, kdb.Point(box.left, box.top), kdb.Point(box.right, box.bottom)]
    low = tie_reach() / dbu
    high = max(corner.distance(anchor) for corner in corners) + 1
    nearby = ties.interacting(kdb.Region(box.enlarged(math.ceil(high))))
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
    activ = kit.region(layout, top, "Activ")
    psd = kit.region(layout, top, "pSD")
    not_pwell = kit.region(layout, top, "NWell") + kit.region(layout, top, "PWell", "block")

    # N+ Activ in PWell
    nsd = kit.region(layout, top, "nSD")
    nplus = activ - (psd + kit.region(layout, top, "nSD", "block")) + (activ & nsd)
    nplus_pwell = (nplus - not_pwell).merged()

    # substrate tie, P+ Activ in PWell with Cont
    pplus_pwell = (activ & psd) - not_pwell - kit.region(layout, top, "GatPoly")
    ties = pplus_pwell.merged().interacting(kit.region(layout, top, "Cont"))

    if nplus_pwell.is_empty():
        return []
    if ties.is_empty():
        return [Violation("LU.b", "Activ", c.x * dbu, c.y * dbu, math.inf, tie_reach())
                for c in (p.bbox().center() for p in nplus_pwell.each())]

    found = []
    uncovered = nplus_pwell - reach(ties, tie_reach() / dbu)
    for polygon in uncovered.merged().each():
        value, centre = farthest(kdb.Region(polygon), ties, dbu)
        found.append(Violation("LU.b", "Activ", centre.x * dbu, centre.y * dbu, value, tie_reach()))
    return found


# WIDE-METAL SPACING

def wide_spacing(layout, top) -> list[Violation]:
    dbu = layout.dbu
    found = []
    for name, rule, width, run, space in wide_spacing_rules():
        metal = kit.region(layout, top, name)
        if metal.is_empty():
            continue
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)  # parts wider than the limit

        # Shielding stays off: with it on, the edge of a wide line hides that same line from its wide
        # neighbour, so two wide lines (or a notch in one) too close would pass, as they do in the kit deck.
        pairs = metal.separation_check(wide, round(space / dbu), False, kdb.Region.Euclidian, None,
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
        print("usage: python -m madfeed.checks.rules GDS [GDS ...]", file=sys.stderr)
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
