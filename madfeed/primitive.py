from __future__ import annotations

import dataclasses
import functools
import json
import math
import numbers
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from madfeed import kit
from madfeed.kit import GRID, rule

PIN_FILE_KEYS = ("cell", "kind", "pins", "ports", "area_um2", "bbox", "ringed")
SPIRALS_KEY = "spirals"  # optional, a block's count of kit spirals
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
DEVICES = ("npn13G2", "sg13_lv_nmos", "rppd", "rsil", "cap_cmim", "inductor")  # what our subcircuits call


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str  # Metal1 .. TopMetal2
    box: kdb.DBox  # um, cell coordinates


@dataclass(frozen=True)
class Primitive:
    cell: kdb.Cell
    subckt: str  # .subckt NAME ports ... .ends, kit devices only
    pins: list = field(default_factory=list)
    area_um2: float = 0.0
    # KLayout destroys a cell with its layout, so the primitive holds the layout it was drawn in
    layout: kdb.Layout | None = field(default=None, repr=False, compare=False)

    @property
    def ports(self):
        return self.subckt.split("\n", 1)[0].split()[2:]


class DrawingError(ValueError):
    """A size that its parameter check accepted but the drawing could not place."""

    def __init__(self, message: str, parameter: str | None = None):
        super().__init__(message)
        self.parameter = parameter
        self.cell = None  # set where the entry of a primitive names it
        self.kind = None


# PARAMETER CHECKS

def on_grid(value: float, step: float = GRID) -> bool:
    return abs(value / step - round(value / step)) < 1e-6


def is_number(value) -> bool:
    """A real number, numpy scalars included, and never a bool."""
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def real(value) -> float:
    """A number as a Python float, with a numpy float32 read at its shortest decimal, as it was written."""
    if type(value) in (int, float):
        return value
    try:
        return float(str(value))
    except ValueError:
        return float(value)


def check_length(name: str, value, low: float, high: float):
    """A length in um, refused off the 5 nm grid or outside [low, high]."""
    if not is_number(value):
        raise ValueError(f"{name} = {value!r} is not a number of um (allowed {low} to {high} um)")
    value = real(value)
    if not low - 1e-9 <= value <= high + 1e-9:
        raise ValueError(f"{name} = {value} um is outside the allowed range {low} to {high} um")
    if not on_grid(value):
        raise ValueError(f"{name} = {value} um is off the {GRID} um grid (allowed {low} to {high} um "
                         f"in steps of {GRID} um)")


def check_count(name: str, value, low: int, high: int):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} = {value!r} is not a whole number (allowed {low} to {high})")
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} is outside the allowed range {low} to {high}")


def check_name(value):
    """A cell name, which is also a file name and a subcircuit name."""
    if not isinstance(value, str) or not NAME.fullmatch(value):
        raise ValueError(f"cell name {value!r} is not a plain identifier (letters, digits and _, "
                         f"not starting with a digit)")
    if value.lower() in (device.lower() for device in DEVICES):
        raise ValueError(f"cell name {value!r} is the name of a kit device our subcircuits call "
                         f"({', '.join(DEVICES)})")


def check_choice(name: str, value, choices):
    if value not in choices:
        raise ValueError(f"{name} = {value!r} is not one of {', '.join(map(str, choices))}")


def check_finger(name: str, width: float, fingers: int):
    """A finger under 0.3 um that is no multiple of 10 nm is drawn without contacts by the kit."""
    finger = width / fingers
    if finger < 0.3 - 1e-9 and not on_grid(finger, 0.01):
        raise ValueError(f"{name} = {width} um over {fingers} fingers gives {finger:.4f} um fingers; "
                         f"a finger under 0.3 um must be a multiple of 0.01 um")


# ENTRY OF A PRIMITIVE FUNCTION

def plain(params):
    """PARAMS with numpy scalars turned into Python ints and floats, for the PCells and netlists."""
    changes = {}
    for item in dataclasses.fields(params):
        value = getattr(params, item.name)
        if type(value) in (bool, int, float) or not isinstance(value, numbers.Real):
            continue
        changes[item.name] = int(value) if isinstance(value, numbers.Integral) else real(value)
    return dataclasses.replace(params, **changes) if changes else params


def given(params) -> str:
    return ", ".join(f"{item.name} = {getattr(params, item.name)!r}"
                     for item in dataclasses.fields(params) if item.name != "name")


def entry(kind: str):
    """The entry of a primitive function of KIND, which checks the cell name and names the cell in errors.

    On any failure the cells drawn so far are taken out of the layout again, and a size that
    cannot be drawn raises DrawingError naming the cell, KIND and the parameter.
    """
    def wrap(function):
        @functools.wraps(function)
        def draw(params, layout: kdb.Layout) -> Primitive:
            check_name(params.name)
            if layout.has_cell(params.name):
                raise ValueError(f"the layout already holds a cell {params.name}; KLayout would "
                                 f"name the new one {params.name}$1")
            params = plain(params)
            before = set(layout.each_cell_bottom_up())
            try:
                return dataclasses.replace(function(params, layout), layout=layout)
            except Exception as error:
                drawn = [index for index in layout.each_cell_top_down() if index not in before]
                if drawn:
                    layout.delete_cells(drawn)
                if not isinstance(error, ValueError) or getattr(error, "cell", None):
                    raise
                raise drawing_error(params, kind, error) from error
        draw.kind = kind
        return draw
    return wrap


def drawing_error(params, kind: str, error: ValueError) -> DrawingError:
    parameter = getattr(error, "parameter", None)
    if parameter:
        cause = f"{parameter} = {getattr(params, parameter, '?')!r}"
    else:
        cause = given(params)
    failure = DrawingError(f"cell {params.name} ({kind}) cannot be drawn with {cause}: {error}",
                           parameter)
    failure.cell = params.name
    failure.kind = kind
    return failure


# ROUTING GRID

def track_offset(layer: str, box: kdb.DBox) -> float:
    """Distance of the pin centre from the nearest track of its layer, um."""
    direction, pitch, offset = kit.tracks()[layer]
    centre = box.center().y if direction == "HORIZONTAL" else box.center().x
    steps = (centre - offset) / pitch
    return abs(steps - round(steps)) * pitch


def pin_on_track(pin: Pin) -> bool:
    return track_offset(pin.layer, pin.box) < 0.0005


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 6)


def track_near(layer: str, centre: float, low: float, high: float, half: float) -> float:
    """The track of LAYER nearest CENTRE whose pin of half-width HALF fits in [low, high]."""
    direction, pitch, offset = kit.tracks()[layer]
    k0 = round((centre - offset) / pitch)
    for dk in sorted(range(-200, 201), key=abs):
        track = round(offset + (k0 + dk) * pitch, 6)
        if low + half - 1e-9 <= track <= high - half + 1e-9:
            return track
    raise DrawingError(f"no {layer} track fits between {low} and {high} um")


# DRAWING

def rect(cell: kdb.Cell, name: str, x1, y1, x2, y2, purpose="drawing"):
    layout = cell.layout()
    box = kdb.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(kit.layer_index(layout, name, purpose)).insert(box)
    return box


def array_in(x1, y1, x2, y2, size, space, margin_x, margin_y=None):
    """Centres of the largest array of SIZE squares at SPACE inside a box less its margins."""
    margin_y = margin_x if margin_y is None else margin_y
    centres = []
    spans = []
    for low, high, margin in ((x1, x2, margin_x), (y1, y2, margin_y)):
        room = high - low - 2 * margin
        count = int(math.floor((room + space) / (size + space) + 1e-9))
        if count < 1:
            raise DrawingError(f"no room for a {size} um cut in {high - low:.3f} um")
        used = count * size + (count - 1) * space
        start = snap(low + margin + (room - used) / 2 + size / 2)
        while start - size / 2 < low + margin - 1e-9:
            start = round(start + GRID, 6)
        spans.append([round(start + i * (size + space), 6) for i in range(count)])
    for cx in spans[0]:
        for cy in spans[1]:
            centres.append((cx, cy))
    return centres


def cut_rules(cut: str) -> tuple:
    """(size, space, enclosure below, space in a large array, rows and columns that make one)."""
    if cut == "Cont":
        return (rule("Cnt_a"), rule("Cnt_b"), rule("Cnt_c"), rule("Cnt_b1"), rule("Cnt_b1_nr"))
    if cut == "Via1":
        return (rule("V1_a"), rule("V1_b"), rule("V1_c1"), rule("V1_b1"), rule("V1_b1_nr"))
    if cut in ("Via2", "Via3", "Via4"):
        return (rule("Vn_a"), rule("Vn_b"), rule("Vn_c1"), rule("Vn_b1"), rule("Vn_b1_nr"))
    if cut == "TopVia2":
        # TopVia2 has no wider space for large arrays
        return (rule("TV2_a"), rule("TV2_b"), rule("TV2_c"), rule("TV2_b"), math.inf)
    raise ValueError(f"cut {cut!r} is not one of Cont, Via1 to Via4, TopVia2")


def cuts(cell: kdb.Cell, cut: str, x1, y1, x2, y2, margin=None):
    size, space, lower, wide, most = cut_rules(cut)
    margin = lower if margin is None else margin
    centres = array_in(x1, y1, x2, y2, size, space, margin)
    columns = len({c[0] for c in centres})
    rows = len({c[1] for c in centres})
    if columns > most and rows > most:
        centres = array_in(x1, y1, x2, y2, size, wide, margin)
    for cx, cy in centres:
        rect(cell, cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def via_stack(cell: kdb.Cell, bottom: str, top: str, x1, y1, x2, y2):
    """Vias from BOTTOM to TOP metal over a box, with a landing of the box on every metal between."""
    low, high = kit.METALS.index(bottom), kit.METALS.index(top)
    for level in range(low, high):
        cuts(cell, kit.VIAS[level], x1, y1, x2, y2)
    for level in range(low, high + 1):
        rect(cell, kit.METALS[level], x1, y1, x2, y2)


def add_pin(cell: kdb.Cell, pins: list, name: str, layer: str, box: kdb.DBox):
    """A pin rectangle on the metal's pin purpose with its text, and the record of it."""
    layout = cell.layout()
    index = kit.layer_index(layout, layer, "pin")
    cell.shapes(index).insert(box)
    # Magic reads port labels on the pin purpose, the kit's LVS deck on the text purpose
    for purpose in ("pin", "text"):
        text = kdb.DText(name, kdb.DTrans(box.center().x, box.center().y))
        cell.shapes(kit.layer_index(layout, layer, purpose)).insert(text)
    pins.append(Pin(name, layer, box))


def pin_on_wire(cell, pins, name, layer, wire: kdb.DBox, size=0.3):
    """A pin of SIZE um across, centred on a track of LAYER inside the wire WIRE."""
    direction, _, _ = kit.tracks()[layer]
    half = size / 2
    if direction == "HORIZONTAL":
        y = track_near(layer, wire.center().y, wire.bottom, wire.top, half)
        box = kdb.DBox(wire.left, y - half, wire.right, y + half)
    else:
        x = track_near(layer, wire.center().x, wire.left, wire.right, half)
        box = kdb.DBox(x - half, wire.bottom, x + half, wire.top)
    add_pin(cell, pins, name, layer, box)
    return box


def area_um2(cell: kdb.Cell) -> float:
    box = cell.dbbox()
    return round(box.width() * box.height(), 4)


def new_layout() -> kdb.Layout:
    """An empty layout in the kit's database unit and technology, with the kit's PCells loaded."""
    kit.pcell_library()
    layout = kdb.Layout()
    layout.dbu = kit.DBU
    layout.technology_name = kit.TECHNOLOGY
    return layout


def pcell(layout: kdb.Layout, name: str, params: dict) -> kdb.Cell:
    lib = kit.pcell_library()
    declaration = lib.layout().pcell_id(name)
    if declaration is None:
        raise kit.KitError(f"{kit.PCELL_LIBRARY} has no PCell {name!r}")
    return layout.cell(layout.add_pcell_variant(lib, declaration, params))


def shapes_of(layout: kdb.Layout, cell: kdb.Cell, name: str, purpose="drawing") -> list:
    """Merged boxes of one layer in a cell, in um, sorted by y then x."""
    region = kit.region(layout, cell, name, purpose)
    boxes = [p.bbox().to_dtype(layout.dbu) for p in region.each()]
    return sorted(boxes, key=lambda b: (b.bottom, b.left))


def um(value: float) -> str:
    """A length for a PCell parameter or a netlist, '2u' style."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


# PIN FILE

class PinFileError(RuntimeError):
    pass


def pin_file_record(primitive: Primitive, name: str, kind: str, ringed: bool) -> dict:
    box = primitive.cell.dbbox()
    pins = [{"name": p.name, "layer": p.layer,
             "box": [round(p.box.left, 4), round(p.box.bottom, 4),
                     round(p.box.right, 4), round(p.box.top, 4)]} for p in primitive.pins]
    record = {"cell": name, "kind": kind, "pins": pins, "ports": primitive.ports,
              "area_um2": primitive.area_um2,
              "bbox": [round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4)],
              "ringed": ringed}
    return {key: record[key] for key in PIN_FILE_KEYS}


def read_pin_file(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise PinFileError(f"{path}: no such pin file")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PinFileError(f"{path}: cannot parse the pin file: {error}") from None
    if not isinstance(record, dict):
        raise PinFileError(f"{path}: the pin file holds no object")
    missing = [key for key in PIN_FILE_KEYS if key not in record]
    if missing:
        raise PinFileError(f"{path}: the pin file lacks {', '.join(missing)}")
    if not isinstance(record["cell"], str) or not record["cell"]:
        raise PinFileError(f"{path}: cell = {record['cell']!r} is not a cell name")
    if not isinstance(record["kind"], str):
        raise PinFileError(f"{path}: kind = {record['kind']!r} is not a name")
    if not isinstance(record["pins"], list):
        raise PinFileError(f"{path}: pins is not a list")
    if not isinstance(record["ringed"], bool):
        raise PinFileError(f"{path}: ringed = {record['ringed']!r} is not true or false")
    return record
