from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as kdb

from madfeed import kit
from madfeed import partial_inductance as partial
from madfeed.inductor_model import (D_MIN, LEAD, PITCH_STEP, S_MAX, S_MIN, TURNS_MAX, TURNS_MIN, W_MIN,
                                    Spiral, feed_separation, pcell_min_d)
from madfeed.kit import GRID
from madfeed.primitive import (Primitive, area_um2, check_count, check_length, cuts, on_grid, pcell,
                               pin_on_wire, rect, shapes_of, um)
from madfeed.primitive import entry
from madfeed.primitives.guard_ring import draw_ring

RING_GAP = 1.0  # ring inside edge to the IND keep-out, um
RING = 0.5
CUT = 2.0  # opening in the ring, so it is no shorted turn
STUB = kit.rule("TM2_a")  # TopMetal2 below each lead, holding the pin
W_DRAWN = round(kit.rule("Slt_c") - 2 * GRID, 6)  # widest track without slits, on the inductor2 grid
KEEP_OUT = kit.rule("GFil_i")  # widest no-fill area across


@dataclass(frozen=True)
class InductorParams:
    w: float = 5.0  # um
    s: float = 2.1  # um
    d: float = 60.0  # inner diameter across flats, um
    turns: int = 2
    ring: bool = False  # grounded substrate ring with one cut
    name: str = "spiral"

    def __post_init__(self):
        # A track as wide as Slt.c needs slits, which the kit's LVS deck would read as a narrower w.
        # The PCell covers its keep-out with no-fill layers, which GFil.i limits in size, so the
        # turns and the greatest d follow from w and s.
        check_length("w", self.w, W_MIN, W_DRAWN)
        check_length("s", self.s, S_MIN, S_MAX)
        check_count("turns", self.turns, TURNS_MIN, TURNS_MAX)
        # the PCell halves w + s for the feeds of one and two turns, which a 5 nm step puts off grid
        if self.turns <= 2 and not on_grid(self.s, 2 * GRID):
            raise ValueError(f"s = {self.s} um is off the 0.01 um grid on which inductor2 draws one and two "
                             f"turns (allowed {S_MIN} to {S_MAX} um in steps of 0.01 um at turns = {self.turns})")
        if keep_out(self.w, self.s, least_d(self.w, self.s, self.turns), self.turns) > KEEP_OUT + 1e-6:
            most = max((n for n in range(1, self.turns)
                        if keep_out(self.w, self.s, least_d(self.w, self.s, n), n) <= KEEP_OUT + 1e-6),
                       default=0)
            raise ValueError(f"turns = {self.turns} is outside the allowed range 1 to {most} at w = {self.w} "
                             f"um and s = {self.s} um, whose keep-out would pass {KEEP_OUT:g} um (GFil.i)")
        least = least_d(self.w, self.s, self.turns)
        greatest = round(least + KEEP_OUT - keep_out(self.w, self.s, least, self.turns), 6)
        check_length("d", self.d, least, greatest)
        Spiral(self.w, self.s, self.d, self.turns)
        if not isinstance(self.ring, bool):
            raise ValueError(f"ring = {self.ring!r} is not true or false")

    @property
    def spiral(self) -> Spiral:
        return Spiral(self.w, self.s, self.d, self.turns)


def least_d(w: float, s: float, turns: int) -> float:
    """Least inner diameter the model takes, on the PCell's 0.01 um grid."""
    least = max(D_MIN, pcell_min_d(w, s, turns))
    return round(math.ceil(round(least / (2 * GRID), 6)) * 2 * GRID, 6)


def keep_out(w: float, s: float, d: float, turns: int) -> float:
    """Width of the PCell's IND keep-out across flats, the octagon its no-fill layers cover."""
    return round(d + 2 * turns * (w + s + PITCH_STEP) - 2 * s + 2 * LEAD, 6)


def route_inductance(routes: dict, plane: str | None = None) -> float:
    """The LA route walked towards the spiral and the LB route away from it, as one path, in H.

    ROUTES maps LA and LB to (start, end, width) in um of a straight TopMetal2 run. PLANE names a
    ground metal below, whose return is taken as the route's image.
    """
    bottom, thickness = partial.metal_stack()["TopMetal2"]
    z = bottom + thickness / 2
    bars = []
    for side in ("LA", "LB"):
        (x1, y1), (x2, y2), width = routes[side]
        if side == "LA":
            (x1, y1), (x2, y2) = (x2, y2), (x1, y1)
        if abs(y2 - y1) > 1e-6:
            bars.append(partial.Bar((x1 * 1e-6, y1 * 1e-6, z), (x2 * 1e-6, y2 * 1e-6, z), width * 1e-6,
                                    thickness))
    if not bars:
        return 0.0
    height = None if plane is None else partial.plane_height("TopMetal2", plane)
    return partial.path_inductance(bars, plane=None if height is None else z - height)


def planned_route(spiral: Spiral, legs=(0.0, 0.0), plane: str | None = "Metal1") -> float:
    """Series inductance (H) of the stubs with straight TopMetal2 legs of LEGS um drawn on down from
    them, as a block routes a spiral, over a ground plane of PLANE."""
    half = feed_separation(spiral) / 2
    start = 0.0 if spiral.turns == 1 else -1.0  # where the TopMetal2 of a lead begins
    foot = -1.0 - STUB
    routes = {"LA": ((-half, start), (-half, foot - legs[0]), spiral.w),
              "LB": ((half, start), (half, foot - legs[1]), spiral.w)}
    return route_inductance(routes, plane)


@entry("inductor")
def inductor(params: InductorParams, layout: kdb.Layout) -> Primitive:
    cell = layout.create_cell(params.name)
    spiral = pcell(layout, "inductor2", {"w": um(params.w), "s": um(params.s), "d": um(params.d),
                                         "nr_r": params.turns})
    cell.insert(kdb.DCellInstArray(spiral.cell_index(), kdb.DTrans()))
    keep_out = shapes_of(layout, spiral, "IND")[0]

    # PORTS ON THE LEADS
    # The PCell draws its leads on TopMetal1 from two turns up and on TopMetal2 for one turn. Each
    # lead ends in a TopMetal2 stub under the keep-out, so the pins lie on TopMetal2 for every turn
    # count and a block's route does not change when the turns do.
    pins = []
    below = kdb.Region(kdb.DBox(keep_out.left, keep_out.bottom - 10, keep_out.right,
                                keep_out.bottom).to_itype(layout.dbu))
    for metal in ("TopMetal1", "TopMetal2"):
        drawn = kit.region(layout, spiral, metal)
        leads = [piece.bbox().to_dtype(layout.dbu) for piece in (drawn & below).each()]
        if leads:
            break
    leads.sort(key=lambda b: b.left)
    if len(leads) != 2:
        raise RuntimeError(f"inductor2 drew {len(leads)} leads at its edge, expected 2")
    routes = {}
    for name, lead in zip(("LA", "LB"), leads):
        stub = rect(cell, "TopMetal2", lead.left, lead.bottom - STUB, lead.right, lead.bottom)
        if metal == "TopMetal1":
            rect(cell, "TopMetal1", stub.left, stub.bottom, stub.right, stub.top)
            cuts(cell, "TopVia2", stub.left, stub.bottom, stub.right, stub.top,
                 margin=max(kit.rule("TV2_c"), kit.rule("TV2_d")))
        pin_on_wire(cell, pins, name, "TopMetal2", stub, size=1.0)
        # a one-turn lead is TopMetal2 from the keep-out's edge, the others start at the stub
        start = keep_out.bottom if metal == "TopMetal2" else stub.top
        routes[name] = ((stub.center().x, start), (stub.center().x, stub.bottom), stub.width())

    # the stubs are the route from the spiral to its pins, as extraction reads it
    lroute = route_inductance(routes)

    # RING, CUT AT THE TOP
    if params.ring:
        x1, y1 = keep_out.left - RING_GAP, keep_out.bottom - RING_GAP
        x2, y2 = keep_out.right + RING_GAP, keep_out.top + RING_GAP
        middle = round((x1 + x2) / 2, 3)
        sides = draw_ring(cell, x1, y1, x2, y2, RING, 1, cut=(middle - CUT / 2, middle + CUT / 2))
        pin_on_wire(cell, pins, "VSS", "Metal1", sides[0], size=0.3)
    else:
        # a small tie keeps the bare spiral's substrate terminal on a labelled net
        tie = rect(cell, "Metal1", keep_out.left - 3.0, keep_out.bottom, keep_out.left - 1.0,
                   keep_out.bottom + 2.0)
        rect(cell, "Activ", tie.left, tie.bottom, tie.right, tie.top)
        over = kit.rule("pSD_c1")
        rect(cell, "pSD", tie.left - over, tie.bottom - over, tie.right + over, tie.top + over)
        cuts(cell, "Cont", tie.left, tie.bottom, tie.right, tie.top)
        pin_on_wire(cell, pins, "VSS", "Metal1", tie, size=0.3)

    subckt = (f".subckt {params.name} LA LB VSS\n"
              f"XL1 LA LB VSS inductor {params.spiral.spice_params()} lroute={lroute:.4g}\n"
              f".ends {params.name}\n")
    return Primitive(cell=cell, subckt=subckt, pins=pins, area_um2=area_um2(cell))
