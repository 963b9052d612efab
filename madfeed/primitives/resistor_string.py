from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from madfeed import kit
from madfeed.primitive import (Primitive, area_um2, check_choice, check_count, check_length, cuts,
                               pcell, pin_on_wire, rect, shapes_of, snap, um)
from madfeed.primitive import entry
from madfeed.primitives.guard_ring import draw_ring

KINDS = ("rppd", "rsil")
CONNECTIONS = ("series", "parallel")
PS_DEFAULT = 0.18  # the kit's bend spacing, also the model's default
SAFE_PS = (0.36, 0.7)  # bend spacings the PCell draws clean: up to the first, from the second
BODY_GAP = 1.0  # PolyRes to PolyRes between segments, um
LEAD = 0.8  # Metal1 and Metal2 leads and buses, tall enough to hold a track
LEAD_GAP = 0.3  # between leads and buses on one metal
LEAD_WIDE = kit.rule("M1_f_w")  # widest lead, so no gap of LEAD_GAP meets the wide-metal spacing M1.f or Mn.f
TIE_GAP = 0.6  # EXTBlock to the tie's Activ
RING_GAP = 1.0


@dataclass(frozen=True)
class ResistorStringParams:
    kind: str = "rppd"
    w: float = 1.0  # segment width, um
    l: float = 2.0  # segment length as the PCell takes it, um
    segments: int = 1
    connection: str = "series"
    b: int = 0  # bends per segment
    ps: float = PS_DEFAULT  # space between bent stripes, um
    guard: bool = False  # ring around the string, else one tie at the left
    name: str = "res"

    def __post_init__(self):
        check_choice("kind", self.kind, KINDS)
        check_length("w", self.w, 0.5, 50.0)
        check_length("l", self.l, 0.5, 200.0)
        check_count("segments", self.segments, 1, 32)
        check_choice("connection", self.connection, CONNECTIONS)
        check_length("ps", self.ps, 0.18, 9.99)
        if self.kind == "rsil":
            # the kit's rsil PCell takes neither b nor ps and draws a straight body
            check_count("b", self.b, 0, 0)
            check_length("ps", self.ps, PS_DEFAULT, PS_DEFAULT)
        else:
            check_count("b", self.b, 0, 20)
        if self.b % 2 == 0 and self.b > 0 and self.ps >= 0.4 - 1e-9:
            raise ValueError(f"b = {self.b} with ps = {self.ps} um: the kit's PCell draws an even b "
                             f"with ps of 0.4 um or more broken (allowed ps 0.18 to 0.36 um)")
        # between these the PCell's own heads break pSD.b, EXTB.b or EXTB.c (tried at w 0.5 to 3 um)
        if self.b % 2 == 0 and self.b > 0 and self.ps > SAFE_PS[0] + 1e-9:
            raise ValueError(f"b = {self.b} with ps = {self.ps} um: the kit's PCell breaks the pSD and "
                             f"EXTBlock spacing (allowed ps 0.18 to {SAFE_PS[0]} um for an even b)")
        if self.b % 2 == 1 and SAFE_PS[0] + 1e-9 < self.ps < SAFE_PS[1] - 1e-9:
            raise ValueError(f"b = {self.b} with ps = {self.ps} um: the kit's PCell leaves an EXTBlock "
                             f"notch under 0.31 um (allowed ps 0.18 to {SAFE_PS[0]} um or "
                             f"{SAFE_PS[1]} to 9.99 um for an odd b)")
        if not isinstance(self.guard, bool):
            raise ValueError(f"guard = {self.guard!r} is not true or false")

    def device_line(self, index: int, plus: str, minus: str) -> str:
        size = f"w={um(self.w)} l={um(self.l)}"
        if self.ps != PS_DEFAULT:
            size += f" ps={um(self.ps)}"
        return f"XR{index} {plus} {minus} VSS {self.kind} {size} b={self.b}"


def terminals(layout, device):
    """The two Metal1 contact heads of a PCell, first the one nearest the origin."""
    heads = shapes_of(layout, device, "Metal1")
    if len(heads) != 2:
        raise RuntimeError(f"{device.name}: expected two Metal1 heads, found {len(heads)}")
    return sorted(heads, key=lambda box: (round(box.bottom, 3), box.left))


def holding_track(layer: str, x1: float, x2: float, size: float = 0.3) -> tuple:
    """X1 and X2 widened, where need be, to hold a pin of SIZE on a vertical track of LAYER."""
    _, pitch, offset = kit.tracks()[layer]
    half = size / 2
    centre = (x1 + x2) / 2
    nearest = offset + pitch * round((centre - offset) / pitch)
    for track in sorted((nearest - pitch, nearest, nearest + pitch), key=lambda t: abs(t - centre)):
        if x1 + half - 1e-9 <= track <= x2 - half + 1e-9:
            return x1, x2
    return min(x1, snap(nearest - half)), max(x2, snap(nearest + half))


def narrowed(head: kdb.DBox) -> kdb.DBox:
    """The lead of a contact head, centred on it and at most LEAD_WIDE across."""
    if head.width() <= LEAD_WIDE + 1e-9:
        return head
    x1 = snap(head.center().x - LEAD_WIDE / 2)
    return kdb.DBox(x1, head.bottom, x1 + LEAD_WIDE, head.top)


def shifted(box: kdb.DBox, dx: float) -> kdb.DBox:
    return kdb.DBox(box.left + dx, box.bottom, box.right + dx, box.top)


@entry("resistor_string")
def resistor_string(params: ResistorStringParams, layout: kdb.Layout) -> Primitive:
    cell = layout.create_cell(params.name)
    values = {"w": um(params.w), "l": um(params.l)}
    if params.kind == "rppd":
        values.update({"b": params.b, "ps": um(params.ps)})
    device = pcell(layout, params.kind, values)
    body = shapes_of(layout, device, "PolyRes")[0]
    block = shapes_of(layout, device, "EXTBlock")[0]
    first, second = terminals(layout, device)
    folded = abs(first.bottom - second.bottom) < 1e-6  # both heads at the bottom
    pitch = snap(body.width() + BODY_GAP)
    count = params.segments

    # SEGMENTS
    for i in range(count):
        cell.insert(kdb.DCellInstArray(device.cell_index(), kdb.DTrans(i * pitch, 0)))
    low = [shifted(first, i * pitch) for i in range(count)]
    high = [shifted(second, i * pitch) for i in range(count)]
    bottom = min(first.bottom, block.bottom)
    top = max(second.top, block.top)
    pins = []
    lines = []

    def lead_down(head, y):
        lead = narrowed(head)
        return rect(cell, "Metal1", lead.left, y, lead.right, head.top)

    def lead_up(head, y):
        lead = narrowed(head)
        return rect(cell, "Metal1", lead.left, head.bottom, lead.right, y)

    down = snap(bottom - LEAD_GAP - LEAD)
    up = snap(top + LEAD_GAP + LEAD)

    if params.connection == "series":
        # JOINS, ALTERNATE ENDS UNLESS FOLDED
        nets = ["A"] + [f"n{i + 1}" for i in range(count - 1)] + ["B"]
        for i in range(count - 1):
            if folded:
                left_head, right_head = high[i], low[i + 1]
            elif i % 2 == 0:
                left_head, right_head = high[i], high[i + 1]
            else:
                left_head, right_head = low[i], low[i + 1]
            rect(cell, "Metal1", left_head.left, left_head.bottom, right_head.right, left_head.top)
        for i in range(count):
            lines.append(params.device_line(i + 1, nets[i], nets[i + 1]))
        start = lead_down(low[0], down)
        pin_on_wire(cell, pins, "A", "Metal1", kdb.DBox(start.left, down, start.right, down + LEAD))
        if folded:
            end_head, at_top = high[-1], False
        elif count % 2 == 1:
            end_head, at_top = high[-1], True
        else:
            end_head, at_top = low[-1], False
        if at_top:
            end = lead_up(end_head, up)
            pin_on_wire(cell, pins, "B", "Metal1", kdb.DBox(end.left, up - LEAD, end.right, up))
        else:
            end = lead_down(end_head, down)
            pin_on_wire(cell, pins, "B", "Metal1", kdb.DBox(end.left, down, end.right, down + LEAD))
        lowest = down
    else:
        for i in range(count):
            lines.append(params.device_line(i + 1, "A", "B"))
        a_bus = rect(cell, "Metal1", low[0].left, down, low[-1].right, down + LEAD)
        for head in low:
            lead_down(head, down)
        if not folded:
            b_bus = rect(cell, "Metal1", high[0].left, up - LEAD, high[-1].right, up)
            for head in high:
                lead_up(head, up)
            pin_on_wire(cell, pins, "B", "Metal1", b_bus)
            lowest = down
        else:
            # second heads down on Metal2
            b_low = snap(down - LEAD_GAP - LEAD)
            via_y = snap(down + LEAD + LEAD_GAP)
            for head in high:
                lead = narrowed(head)
                rect(cell, "Metal1", lead.left, via_y, lead.right, head.top)
                cuts(cell, "Via1", lead.left, via_y, lead.right, head.top)
                rect(cell, "Metal2", lead.left, b_low, lead.right, head.top)
            # one narrow segment may leave no Metal2 track over the bus, so it reaches for one
            bus_x1, bus_x2 = holding_track("Metal2", high[0].left, high[-1].right)
            b_bus = rect(cell, "Metal2", bus_x1, b_low, bus_x2, b_low + LEAD)
            pin_on_wire(cell, pins, "B", "Metal2", b_bus)
            lowest = b_low
        pin_on_wire(cell, pins, "A", "Metal1", a_bus)

    # SUBSTRATE TIE
    left = block.left
    right = block.right + (count - 1) * pitch
    highest = up if any(p.box.top > top for p in pins) else top
    if params.guard:
        ring = draw_ring(cell, snap(left - RING_GAP), snap(lowest - RING_GAP),
                         snap(right + RING_GAP), snap(highest + RING_GAP), 0.5, 1)
        pin_on_wire(cell, pins, "VSS", "Metal1", ring[0])
    else:
        height = snap(highest - lowest)
        tie = pcell(layout, "ptap1", {"w": "0.5u", "l": um(height)})
        x = snap(left - TIE_GAP - 0.5)
        cell.insert(kdb.DCellInstArray(tie.cell_index(), kdb.DTrans(x, lowest)))
        strip = shapes_of(layout, tie, "Metal1")[0]
        pin_on_wire(cell, pins, "VSS", "Metal1",
                    kdb.DBox(x + strip.left, lowest + strip.bottom, x + strip.right, lowest + strip.top),
                    size=0.16)

    head = f".subckt {params.name} A B VSS"
    text = "\n".join([head] + lines + [f".ends {params.name}"]) + "\n"
    return Primitive(cell=cell, subckt=text, pins=pins, area_um2=area_um2(cell))
