from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as kdb

from madfeed import kit
from madfeed.kit import GRID, rule
from madfeed.primitive import (Primitive, area_um2, check_count, check_finger, check_length, cuts,
                               on_grid, pcell, pin_on_wire, rect, shapes_of, snap, um, via_stack)
from madfeed.primitive import entry
from madfeed.primitives.guard_ring import draw_ring

UNIT_GAP = 0.42  # Activ to Activ between units, um
BAR = 0.30  # poly bar
GATE_M1 = 0.40  # Metal1 over the bar
STRIP = 0.29  # Metal1 and Metal2 over a source or drain strip
BUS = 0.5  # Metal3 bus
RING_GAP = 1.0


@dataclass(frozen=True)
class NmosMirrorParams:
    w: float = 2.0  # unit width, all fingers, um
    l: float = 0.5  # um
    ng: int = 2  # fingers per unit
    ratio: int = 1  # output units per reference unit
    dummies: int = 1  # each side
    order: str = ""  # R and O from the left, R in the middle when empty
    name: str = "mirror"

    def __post_init__(self):
        least_finger = rule("Act_a")
        check_length("w", self.w, least_finger, 100.0)
        check_length("l", self.l, rule("Gat_a"), 10.0)
        check_count("ng", self.ng, 1, 32)
        check_count("ratio", self.ratio, 1, 16)
        check_count("dummies", self.dummies, 0, 4)
        finger = self.w / self.ng
        if finger < least_finger - 1e-9:
            raise ValueError(f"w = {self.w} um over ng = {self.ng} gives {finger:.4f} um fingers, "
                             f"under the {least_finger} um minimum of Act.a")
        if not on_grid(finger, GRID):
            raise ValueError(f"w = {self.w} um over ng = {self.ng} gives {finger:.5f} um fingers, "
                             f"off the {GRID} um grid")
        check_finger("w", self.w, self.ng)
        if self.order:
            if set(self.order) - {"R", "O"} or self.order.count("R") != 1 \
                    or self.order.count("O") != self.ratio:
                raise ValueError(f"order = {self.order!r} must hold one R and ratio = {self.ratio} O")

    @property
    def sequence(self) -> str:
        core = self.order or "O" * (self.ratio // 2) + "R" + "O" * (self.ratio - self.ratio // 2)
        return "D" * self.dummies + core + "D" * self.dummies


@entry("nmos_mirror")
def nmos_mirror(params: NmosMirrorParams, layout: kdb.Layout) -> Primitive:
    cell = layout.create_cell(params.name)
    unit = pcell(layout, "nmos", {"w": um(params.w), "l": um(params.l), "ng": params.ng})
    activ = shapes_of(layout, unit, "Activ")[0]
    poly = shapes_of(layout, unit, "GatPoly")
    strips = sorted(shapes_of(layout, unit, "Metal1"), key=lambda b: b.left)
    wf = activ.top
    pitch = snap(activ.width() + UNIT_GAP)
    sequence = params.sequence
    # the bar starts at the ends of the gates, Gat.c beyond Activ
    poly_over = rule("Gat_c")
    track = kit.tracks()["Metal3"][1]

    # BUS HEIGHTS, ON METAL3 TRACKS
    first = -track * round((poly_over + 0.8) / track)
    nets = ["VSS", "REF", "OUT"]
    bus_y = {net: round(first - i * 2 * track, 6) for i, net in enumerate(nets)}
    bar_y1 = round(wf + poly_over, 6)
    gate_y1 = round(bar_y1 + 0.02, 6)
    gate_top = round(gate_y1 + GATE_M1, 6)
    gate_bus_y = track * round((gate_top + 0.6) / track)

    # Under 0.3 um the PCell widens Activ at the contacts only, so its gates end short of the
    # bar and are drawn up to it.
    gate_ends = [p for p in poly if p.top < bar_y1 - 1e-9]
    # the bar over one short gate of a dummy is widened to hold a contact
    half_bar = (rule("Cnt_a") + 2 * rule("Cnt_d")) / 2
    middle = (poly[0].left + poly[-1].right) / 2
    dummy_x1 = min(poly[0].left, GRID * math.floor((middle - half_bar) / GRID + 1e-6))
    dummy_x2 = max(poly[-1].right, GRID * math.ceil((middle + half_bar) / GRID - 1e-6))
    # a strip over a short source or drain is lengthened down to the least Metal1 area, M1.d
    strip_y1 = min(0.0, GRID * math.floor((wf - rule("M1_d") / STRIP) / GRID + 1e-6))

    active_x = []
    for k, role in enumerate(sequence):
        dx = k * pitch
        cell.insert(kdb.DCellInstArray(unit.cell_index(), kdb.DTrans(dx, 0)))
        gx1, gx2 = poly[0].left + dx, poly[-1].right + dx
        for p in gate_ends:
            rect(cell, "GatPoly", p.left + dx, p.top, p.right + dx, bar_y1)
        if role == "D":
            bx1, bx2 = dummy_x1 + dx, dummy_x2 + dx
            rect(cell, "GatPoly", bx1, bar_y1, bx2, bar_y1 + BAR)
            cuts(cell, "Cont", bx1, bar_y1, bx2, bar_y1 + BAR, margin=rule("Cnt_d"))
            strip = strips[0]
            rect(cell, "Metal1", strip.left + dx, gate_y1, bx2, gate_top)
            rect(cell, "Metal1", strip.left + dx, strip.top - 0.1, strip.right + dx, gate_top)
        else:
            active_x.append((gx1, gx2))
        for i, strip in enumerate(strips):
            net = "VSS" if role == "D" or i % 2 == 0 else ("REF" if role == "R" else "OUT")
            x0 = strip.center().x + dx
            sx1, sx2 = snap(x0 - STRIP / 2), snap(x0 + STRIP / 2)
            rect(cell, "Metal1", sx1, strip_y1, sx2, wf)
            cuts(cell, "Via1", sx1, 0.0, sx2, wf, margin=rule("V1_c1"))
            y_bus = bus_y[net]
            rect(cell, "Metal2", sx1, y_bus - BUS / 2, sx2, wf)
            cuts(cell, "Via2", sx1, y_bus - BUS / 2, sx2, y_bus + BUS / 2, margin=rule("Vn_c1"))

    # GATE BAR OVER ACTIVE UNITS
    ax1, ax2 = active_x[0][0], active_x[-1][1]
    rect(cell, "GatPoly", ax1, bar_y1, ax2, bar_y1 + BAR)
    cuts(cell, "Cont", ax1, bar_y1, ax2, bar_y1 + BAR, margin=rule("Cnt_d"))
    rect(cell, "Metal1", ax1, gate_y1, ax2, gate_top)

    # GATE TO REFERENCE DRAIN
    left = -1.2
    right = snap((len(sequence) - 1) * pitch + activ.right + 1.2)
    via_x1 = snap(ax1)
    via_stack(cell, "Metal1", "Metal2", via_x1, gate_top - 0.29, via_x1 + 0.4, gate_top)
    rect(cell, "Metal2", via_x1, gate_top - 0.29, via_x1 + 0.4, gate_bus_y + BUS / 2)
    via_stack(cell, "Metal2", "Metal3", via_x1, gate_bus_y - BUS / 2, via_x1 + 0.4,
              gate_bus_y + BUS / 2)
    rect(cell, "Metal3", left, gate_bus_y - BUS / 2, via_x1 + 0.4, gate_bus_y + BUS / 2)
    via_stack(cell, "Metal3", "Metal4", left, gate_bus_y - BUS / 2, left + 0.4, gate_bus_y + BUS / 2)
    via_stack(cell, "Metal3", "Metal4", left, bus_y["REF"] - BUS / 2, left + 0.4,
              bus_y["REF"] + BUS / 2)
    rect(cell, "Metal4", left, bus_y["REF"] - BUS / 2, left + 0.4, gate_bus_y + BUS / 2)

    # BUSES
    pins = []
    wires = {}
    for net, y in bus_y.items():
        x1 = left if net == "REF" else left + 0.8
        wires[net] = rect(cell, "Metal3", x1, y - BUS / 2, right, y + BUS / 2)

    # BODY RING TO VSS BUS
    rx1, ry1 = snap(left - RING_GAP), snap(bus_y["OUT"] - BUS / 2 - RING_GAP)
    rx2, ry2 = snap(right + RING_GAP), snap(gate_bus_y + BUS / 2 + RING_GAP)
    ring = draw_ring(cell, rx1, ry1, rx2, ry2, 0.5, 1)
    rect(cell, "Metal3", right, bus_y["VSS"] - BUS / 2, rx2 + 0.5, bus_y["VSS"] + BUS / 2)
    via_stack(cell, "Metal1", "Metal3", rx2 + 0.05, bus_y["VSS"] - 0.2, rx2 + 0.45,
              bus_y["VSS"] + 0.2)

    pin_on_wire(cell, pins, "REF", "Metal3", wires["REF"])
    pin_on_wire(cell, pins, "OUT", "Metal3", wires["OUT"])
    pin_on_wire(cell, pins, "VSS", "Metal1", ring[0])

    lines = [f".subckt {params.name} REF OUT VSS"]
    size = f"w={um(params.w)} l={um(params.l)} ng={params.ng}"
    for k, role in enumerate(sequence):
        d, g = {"R": ("REF", "REF"), "O": ("OUT", "REF"), "D": ("VSS", "VSS")}[role]
        lines.append(f"XM{k + 1} {d} {g} VSS VSS sg13_lv_nmos {size}")
    lines.append(f".ends {params.name}")
    return Primitive(cell=cell, subckt="\n".join(lines) + "\n", pins=pins, area_um2=area_um2(cell))
