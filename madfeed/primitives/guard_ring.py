from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from madfeed import kit
from madfeed.kit import rule
from madfeed.primitive import (Primitive, area_um2, array_in, check_count, check_length,
                               pin_on_wire, rect)
from madfeed.primitive import entry


@dataclass(frozen=True)
class GuardRingParams:
    width: float = 0.6  # inner box, um
    height: float = 0.6
    ring: float = 0.5  # ring width, um
    rows: int = 1  # contact rows
    name: str = "guard_ring"

    def __post_init__(self):
        check_length("width", self.width, 0.5, 2000.0)
        check_length("height", self.height, 0.5, 2000.0)
        check_length("ring", self.ring, 0.3, 10.0)
        check_count("rows", self.rows, 1, 20)
        need = rows_width(self.rows)
        if self.ring + 1e-9 < need:
            raise ValueError(f"ring = {self.ring} um holds fewer than rows = {self.rows} contact rows "
                             f"(needs at least {need:.2f} um)")


def rows_width(rows: int) -> float:
    """Ring width that holds ROWS contact rows with Activ around them."""
    return round(rows * rule("Cnt_a") + (rows - 1) * rule("Cnt_b") + 2 * rule("Cnt_c"), 6)


def draw_ring(cell: kdb.Cell, x1, y1, x2, y2, ring=0.5, rows=1, psd=True, cut=None) -> list:
    """A contacted substrate ring whose inner edge is the box, returned as its Metal1 sides.

    CUT = (left, right) leaves that opening in the top side, so the ring is no closed loop.
    """
    edge = rule("Cnt_c")
    psd_over = rule("pSD_c1")
    sides = [
        (x1 - ring, y1 - ring, x1, y2 + ring),  # left
        (x2, y1 - ring, x2 + ring, y2 + ring),  # right
        (x1, y1 - ring, x2, y1),  # bottom
    ]
    if cut is None:
        sides.append((x1, y2, x2, y2 + ring))
    else:
        sides += [(x1, y2, cut[0], y2 + ring), (cut[1], y2, x2, y2 + ring)]
    metal = []
    for i, (sx1, sy1, sx2, sy2) in enumerate(sides):
        rect(cell, "Activ", sx1, sy1, sx2, sy2)
        metal.append(rect(cell, "Metal1", sx1, sy1, sx2, sy2))
        side_cuts(cell, sx1, sy1, sx2, sy2, ring, rows, along_x=i >= 2)
    if psd:
        layout = cell.layout()
        outer = kdb.DBox(x1 - ring - psd_over, y1 - ring - psd_over,
                         x2 + ring + psd_over, y2 + ring + psd_over)
        inner = kdb.DBox(x1 + psd_over, y1 + psd_over, x2 - psd_over, y2 - psd_over)
        region = kdb.Region(outer.to_itype(layout.dbu))
        # a hole under the least enclosed area of pSD.l is left filled
        if inner.width() * inner.height() >= rule("pSD_l") - 1e-9:
            region -= kdb.Region(inner.to_itype(layout.dbu))
        if cut is not None:
            opening = kdb.DBox(cut[0] + psd_over, y2 - 1.0, cut[1] - psd_over, y2 + ring + 1.0)
            region -= kdb.Region(opening.to_itype(layout.dbu))
        cell.shapes(kit.layer_index(layout, "pSD")).insert(region)
    return metal


def side_cuts(cell, x1, y1, x2, y2, ring, rows, along_x):
    """ROWS of contacts across one side of the ring, in columns along it.

    Past four rows the columns stand Cnt.b1 apart, which the rule asks in one direction only, so
    the rows keep Cnt.b and the ring width of rows_width.
    """
    size, space, edge = rule("Cnt_a"), rule("Cnt_b"), rule("Cnt_c")
    along = rule("Cnt_b1") if rows > rule("Cnt_b1_nr") else space
    across = (ring - rows_width(rows)) / 2 + edge
    if along_x:
        # the top and bottom sides keep their columns one space clear of the corner contacts
        end = along + edge
        if x2 - x1 < size + 2 * end - 1e-9:
            return  # too short for a cut, so tied through the contacted sides
        xs = array_in(x1, y1, x2, y2, size, along, end, across)
        ys = array_in(x1, y1, x2, y2, size, space, end, across)
    else:
        xs = array_in(x1, y1, x2, y2, size, space, across)
        ys = array_in(x1, y1, x2, y2, size, along, across)
    centres_x = sorted({x for x, _ in xs})
    centres_y = sorted({y for _, y in ys})
    for cx in centres_x:
        for cy in centres_y:
            rect(cell, "Cont", cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


@entry("guard_ring")
def guard_ring(params: GuardRingParams, layout: kdb.Layout) -> Primitive:
    cell = layout.create_cell(params.name)
    metal = draw_ring(cell, 0, 0, params.width, params.height, params.ring, params.rows)
    pins = []
    pin_on_wire(cell, pins, "VSS", "Metal1", metal[0], size=min(0.3, params.ring))
    subckt = f".subckt {params.name} VSS\n.ends {params.name}\n"
    return Primitive(cell=cell, subckt=subckt, pins=pins, area_um2=area_um2(cell))
