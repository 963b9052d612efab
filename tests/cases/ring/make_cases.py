import json
import sys
from pathlib import Path

import klayout.db as kdb

# Layer numbers are written out here, not read through madfeed.kit, so a wrong name there shows up.
GDS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "Metal1": (8, 0),
    "Metal1.pin": (8, 2), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2),
    "TRANS": (26, 0), "IND": (27, 0),
}

DBU = 0.001
INNER = 5.0  # half width of the ring's hole, um
WIDTH = 0.6  # ring width, um
CENTRE = INNER + WIDTH / 2
CUT = 0.16
PITCH = 0.34
LABEL_Y = 3.5  # VSS label on the left side, clear of every gap


def box(x1, y1, x2, y2) -> kdb.Region:
    return kdb.Region(kdb.DBox(x1, y1, x2, y2).to_itype(DBU))


def across(side, length, at=0.0) -> kdb.Region:
    """A box that cuts the ring on SIDE over LENGTH um centred at AT."""
    low, high = INNER - 1, INNER + WIDTH + 1
    half = length / 2
    return {
        "right": box(low, at - half, high, at + half),
        "left": box(-high, at - half, -low, at + half),
        "top": box(at - half, low, at + half, high),
        "bottom": box(at - half, -high, at + half, -low),
    }[side]


def side_box(side) -> kdb.Region:
    """The whole of one side, corners included."""
    outer = INNER + WIDTH
    return {
        "right": box(INNER, -outer, outer, outer),
        "left": box(-outer, -outer, -INNER, outer),
    }[side]


def contacts(space=0.18) -> kdb.Region:
    """A row of cuts along the ring, with a run of SPACE um between two cuts at y 0 on the right side."""
    cuts = kdb.Region()
    steps = int((2 * CENTRE) / PITCH)
    for k in range(steps + 1):
        t = -CENTRE + k * PITCH
        for x, y in ((t, CENTRE), (t, -CENTRE), (-CENTRE, t)):
            cuts.insert(kdb.DBox(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2).to_itype(DBU))
    for sign in (1, -1):
        y = sign * (space / 2 + CUT / 2)
        while abs(y) <= CENTRE - PITCH / 2:
            cuts.insert(kdb.DBox(CENTRE - CUT / 2, y - CUT / 2, CENTRE + CUT / 2,
                                 y + CUT / 2).to_itype(DBU))
            y += sign * PITCH
    return cuts


def ring(gaps=(), no_metal=None, no_activ=None, space=0.18) -> dict:
    """Layer regions of a contacted ring. GAPS cut every layer, the others one layer each."""
    outer = INNER + WIDTH
    shape = box(-outer, -outer, outer, outer) - box(-INNER, -INNER, INNER, INNER)
    cut = kdb.Region()
    for gap in gaps:
        cut += gap
    layers = {
        "Activ": shape - cut,
        "pSD": shape.sized(round(0.1 / DBU)) - cut,
        "Metal1": shape - cut,
        "Cont": contacts(space).inside(shape - cut),
    }
    if no_metal is not None:
        layers["Metal1"] -= no_metal
    if no_activ is not None:
        layers["Activ"] -= no_activ
    return layers


def label(layers, layer="Metal1", x=-CENTRE, y=LABEL_Y):
    layers.setdefault(f"{layer}.pin", kdb.Region()).insert(
        kdb.DBox(x - 0.15, y - 0.15, x + 0.15, y + 0.15).to_itype(DBU))
    layers.setdefault("texts", []).append((f"{layer}.pin", x, y))
    return layers


def add(layers, name, region):
    layers[name] = layers.get(name, kdb.Region()) + region
    return layers


# DEVICES

def hbt(layers):
    return add(layers, "TRANS", box(-1, -1.5, 1, 1.5))


def gate(layers, dx=0.0):
    add(layers, "Activ", box(dx - 2, -1, dx + 2, 1))
    return add(layers, "GatPoly", box(dx - 0.25, -1.2, dx + 0.25, 1.2))


def spiral(layers):
    return add(layers, "IND", box(-4, -4, 4, 4))


def jumper(layers, inside=False):
    """Metal1 across the gap at y 0 on the right side, outside the ring or inside it."""
    x1 = INNER - 0.6 if inside else INNER + 0.4
    return add(layers, "Metal1", box(x1, -1.5, x1 + 0.8, 1.5))


def held_off(layers, space=0.08):
    """Metal1 inside the ring, joined to it below the gap at y 0 on the right side and SPACE um off it
    above. Under 0.1 um the first closing step fills that notch and makes a second bridge, so only the
    loop as drawn gives one gap."""
    x2 = INNER - space
    add(layers, "Metal1", box(INNER - 0.6, -1.5, INNER + 0.2, -1.0))
    return add(layers, "Metal1", box(INNER - 0.6, -1.5, x2, 1.5))


# TIES

def tied(layers):
    return label(layers)


def label_apart(layers):
    add(layers, "Metal1", box(-12, -12, -10, -10))
    return label(layers, x=-11, y=-11)


def through_metal2(layers, via=True):
    x = -CENTRE
    add(layers, "Metal2", box(-12, LABEL_Y - 0.2, x + 0.2, LABEL_Y + 0.2))
    if via:
        add(layers, "Via1", box(x - 0.095, LABEL_Y - 0.095, x + 0.095, LABEL_Y + 0.095))
    return label(layers, "Metal2", x=-11.5)


CASES = {
    # name: (kind, ringed, layers)
    "hbt_full": ("hbt_array", False, lambda: tied(hbt(ring()))),
    "hbt_gap_1um": ("hbt_array", False, lambda: tied(hbt(ring([across("right", 1.0)])))),
    "hbt_gap_0p1um": ("hbt_array", False, lambda: tied(hbt(ring([across("right", 0.1)])))),
    "hbt_two_gaps_a": ("hbt_array", False,
                       lambda: tied(hbt(ring([across("right", 2.0), across("left", 1.0)])))),
    "hbt_two_gaps_b": ("hbt_array", False,
                       lambda: tied(hbt(ring([across("right", 1.0), across("left", 2.0)])))),
    "hbt_corner_gap": ("hbt_array", False,
                       lambda: tied(hbt(ring([across("top", 1.5, at=INNER + WIDTH / 2)])))),
    "hbt_no_metal_right": ("hbt_array", False,
                           lambda: tied(hbt(ring(no_metal=side_box("right"))))),
    "hbt_cont_run_inside": ("hbt_array", False, lambda: tied(hbt(ring(space=1.9)))),
    "hbt_cont_run_past": ("hbt_array", False, lambda: tied(hbt(ring(space=2.1)))),
    "hbt_jumper": ("hbt_array", False, lambda: tied(hbt(jumper(ring([across("right", 1.0)]))))),
    "hbt_two_jumpers": ("hbt_array", False,
                        lambda: tied(hbt(jumper(jumper(ring([across("right", 1.0)])), inside=True)))),
    "hbt_jumper_notch": ("hbt_array", False,
                         lambda: tied(hbt(held_off(jumper(ring([across("right", 1.0)])))))),
    "hbt_label_apart": ("hbt_array", False, lambda: label_apart(hbt(ring()))),
    "hbt_no_label": ("hbt_array", False, lambda: hbt(ring())),
    "hbt_via_metal2": ("hbt_array", False, lambda: through_metal2(hbt(ring()))),
    "hbt_no_via": ("hbt_array", False, lambda: through_metal2(hbt(ring()), via=False)),
    "hbt_no_ring": ("hbt_array", False, lambda: hbt(label_apart({}))),
    "mirror_full": ("nmos_mirror", False, lambda: tied(gate(ring()))),
    "mirror_gate_outside": ("nmos_mirror", False, lambda: tied(gate(gate(ring()), dx=12.0))),
    "mirror_empty": ("nmos_mirror", False, lambda: tied(ring())),
    "guard_only": ("guard_ring", False, lambda: tied(ring())),
    "ind_one_gap": ("inductor", True, lambda: tied(spiral(ring([across("right", 1.5)])))),
    "ind_gap_inside": ("inductor", True, lambda: tied(spiral(ring([across("right", 1.05)])))),
    "ind_gap_past": ("inductor", True, lambda: tied(spiral(ring([across("right", 0.95)])))),
    "ind_closed": ("inductor", True, lambda: tied(spiral(ring()))),
    "ind_two_gaps_a": ("inductor", True,
                       lambda: tied(spiral(ring([across("right", 3.0), across("left", 1.5)])))),
    "ind_two_gaps_b": ("inductor", True,
                       lambda: tied(spiral(ring([across("right", 1.5), across("left", 3.0)])))),
    "ind_activ_across": ("inductor", True,
                         lambda: tied(spiral(ring([across("right", 1.5)]) | {
                             "Activ": ring()["Activ"]}))),
    "ind_metal_across": ("inductor", True,
                         lambda: tied(spiral(ring([across("right", 1.5)]) | {
                             "Metal1": ring()["Metal1"]}))),
    "ind_untied": ("inductor", True, lambda: label_apart(spiral(ring([across("right", 1.5)])))),
    "ind_not_ringed": ("inductor", False, lambda: spiral(label_apart({}))),
    "ind_ringed_no_ring": ("inductor", True, lambda: spiral(label_apart({}))),
}


def write(folder: Path, name: str, kind: str, ringed: bool, layers: dict):
    layout = kdb.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)
    for layer, region in layers.items():
        if layer == "texts":
            continue
        top.shapes(layout.layer(*GDS[layer])).insert(region.merged())
    for layer, x, y in layers.get("texts", []):
        top.shapes(layout.layer(*GDS[layer])).insert(kdb.DText("VSS", kdb.DTrans(kdb.DVector(x, y))))
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "gds" / f"{name}.gds"))

    bbox = top.dbbox()
    pins = [{"name": "VSS", "layer": layer.split(".")[0], "box": [x - 0.15, y - 0.15, x + 0.15, y + 0.15]}
            for layer, x, y in layers.get("texts", [])]
    record = {"cell": name, "kind": kind, "pins": pins, "ports": ["VSS"],
              "area_um2": round(bbox.width() * bbox.height(), 4),
              "bbox": [bbox.left, bbox.bottom, bbox.right, bbox.top], "ringed": ringed}
    (folder / "cells" / f"{name}.pins.json").write_text(json.dumps(record, indent=1) + "\n")


def broken(folder: Path):
    cells = folder / "cells"
    (cells / "garbled.pins.json").write_text('{"cell": "garbled", "kind": "hbt_array", "pins": [\n')
    record = json.loads((cells / "hbt_full.pins.json").read_text())

    lacking = dict(record, cell="no_ringed_key")
    del lacking["ringed"]
    (cells / "no_ringed_key.pins.json").write_text(json.dumps(lacking))

    (cells / "no_gds.pins.json").write_text(json.dumps(dict(record, cell="no_gds")))

    (cells / "bad_gds.pins.json").write_text(json.dumps(dict(record, cell="bad_gds")))
    (folder / "gds" / "bad_gds.gds").write_bytes(b"this is no stream file\n" * 8)

    (cells / "other_cell.pins.json").write_text(json.dumps(dict(record, cell="other_cell")))
    (folder / "gds" / "other_cell.gds").write_bytes((folder / "gds" / "hbt_full.gds").read_bytes())


def main(folder):
    folder = Path(folder)
    for name, (kind, ringed, make) in CASES.items():
        write(folder, name, kind, ringed, make())
    broken(folder)


if __name__ == "__main__":
    main(sys.argv[1])
