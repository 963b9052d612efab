from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from madfeed.kit import rule
from madfeed.primitive import (Primitive, area_um2, check_count, check_length, cuts, pcell,
                               pin_on_wire, rect, shapes_of, snap)
from madfeed.primitive import entry
from madfeed.primitives.guard_ring import draw_ring

EMITTER_STEP = 1.85  # PCell emitter pitch, um
RING = 0.5  # the PCell's own substrate ring, um
BUS = 0.6  # bus width, um
BUS_GAP = 0.5  # between the ring's pSD and the first bus, um
GUARD_GAP = 1.0  # between the buses and an outer guard ring, um


@dataclass(frozen=True)
class HbtArrayParams:
    nx: int = 1  # emitters per device
    le: float = 0.9  # emitter length, um
    devices: int = 1
    join_bases: bool = True
    guard: bool = False  # outer guard ring
    name: str = "hbt"

    def __post_init__(self):
        check_count("nx", self.nx, 1, 10)
        check_length("le", self.le, 0.9, 0.9)
        check_count("devices", self.devices, 1, 16)
        for flag in ("join_bases", "guard"):
            if not isinstance(getattr(self, flag), bool):
                raise ValueError(f"{flag} = {getattr(self, flag)!r} is not true or false")

    @property
    def pitch(self):
        return round(6.3 + (self.nx - 1) * EMITTER_STEP - RING, 6)

    @property
    def one_base(self) -> bool:
        return self.join_bases or self.devices == 1

    def base_names(self):
        if self.one_base:
            return ["B"]
        return [f"B{i + 1}" for i in range(self.devices)]


@entry("hbt_array")
def hbt_array(params: HbtArrayParams, layout: kdb.Layout) -> Primitive:
    cell = layout.create_cell(params.name)
    device = pcell(layout, "npn13G2", {"Nx": params.nx, "le": f"{params.le}u"})
    pitch = params.pitch
    count = params.devices
    # Metal2 beside the wide emitter plate keeps Mn.e with 10 nm to spare
    wide_gap = rule("Mn_e") + 0.01

    # DEVICES, RINGS SHARED
    for i in range(count):
        cell.insert(kdb.DCellInstArray(device.cell_index(), kdb.DTrans(i * pitch, 0)))
    activ = shapes_of(layout, device, "Activ")
    ring = max(activ, key=lambda b: b.width() * b.height())
    psd = shapes_of(layout, device, "pSD")[0]
    x1, y1 = ring.left + RING, ring.bottom + RING
    x2, y2 = ring.right - RING + (count - 1) * pitch, ring.top - RING
    draw_ring(cell, x1, y1, x2, y2, RING, 1, psd=False)
    for i in range(1, count):
        wall = i * pitch + ring.left
        rect(cell, "Metal1", wall, y1, wall + RING, y2)
        cuts(cell, "Cont", wall, y1, wall + RING, y2, margin=0.17)

    metal1 = shapes_of(layout, device, "Metal1")
    base = min(metal1, key=lambda b: b.center().y)
    collector = max(metal1, key=lambda b: b.center().y)
    emitter = shapes_of(layout, device, "Metal2")[0]

    # BUSES
    c_low = psd.top + BUS_GAP
    b_high = psd.bottom - BUS_GAP
    e_high = b_high - BUS - BUS_GAP
    left, right = ring.left, ring.right + (count - 1) * pitch
    c_bus = rect(cell, "Metal2", left, c_low, right, c_low + BUS)
    if params.one_base:
        b_bus = rect(cell, "Metal2", left, b_high - BUS, right, b_high)
    e_bus = rect(cell, "Metal4", left, e_high - BUS, right, e_high)

    pins = []
    for i in range(count):
        dx = i * pitch
        # collector up on Metal2
        cx1, cx2 = collector.left + dx, collector.right + dx
        cuts(cell, "Via1", cx1, collector.bottom, cx2, collector.top, margin=0.02)
        rect(cell, "Metal2", cx1, max(collector.bottom, emitter.top + wide_gap), cx2, c_low + BUS)
        # base down on Metal2
        bx1, bx2 = base.left + dx, base.right + dx
        cuts(cell, "Via1", bx1, base.bottom, bx2, base.top, margin=0.02)
        strap = rect(cell, "Metal2", bx1, b_high - BUS, bx2, min(base.top, emitter.bottom - wide_gap))
        if not params.one_base:
            pin_on_wire(cell, pins, f"B{i + 1}", "Metal2", strap)
        # emitter up to Metal4
        ex1, ex2 = emitter.left + dx, emitter.right + dx
        cuts(cell, "Via2", ex1, emitter.bottom, ex2, emitter.top)
        rect(cell, "Metal3", ex1, emitter.bottom, ex2, emitter.top)
        cuts(cell, "Via3", ex1, emitter.bottom, ex2, emitter.top)
        rect(cell, "Metal4", ex1, e_high - BUS, ex2, emitter.top)

    pin_on_wire(cell, pins, "C", "Metal2", c_bus)
    if params.one_base:
        pin_on_wire(cell, pins, "B", "Metal2", b_bus)
    pin_on_wire(cell, pins, "E", "Metal4", e_bus)
    left_wall = kdb.DBox(ring.left, ring.bottom, ring.left + RING, ring.top)
    pin_on_wire(cell, pins, "VSS", "Metal1", left_wall)

    if params.guard:
        gx1, gy1 = left - GUARD_GAP, e_high - BUS - GUARD_GAP
        gx2, gy2 = right + GUARD_GAP, c_low + BUS + GUARD_GAP
        draw_ring(cell, snap(gx1), snap(gy1), snap(gx2), snap(gy2), 0.5, 1)
        # guard ring to device ring
        rect(cell, "Metal1", snap(gx1) - 0.5, -0.5, left + RING, 0.5)

    lines = [f".subckt {params.name} C {' '.join(params.base_names())} E VSS"]
    bases = params.base_names()
    for i in range(count):
        base_net = bases[0 if params.one_base else i]
        lines.append(f"XQ{i + 1} C {base_net} E VSS npn13G2 Nx={params.nx} le={params.le}u we=0.07u")
    lines.append(f".ends {params.name}")
    return Primitive(cell=cell, subckt="\n".join(lines) + "\n", pins=pins, area_um2=area_um2(cell))
