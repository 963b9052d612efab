from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from madfeed import kit
from madfeed.kit import rule
from madfeed.primitive import (Primitive, area_um2, check_count, check_length, pcell, pin_on_wire,
                               rect, shapes_of, snap, um)
from madfeed.primitive import entry

BUS = 0.8  # Metal5 strip under the array that holds the BOT pin


@dataclass(frozen=True)
class MimArrayParams:
    w: float = 10.0  # unit width, um
    l: float = 10.0  # unit length, um
    rows: int = 1
    columns: int = 1
    name: str = "mim"

    def __post_init__(self):
        # under 2.4 um a unit holds one via row and its TopMetal1 is narrower than 1.64 um
        check_length("w", self.w, 2.4, 75.0)
        check_length("l", self.l, 2.4, 75.0)
        check_count("rows", self.rows, 1, 16)
        check_count("columns", self.columns, 1, 16)
        # MIM.gR is a budget for the whole chip, so one array may take it all and no more
        budget = rule("Mim_gR")
        area = self.rows * self.columns * self.w * self.l
        if area > budget + 1e-6:
            units = int(budget // (self.w * self.l))
            raise ValueError(f"rows = {self.rows} and columns = {self.columns} of {self.w} by {self.l} um "
                             f"units give {area:.0f} um2 of MIM, over the {budget:.0f} um2 a chip may hold "
                             f"(MIM.gR; allowed rows times columns up to {units} at this unit)")


@entry("mim_array")
def mim_array(params: MimArrayParams, layout: kdb.Layout) -> Primitive:
    cell = layout.create_cell(params.name)
    unit = pcell(layout, "cmim", {"w": um(params.w), "l": um(params.l)})
    plate = shapes_of(layout, unit, "TopMetal1")[0]
    bottom = shapes_of(layout, unit, "Metal5")[0]
    # units stand twice the Metal5 enclosure of MIM.c apart, so their bottom plates abut
    gap = 2 * rule("Mim_c")
    step_x = snap(params.w + gap)
    step_y = snap(params.l + gap)
    span_x = (params.columns - 1) * step_x

    # TOP PLATE ON A TRACK
    _, pitch, offset = kit.tracks()["TopMetal1"]
    centre = (plate.left + plate.right + span_x) / 2
    dx = snap(offset + pitch * round((centre - offset) / pitch) - centre)

    # UNITS
    for i in range(params.columns):
        for j in range(params.rows):
            cell.insert(kdb.DCellInstArray(unit.cell_index(), kdb.DTrans(dx + i * step_x, j * step_y)))

    # SHARED PLATES
    span_y = (params.rows - 1) * step_y
    top_plate = rect(cell, "TopMetal1", dx + plate.left, plate.bottom,
                     dx + plate.right + span_x, plate.top + span_y)
    rect(cell, "Metal5", dx + bottom.left, bottom.bottom, dx + bottom.right + span_x,
         bottom.top + span_y)
    bus = rect(cell, "Metal5", dx + bottom.left, bottom.bottom - BUS, dx + bottom.right + span_x,
               bottom.bottom)

    pins = []
    pin_on_wire(cell, pins, "TOP", "TopMetal1", top_plate, size=rule("TM1_a"))
    pin_on_wire(cell, pins, "BOT", "Metal5", bus)

    lines = [f".subckt {params.name} TOP BOT"]
    count = params.rows * params.columns
    for k in range(count):
        lines.append(f"XC{k + 1} TOP BOT cap_cmim w={um(params.w)} l={um(params.l)}")
    lines.append(f".ends {params.name}")
    return Primitive(cell=cell, subckt="\n".join(lines) + "\n", pins=pins, area_um2=area_um2(cell))
